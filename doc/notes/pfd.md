# PFD and window detector

The block holds a tri-state phase-frequency detector and a window phase detector that share the two input buffers. Both inputs pass two inverters (`refi`, `fbi`) that drive the same loads on each side, so the two paths stay matched.

## Phase-frequency detector

Two static master-slave flip-flops (`pfd_edge`) with the data input tied high are clocked by `refi` and `fbi`. A NAND of the two outputs, four inverters and a final driver form the reset `rst`, which clears the master and the slave of both flip-flops. The master must be cleared too, because both clocks are still high when the reset ends and a slave that stayed open on a set master would set the output again.

While the divider is held in reset `fb` has no edges, and a set `qup` would pair the divider's first edge with a stale reference edge. The `run` input (the divider's rstb) therefore holds the reset through an extra NMOS on the NAND's output and a PMOS in series with its pull-up. Its release passes an RC of 130 kΩ and 10 fF, so the flops are freed about 0.9 ns after `run` rises. The marker of the releasing reference edge comes about 0.2 ns after it and is ignored, and the divider's first edge, a reference period later, pairs with the next marker. The window detector does not see `run`.

`up` is asserted while `ref` leads `fb` (the ring must speed up), `dn` while `fb` leads. Each pair comes from `pfd_drive`, where the true output passes two inverters and the complement a transmission gate and one inverter. Two minimum inverters cross-coupled between the outputs pull the crossings together.

## Window detector

`fb` delayed by δ races `ref` in one NAND arbiter, and `ref` delayed by δ races `fb` in a second. Each arbiter is a cross-coupled NAND pair cleared while both inputs are low, so it carries no state from one cycle to the next. The δ delay is two inverters of four fins. A copy of `ref` delayed by eight inverters (seven at 42 nm length) clocks two flip-flops that hold `early` and `late` for a whole reference cycle. The hold clock must come after both arbiters settle and before either input falls, because the arbiters flip as soon as one input goes low.

| output | high when |
|---|---|
| `early` | the `fb` edge came more than δ before the `ref` edge |
| `late` | the `fb` edge came more than δ after the `ref` edge |
| both low | inside the window |

## Ports and loads

| port | direction | load or drive |
|---|---|---|
| `ref`, `fb` | in | one inverter of two fins each, about 0.25 fF |
| `run` | in | the divider's rstb, low holds the flops cleared; a 130 kΩ resistor into 10 fF |
| `up`, `upb`, `dn`, `dnb` | out | four-fin driver, 0.5 fF route in the block, designed for a four-fin NMOS and a four-fin PMOS gate each |
| `early`, `late` | out | two-fin driver, 1 fF route in the block, designed for one flip-flop input |

`early` and `late` change about 70 ps (ff_cold) to 150 ps (ss_hot) after the `ref` edge at the pin and then hold for the rest of the cycle.

## Results

The bench sets one phase (`fb` minus `ref` at the pins) a cycle. Each input comes from a 20 ps ideal ramp through 1 kΩ and a two-fin inverter with 1 fF of route. The first run holds a settling cycle, ±50 ps in full 4 ns reference cycles, which check that `early` and `late` hold for a whole period, and then 0, ±1, ±2, ±4, ±6, ±8, ±10, ±20 and ±300 ps in 1 ns cycles, in rising order. Every output settles within 150 ps of an edge, so a 1 ns cycle decides as a 4 ns one does. A second, short run sets every 0.5 ps phase strictly between the last phase where each window output stayed low and the first where it went high, so each δ is good to ±0.25 ps. The runs are `pfd_CORNER` and `pfd_CORNER_refine` in the run folder. Transients take a 10 ps limit with trtol 0.03 and fall back to a 1 ps plan if ngspice aborts. Each run is complete at one step, and the coarser of the two runs' steps is printed as `pfd_step_ps`.

The first four rows are from the present plan, `python3 benches/pfd_bench.py --corner CORNER`. The rows marked earlier plan are from a plan of 45 full reference cycles at a 3 ps step, and moved by no more than 0.15 ps under the later 3 ps plan at tt and ff_cold (`python3 benches/blocks.py --corner CORNER --only pfd_bench`).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| δ early, δ late (ps) | 5.21 | 7.74, 7.79 | 3.71 |
| `fb` to `dn`, `pfd_fb_to_dn_ps` (ps) | 55.01 | 79.02 | 40.03 |
| reset pulse, `up` and `dn` width at zero phase (ps) | 45.93 | 66.76 | 33.06 |
| Newton iterations, both runs | 27.4k | 25.6k | 29.1k |
| PFD offset (ps), earlier plan | -0.19 | -0.20 | -0.17 |
| PFD gain (ps of `up` minus `dn` per ps), earlier plan | 1.05 | 1.04 | 1.04 |
| dead zone (ps, 1 ps resolution), earlier plan | 0 | 0 | 0 |
| `up`/`upb`, `dn`/`dnb` crossing skew (ps), earlier plan | 1.4 | 1.7 | 1.4 |
| window centre from the PFD zero (ps), earlier plan | 0.19 | 0.20 | 0.18 |
| `early`/`late` settled after the `ref` edge (ps), earlier plan | 100 | 148 | 71 |

At the crossings (ss, -40 °C, 0.665 V and ff, 125 °C, 0.665 V, both with passives at the opposite extreme), run by hand, δ is 5.7 ps, the reset pulse 49 and 48 ps, the skew 1.4 and 1.5 ps and the window centre 0.21 ps from the PFD zero, with no dead zone.

δ spreads from 3.7 to 7.8 ps over the corners with a window offset of 0.2 ps, so δ + t_off stays under 8 ps before the pulser's own offset is added. The bench also prints `pfd_ref_to_up_ps`, and both delays are the median over every cycle. The blocks bench adds `pfd_fb_to_dn_ps` to the divider path for the loop delay.

## The loop's own run of the detector

The loop bench reads only the window's edges and the clock-to-output delays, so it runs the phases within 20 ps (`pfd_bench.WINDOW_PS`), without the held cycles and the ±300 ps cycles, whose sense and hold the blocks bench checks. On the 3 ps plan, run by hand through a short script calling `pfd_bench.measure(folder, corner, pfd_bench.WINDOW_PS)`, it gave the same window edges as the whole sweep at tt, ss_hot and ff_cold (5.71, 7.76 and 4.20 ps each side) and fb-to-dn delays within 0.01 ps of it (55.66, 79.14 and 40.83 ps), in 23k Newton iterations against 31k.

## Design notes

### The flip-flop window detector remembered the previous cycle
Cause: with `early` = DFF(D = `fb` delayed, CLK = `ref`) the switching phase moved with the flip-flop's previous output, by 3 ps and then 1 ps, and a reversed sweep mirrored the thresholds into a hysteresis. Fix: each decision is made by a NAND arbiter cleared while both inputs are low, and a flip-flop clocked after `ref` only holds the settled result. Both sweep orders now give the same thresholds.

### The hold clock raced the late arbiter
Cause: with a three-stage hold delay the flip-flops were clocked about 30 ps after `refi`, as the late arbiter near its threshold settled, and `late` again depended on the sweep order. Fix: an eight-stage hold chain, about 63 ps after `refi` at tt.

### The operating point balanced the reset loop
Cause: the latches and the reset loop have a DC solution with `qup` and `rst` near mid-supply, and ngspice found it. Fix: the bench starts from rest (`uic`) and lets the first cycle settle before any measurement.

### ngspice aborted with "timestep too small"
Cause: on the kit's devices ngspice took steps as long as the limit through fast edges and failed to converge just after one, at a point that moved with the step and the circuit. Above 4 ps it aborted at every corner, and 10 and 20 ps aborted at tt within three cycles with trap, gear or KLU. A 5 ps first step widened the window by up to 1.0 ps and aborted at ff_cold. Fix: a 3 ps step with reruns at 2.5 and 2 ps, since replaced by a long limit with a tight trtol (below).

### Gate loads with drain and source on a rail made the matrix singular
Cause: MOS capacitors with drain and source tied together left internal device nodes without a defined solution. Fix: each load is an inverter with a small capacitor on its output.

### The late output's settling was timed from fb
Cause: the figure timed `late` from the `fb` edge, so when the sweep put the +50 ps cycle before the -50 ps one it rose from 100 to 150 ps at tt with no change in the circuit. Fix: both outputs are timed from the `ref` edge, whose delayed copy clocks both flip-flops.

### The first feedback edge paired with a stale reference edge
Cause: with the whole logic in the loop runs the divider is held until the entry edge while the reference runs, so `qup` was set. At tt in fallback (N = 16) the PFD read the ring 3.7 ns late and the pump ran it up to 5.4 GHz. Fix: the flops are held cleared while the divider is held and for about 0.9 ns after its release. The same run (`benches/loop.py` fallback by hand at tt, N = 16, band 2) then started 269 ps early and pulled in without a slip, and the detector's figures at tt moved by less than 0.4 ps.

### The 3 ps plan overstates δ and the delays
Seen: against a fixed 1 ps step (0.5 ps at tt), the 3 ps plan gave δ 0.47 ps wider at tt (5.71 against 5.25 ps) and 0.45 ps at ff_cold (4.20 against 3.75 ps), beyond its grid, and fb to dn 0.84 and 0.82 ps longer. Shifting every edge 0.6 ns earlier moved δ early at ff_cold from 4.20 to 4.70 ps. Each was a short script calling `pfd_bench.measure` with its step ladder and options set. Cause: trap's error on the arbiters' race at 3 ps steps is a fraction of a picosecond. Fix: a 10 ps limit with trtol 0.03, which puts fine steps on the edges, with the 1 ps plan after an abort (Results). trtol 0.1 took 20.4k iterations at tt but left δ 0.42 and 0.35 ps wide at tt and ff_cold.
