# PFD and window detector

The block holds a tri-state phase-frequency detector and a window phase detector that share the two input buffers. Both inputs pass two inverters (`refi`, `fbi`) that drive the same loads on each side, so the two paths stay matched.

## Phase-frequency detector

Two static master-slave flip-flops (`pfd_edge`) with the data input tied high are clocked by `refi` and `fbi`. A NAND of the two outputs, four inverters and a final driver form the reset `rst`, which clears the master and the slave of both flip-flops. The master must be cleared as well as the slave, because both clocks are still high when the reset ends and a slave that stayed open on a set master would set the output again.

While the divider is held in reset, `fb` has no edges, and every `ref` edge would set `qup` and leave it set, so the divider's first edge would pair with a stale reference edge and the loop would start a whole cycle off. The `run` input (the divider's rstb) therefore holds the reset through an extra NMOS on the NAND's output and a PMOS in series with its pull-up. Its release passes an RC of 130 kΩ and 10 fF, so the flops are freed about 0.9 ns after `run` rises. The marker of the reference edge that releases the divider comes about 0.2 ns after it and is ignored, and the divider's first edge, a reference period later, pairs with the next marker. The window detector does not see `run`.

`up` is asserted while `ref` leads `fb` (the ring must speed up), `dn` while `fb` leads. Each output pair comes from `pfd_drive`, where the true output passes two inverters and the complement passes a transmission gate and one inverter. Two minimum inverters cross-coupled between the outputs pull the crossings together.

## Window detector

`fb` delayed by δ and `ref` race in one NAND arbiter, and `ref` delayed by δ and `fb` race in a second one. Each arbiter is a cross-coupled NAND pair that is cleared while both inputs are low, so it carries no state from one cycle to the next. The δ delay is two inverters of four fins. A copy of `ref`, delayed by eight inverters (seven of them at 42 nm length), clocks two flip-flops that hold `early` and `late` for a whole reference cycle. The hold clock comes well after both arbiters have settled and well before either input falls, because the arbiters flip as soon as one input goes low.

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

The bench sets one phase (`fb` minus `ref` at the pins) a cycle. Each input comes from a 20 ps ideal ramp through 1 kΩ and a two-fin inverter with 1 fF of route. The first run holds a settling cycle, the phases ±50 ps in full 4 ns reference cycles, and then 0, ±1, ±2, ±4, ±6, ±8, ±10, ±20 and ±300 ps in 1 ns cycles, in rising order. The PFD and the window detector are static and every output settles within 150 ps of an edge, so a 1 ns cycle decides exactly as a 4 ns one does. The two full cycles check that `early` and `late` hold for a whole reference period. A second, short run then sets every 0.5 ps phase strictly between the last phase where each window output stayed low and the first where it went high, so each δ is found on the same 0.5 ps grid as before with 6 extra cycles instead of 30. Figures come from `python3 benches/pfd_bench.py --corner CORNER`, and the two runs are `pfd_CORNER` and `pfd_CORNER_refine` in the run folder.

The table below was made with the earlier plan of 45 full reference cycles with the whole 0.5 ps grid from 3 to 10 ps. The present plan's figures at tt and ff_cold follow it.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| reset pulse, `up` and `dn` width at zero phase (ps) | 46.0 | 66.4 | 33.9 |
| dead zone (ps, 1 ps resolution) | 0 | 0 | 0 |
| PFD offset (ps) | -0.19 | -0.20 | -0.17 |
| PFD gain (ps of `up` minus `dn` per ps) | 1.05 | 1.04 | 1.04 |
| `up`/`upb`, `dn`/`dnb` crossing skew (ps) | 1.4 | 1.7 | 1.4 |
| δ early (ps) | 5.7 | 7.8 | 4.2 |
| δ late (ps) | 5.7 | 7.8 | 4.2 |
| window centre from the PFD zero (ps) | 0.19 | 0.20 | 0.18 |
| `early`/`late` settled after the `ref` edge (ps) | 100 | 148 | 71 |
| CPU a corner (s) | 98 | 98 | 87 |

At the crossings (ss, -40 °C, 0.665 V and ff, 125 °C, 0.665 V, both with passives at the opposite extreme) δ is 5.7 ps, the reset pulse 49 and 48 ps, the skew 1.4 and 1.5 ps and the window centre 0.21 ps from the PFD zero, with no dead zone.

With the 3 ps plan (`python3 benches/blocks.py --corner CORNER --only pfd_bench`) the figures were as follows. The 10 ps plan with a tight truncation-error limit that replaced it narrows δ by 0.5 ps at tt and ff_cold ("The 3 ps plan overstates δ and the delays"). No figure moves by more than 0.15 ps against the earlier plan, and δ by no more than 0.003 ps.

| figure | tt | ff_cold |
|---|---|---|
| reset pulse (ps) | 46.0 | 33.9 |
| dead zone (ps) | 0 | 0 |
| PFD offset (ps) | -0.18 | -0.17 |
| PFD gain | 1.05 | 1.03 |
| crossing skew (ps) | 1.4 | 1.4 |
| δ early, δ late (ps) | 5.71, 5.71 | 4.20, 4.20 |
| window centre from the PFD zero (ps) | 0.18 | 0.17 |
| `early`/`late` settled after the `ref` edge (ps) | 100.6 | 71.6 |
| `fb` to `dn` (ps) | 55.65 | 40.83 |
| Newton iterations, both runs | 31.1k | 30.6k |

The earlier plan took 136k Newton iterations at every corner.

The bench also prints the clock-to-output delays `pfd_fb_to_dn_ps` (fb at the pin to `dn` rising) and `pfd_ref_to_up_ps`, the median over every cycle. The blocks bench adds the first to the divider path for the loop delay. At tt both are 55.7 ps (`python3 benches/corner_parameters.py --corner tt`).

δ spreads from 3.7 to 7.8 ps over the corners (10 ps plan, below), with a window offset of 0.2 ps, so δ + t_off stays under 8 ps before the pulser's own offset is added. The window resolution is the 0.5 ps phase step, so each δ is good to ±0.25 ps.

## The loop's own run of the detector

The loop bench reads only the window's edges and the clock-to-output delays, so it runs the sweep over the phases within 20 ps (`pfd_bench.WINDOW_PS`), without the two held cycles and the ±300 ps cycles, whose sense and hold the blocks bench checks. Run by hand through a short script calling `pfd_bench.measure(folder, corner, pfd_bench.WINDOW_PS)`, it gave the same window edges as the whole sweep at tt, ss_hot and ff_cold (5.71, 7.76 and 4.20 ps each side) and fb-to-dn delays within 0.01 ps of it (55.66, 79.14 and 40.83 ps), in 23k Newton iterations against 31k.

## Design notes

### The flip-flop window detector remembered the previous cycle
Cause: with `early` = DFF(D = `fb` delayed, CLK = `ref`), the switching phase moved with the flip-flop's previous output, by 3 ps at first and by 1 ps after the master was buffered from the slave. Sweeping the phase in the opposite order mirrored the two thresholds, so the window was a hysteresis and not a fixed δ. Fix: each decision is made by a NAND arbiter that is cleared while both inputs are low, and a flip-flop clocked about 75 ps after `ref` only holds the settled result. Both sweep orders now give the same thresholds.

### The hold clock raced the late arbiter
Cause: with a three-stage hold delay the flip-flops were clocked at about 30 ps after `refi`, while the late arbiter near its threshold settled at the same time, and `late` again depended on the sweep order. Fix: the hold chain was lengthened to eight stages, about 63 ps after `refi` at tt.

### The operating point balanced the reset loop
Cause: the flip-flop latches and the reset loop have a DC solution with `qup` and `rst` near mid-supply, and ngspice found it. Fix: the bench starts from rest (`uic`) and lets the first cycle settle before any measurement.

### ngspice aborted with "timestep too small"
Cause: on the kit's devices ngspice took steps as long as the maximum step through fast edges and could then fail to converge shortly after an edge, at a point that moved with the step and the circuit. Above 4 ps it aborted at every corner, and no single step passed every corner in every configuration tried. Fix: the bench runs with a 3 ps maximum step and, only if ngspice reports that failure, repeats the whole run at 2.5 ps and then 2 ps. Each of the two runs is complete at one step, and the coarser of their steps is printed as `pfd_step_ps`. A later try at tt with 10 and 20 ps aborted within the first three cycles, with trap or gear, with KLU, and with the 1 kΩ input resistor shorted or loaded by 5 fF, so the bench cuts cycles instead of raising the step. A 5 ps first step (by hand through a short script calling `pfd_bench.measure` with the ladder 5, 3 ps) ran at tt and ss_hot but widened the window by 1.0 and 0.45 ps and moved fb-to-dn by 1.2 and 0.9 ps, and at ff_cold it aborted and fell back to 3 ps. A long limit runs only with a tight trtol, which the last entry below takes.

### Gate loads with drain and source on a rail made the matrix singular
Cause: MOS capacitors with drain and source tied together left internal device nodes without a defined solution. Fix: each load is an inverter with a small capacitor on its output.

### The late output's settling was timed from fb
Cause: the settle figure timed `late` from the `fb` edge. Once the sweep put the full +50 ps cycle before the -50 ps one, `late` fell in a cycle whose `fb` came 50 ps early, and the figure rose from 100 to 150 ps at tt with no change in the circuit. Fix: both outputs are timed from the `ref` edge, whose delayed copy clocks both flip-flops.

### The first feedback edge paired with a stale reference edge
Cause: with the whole logic in the loop runs, the divider is held from reset until the entry edge while the reference keeps running, so `qup` was set from the first reference edge on. At tt in fallback (N = 16) the divider's first edge came 250 ps before its marker, cleared the stale state, and the marker then waited for the next feedback edge. The PFD read the ring 3.7 ns late, the pump ran the ring up to 5.4 GHz, and the loop would have slipped a cycle. Fix: the flops are held cleared while the divider is held and for about 0.9 ns after its release. The same run then started 269 ps early and pulled in without a slip (`benches/loop.py` fallback run by hand at tt, N = 16, band 2). The detector's figures at tt moved by less than 0.4 ps (`python3 benches/pfd_bench.py --corner tt`: reset pulse 46.3 ps, window ±5.715 ps, offset -0.14 ps, skew 1.42 ps).


### The 3 ps plan overstates δ and the delays
Seen: against runs of the same plan at a fixed 1 ps step (0.5 ps at tt), the bench's 3 ps plan gives δ 0.47 ps wider at tt (5.71 against 5.25 ps) and 0.45 ps wider at ff_cold (4.20 against 3.75 ps), beyond the ±0.25 ps of its grid, and fb to dn 0.84 ps and 0.82 ps longer (55.64 against 54.80 ps, 40.82 against 40.00 ps). Each was a short script calling `pfd_bench.measure` with its step ladder and options set. Shifting every edge 0.6 ns earlier (`START` 0.4 ns) left every figure at ss_hot unchanged but moved δ early at ff_cold from 4.20 to 4.70 ps, so a δ near a grid point rests on the step's numerical error. Cause: the edges are taken on 3 ps steps, where trap's error on the arbiters' race is a fraction of a picosecond. Fix: the bench now runs a 10 ps limit with trtol 0.03, which puts fine steps on the edges, and falls back to the 1 ps plan if ngspice aborts. `python3 benches/pfd_bench.py --corner C` then gives δ of 5.21, 7.74 (early) and 7.79 (late), and 3.71 ps at tt, ss_hot and ff_cold, against 5.71, 7.76 and 4.20 ps with the 3 ps plan, fb to dn 55.01, 79.02 and 40.03 ps, and the reset pulse 45.93, 66.76 and 33.06 ps, in 27.4k, 25.6k and 29.1k Newton iterations a corner against 31.1k, 31.9k and 30.6k. With trtol 0.1 the same limit took 20.4k at tt but left δ 0.42 and 0.35 ps wide at tt and ff_cold.
