# Settling runs

The settling runs close the loop with the ring and the divider replaced by behavioural stand-ins fitted to the
corner parameters, while the receiver, pulser, PFD and pump stay transistors and the whole logic runs in d_cosim.
They are the settling half of the specification's two-run rule, beside the loop bench's ten transistor cycles. The
deck is built in `benches/loop_settle.py` and the stand-ins are in `spice/behavioural.sp`.
`loop_settle.loop_runs(params, channels, corner)` builds the four runs from a loop's channels and
`loop_settle.settle(folder, corner, params, runs)` runs them. By hand:

    python3 benches/loop_settle.py --corner CORNER --params model_inputs.json --trim CODE --dir FOLDER --jobs 4

`make settle CORNER=CORNER` does the same on the corner file `tests/cases/corners/CORNER.json` with trim code 7.

The loop bench (`benches/loop.py`) makes the four runs on its own model inputs, at the channels, bands, presets and
trim of its ten-cycle transistor runs, and its `locked` figure takes both: every transistor run passes its count
and sign checks, and `settle_locked` is 1. The model's own settling runs print as `model_settle_*` and feed no lock
row. A corner's four runs cost about 0.6 million Newton iterations (Cost), so CI makes them at tt alone
(`loop.SETTLE_CORNERS`), where they decide lock_typical. At ss_hot and ff_cold the loop bench prints `settle_made`
0 and keeps `locked` at 0, so lock_corners stays open there, and `make settle` makes those runs by hand (Results).

## Stand-ins

The ring's phase is a node, counted in cycles of the stage-1 differential against N·f_ref, with a rising crossing
on every whole cycle and a falling one halfway. Four ring stages and the two stage-1 capacitor banks stay as
transistors at rest, at their own common mode, so vbp, vbn and the pulser's switch see the ring's own loads, and the
pulser's switch shorts no difference. The stand-ins share phase and frequency through global nodes.

| quantity | fitted to | how |
|---|---|---|
| frequency | `band_hz`, `vctrl_points_v`, `fine_step` | the model's own interpolation (`CornerParameters.frequency`) in the run's band, as a table against vctrl, times 1 − fine_step·(code − 64) with the code read from the fine pins |
| proportional kick | the same table, `ring_gain_vbp_ratio` | the table is read at vctrl plus vbp's departure from its rest offset, scaled by the ring's gain to vbp alone over its gain to vctrl (pump bench: 0.40 at tt, 0.42 at ss_hot, 0.36 at ff_cold), because a kick on vbp leaves vbn where it is |
| injection | `pull_phase_s`, `pull_shift_s` | while the switch is on, the phase moves at the pull curve's shift divided by the switch's on-time integral over a pulse, which the calibration measures |
| divider | `loop_delay_s` | fb rises one delay after every Nth rising crossing and stays high for four ring cycles; N is read from nsel, and no edge comes in the reference cycle of the release |

The pull curve is read at the offset of the ring's nearest crossing of either sense from the pulse centre, as the
beta bench measures it, so it is needed to a quarter period only. The crossing is chosen once a pulse, from the
phase at the pulse centre, which the stand-in forms from the switch's median and the median's lag on the gate's
half-supply midpoint (`settle_trimT_switch_lag_ps`). Beyond the measured points the curve runs linearly to zero a
quarter period from the null, where a pulse pulls neither way, and is zero further out. Each side's basin ends
where this curve stops restoring, at a measured reversal or else at the closure, where it rests on the
extrapolation, and each injection run prints its end (`settle_RUN_basin_ps`).

The model's loop delay runs from the ring's crossing to the PFD's decision. The PFD's own delay from fb to dn is
measured in the calibration and taken off, and the divider stand-in carries the rest. The null is the pulse centre
unless the parameters carry `null_s`. The two buffers behind the ring's ports carry a carrier that the phase-domain
ring does not make, so each is replaced by its input load, 0.29 fF a side (an ac run of the buffer at tt, 1 to 10
GHz), with its output resting low.

## Runs

Each run starts from an operating point with the run's vctrl and these nodes held at the state the logic drives
out of reset (band 7, trim code 0, fine code 64, park high, inj_en low, divider in reset), released at time zero:

- the pump, parked, and the stages at rest at their own operating point; at ff_cold, where the pump's operating
  point does not converge, the last values of a 300 ns transient of the pump and stages from rest;
- the PFD at rest after a reference and a feedback edge that came together (`loop_settle.pfd_rest`);
- the pulser at rest after one reference cycle, disabled at trim code 0, so ref_mark is low
  (`loop_settle.pulser_rest`);
- the receiver's coupling capacitor charged to the reference's mean.

The logic leaves reset at 0.2 ns and enters the run's mode through its registers, as the sequencer's warm entry
and the ten-cycle runs do (`loop_deck.entry_lines`): band, divide, trim and dead zone on the reference edges from
1.2 ns, then the control word (0x19 for injection, 0x1b for acquisition with pll_only), and the mode starts on the
entry edge at 21.2 ns. The entry edge releases the divider, so the PFD stays cleared until about 0.9 ns after it
(doc/notes/pfd.md), and in acquisition it releases park. The first comparison comes one period later, at 25.2 ns.
The phase stands still until 0.5 ns before the entry edge, while the stand-in learns vbp's offset, so the release
of park acts on the fallback runs. The switch acts on the phase from 0.5 ns before the first comparison edge. The
entry edge already gives a full pulse (28.4 ps at half supply at tt), which the stand-in leaves out, so each
injection run starts from its placed error at the first comparison.

One calibration run a trim code enters injection in the same way and runs six reference cycles from the first
comparison at the injection channel, with the switch pulsing but not acting on the phase. It gives the pulse width
and centre, the switch's time integral, the marker's lead on the pulse centre and the PFD's delay, and checks the
free-running frequency at each cycle's own fine code. It serves every run of the corner.

| run | mode | N | start |
|---|---|---|---|
| injection_late | injection: pump parked, switch on, fine code from the integral path | 18 | t_off_s + 1.5 delta_s late of the null, at least delta_s + 2 ps |
| injection_early | the same | 18 | t_off_s − 1.5 delta_s, at least delta_s + 2 ps |
| fallback_late | acquisition with pll_only: pump on, switch off, fine code held at 64 | 16 at tt, 18 at ss_hot, 14 at ff_cold | an eighth of a ring period late |
| fallback_early | the same | the same | an eighth of a ring period early |

The detector's window in ring phase is t_off_s ± delta_s around the null, so each injection run starts outside it on
its own side by half its half-width, at least 2 ps. A run must read outside on its own side at its first cycle
(`settle_RUN_started_outside`) to pass, because on the loop's inputs at tt a start 2 ps outside read inside on the
deck's detector. A start beyond its side's basin is still run and reported. Each run's vctrl is the one at which
the fitted ring runs at N·f_ref in the channel's band, and the channel's own vctrl only gives
`settle_RUN_table_offset_ppm`.

Every run lasts 68 comparisons. The logic judges lock at the end of each run of 64 detector decisions, the first
starting when its synchronised count shows the divider's first edge, so its first judgement falls 67 periods after
the first comparison edge and shows in the run's last read. The run ends 0.5 ns after the reference edge of that
read (`loop_settle.run_stop`), and the calibration 0.1 ns after its last free-running span
(`loop_settle.calibration_stop`).

`--disabled` makes the same runs with the top's inj_en cut from the logic and tied low in injection, or park cut
and tied high in fallback, while the logic drives nets of its own (`loop_deck.logic_net`). These runs must fail.
`--jobs` runs that many runs at once after the shared calibration, and `--cycles` sets the length (fewer than 68
reach no judgement, so they cannot pass). A run that ngspice cannot finish on any try prints
`settle_RUN_simulated` 0 and keeps `settle_locked` at 0.

## Error and pass rule

The error of injection runs is the ring's rising crossing against the null at each pulse centre, from the phase
node before the pulse acts, within half a ring period, positive when the ring is late. Pulse centres are the
ref_mark edges less the calibration's marker lead, so a disabled run has the same error. The error of fallback runs
is fb minus ref_mark at the PFD's inputs. A cycle is inside when early and late are both low at the first ref_clk
rising edge after its ref_mark edge, where the integral path samples them.

The bench's criterion holds when the error has fallen below a quarter of its first value and the detector has
then read inside on every cycle to the end, for 32 cycles or more. The lock cycle is the first cycle of that
stretch that follows the fall, or −1 (`loop_settle.lock_cycle`, used by the bench and the tests). An enabled run
passes when the criterion holds, the run started outside on its own side, and the logic entered the mode, reached
its first judgement and reads lock at the end (`loop_settle.run_passes`). A disabled run fails as it must when the
logic entered the mode and reached its first judgement and neither the criterion nor the logic's lock holds
(`loop_settle.twin_fails`).

## Figures

| figure | definition |
|---|---|
| `settle_RUN_locked`, `settle_RUN_lock_cycle` | the bench's criterion above |
| `settle_RUN_logic_lock`, `settle_RUN_logic_fallback` | the logic's own lock and fallback flags at the end of the run |
| `settle_RUN_logic_lock_cycle` | the first cycle at whose detector read the logic's lock flag is high, or −1 |
| `settle_RUN_logic_mode_entered` | at the end the logic's outputs hold the run's mode: divider released, and inj_en and park high in injection, both low in acquisition |
| `settle_RUN_logic_judged` | the record reaches the logic's first judgement of lock |
| `settle_RUN_passed` | the run passes (Error and pass rule) |
| `settle_RUN_started_outside` | the detector read outside on the run's own side at its first cycle |
| `settle_RUN_vctrl_v`, `settle_RUN_table_offset_ppm` | the run's vctrl, and the fitted table's frequency at the channel's own preset vctrl against N·f_ref |
| `settle_RUN_step_ps`, `settle_RUN_basin_ps` | the intended start and, for injection runs, the end of its side's basin |
| `settle_RUN_error_start_ps`, `_end_ps` | the error at the first and last cycle |
| `settle_RUN_fine_min`, `_max` | fine code on the ring's pins at the ref_mark edges |
| `settle_RUN_free_error_ppm` | the worst free-running frequency between pulses (0.8 to 3.2 ns after ref_mark) in the last eight cycles, against the parameters at the deck's vctrl and that cycle's code |
| `settle_RUN_pull_phase_ps`, `_shift_ps`, `_expected_ps`, `_error_pct` | first pulse of an enabled injection run: the crossing's offset from the pulse centre, its shift, the pull curve there, and their difference |
| `settle_RUN_ngspice_iterations`, `settle_RUN_max_step_ps`, `settle_RUN_try` | Newton iterations of every try, and the step limit and number (0 first) of the try that passed |
| `settle_start_iterations` | Newton iterations of the start states |
| `settle_trimT_*` | the calibration: pulse width at half supply, switch time integral, pulse centre, marker lead, PFD delay, free-running error, iterations, step limit and try |
| `settle_fit_ok` | every free-running error within 0.05% and every pull error within 10% |
| `settle_locked` | the fit holds, every enabled run passes and every disabled run fails |
| `settle_ngspice_iterations` | every run of the corner, with the receiver's operating point, the start states and the calibration |
| `settle_made` (loop bench) | 1 where the loop bench made the settling runs and they gave figures |

`--records FOLDER` writes each run's per-cycle record as `CORNER_RUN.csv` (cycle, ref_mark_s, error_s, early, late,
fine, and the logic's lock flag at the detector read), whose first line is the command that made it. The tt records
are in `tests/cases/settle`, and `tests/test_loop_settle.py` applies the rules to them.

## Results

### tt on the loop's own inputs: the loop bench in CI

The loop bench of `.ci/run` on a fresh clone of 45cb3e5 made the four runs at the channels of its transistor runs
(injection N = 18 and fallback N = 16, both in band 2, trim code 7) on its own model inputs, with the whole logic.
The fitted ring is on frequency at 0.2208 V (0.2398 V for N = 16), 200 and 118 ppm from the channels' N·f_ref.

| run | start (ps) | end (ps) | lock cycle | logic's lock (from cycle) | passes | Newton iterations |
|---|---|---|---|---|---|---|
| injection_late | 25.29 | −3.56 | 3 | 1 (67) | yes | 144.7k |
| injection_early | −10.24 | 0.18 | 5 | 1 (67) | yes | 143.4k |
| fallback_late | 30.22 | −2.11 | 5 | 1 (67) | yes | 138.2k |
| fallback_early | −32.25 | −1.28 | 6 | 1 (67) | yes | 138.1k |

Every run started outside on its own side and passed its first try. The first pulses met the pull curve within
4.7% and 5.2% and the calibration's free-running error was 6.7 ppm, so `settle_fit_ok` and `settle_locked` are 1,
and with both transistor runs passing `locked` is 1 and lock_typical is met. The corner took 594 thousand Newton
iterations, with the calibration (22.1 thousand) and the start states (7.9 thousand).

### tt on the corner file: the committed records

    make settle CORNER=tt
    python3 benches/loop_settle.py --corner tt --params tests/cases/corners/tt.json --trim 7 --dir DIR --jobs 4 --records DIR

and the same with `--disabled`, by hand (each channel's band and vctrl from the parameters alone,
`loop_settle.development_runs`). The window runs from −11.3 to +26.0 ps, so the injection runs start 9.3 ps outside
it, and the early side's basin ends at −24.2 ps, where the measured curve reverses. The records in
`tests/cases/settle` are these runs'. The enabled runs' iterations are of the present stop, whose records match the
committed ones row by row, and the disabled runs' of the stop half a period after the last read.

| run | start (ps) | end (ps) | lock cycle | bench's criterion | logic's lock (from cycle) | Newton iterations |
|---|---|---|---|---|---|---|
| injection_late | 35.55 | −3.68 | 3 | holds | 1 (67) | 144.9k |
| injection_early | −20.42 | 2.18 | 10 | holds | 1 (67) | 143.9k |
| fallback_late | 30.15 | −2.11 | 5 | holds | 1 (67) | 137.8k |
| fallback_early | −32.31 | −1.33 | 6 | holds | 1 (67) | 137.6k |
| injection_late_disabled | 35.03 | −23.35 | −1 | fails | 0 | 137.7k |
| injection_early_disabled | −20.95 | −4.68 | −1 | fails | 0 | 138.6k |
| fallback_late_disabled | 31.67 | 33.48 | −1 | fails | 0 | 143.1k |
| fallback_early_disabled | −30.72 | −28.97 | −1 | fails | 0 | 139.9k |

Every run started outside on its own side and passed its first try (trap at 10 ps), and in every run the logic
entered its mode and reached its first judgement. The logic read lock at its first judgement in every enabled run
and never in a disabled one, so `settle_locked` is 1 for both sets. The calibration's free-running error was within
7 ppm and the first pulses met the pull curve within 5%, so `settle_fit_ok` is 1. The disabled injection runs'
integral path moved the fine code without bringing the phase back.

### ss_hot and ff_cold on the corner files, by hand

    make settle CORNER=ss_hot
    make settle CORNER=ff_cold

which run `python3 benches/loop_settle.py --corner CORNER --params tests/cases/corners/CORNER.json --trim 7 --dir
build/settle/CORNER --jobs 4`. The ss_hot iterations are of the present stop, and the other figures were the same
with the stop before.

| run | corner | start (ps) | end (ps) | lock cycle | logic's lock (from cycle) | passes | Newton iterations |
|---|---|---|---|---|---|---|---|
| injection_late | ss_hot | 45.52 | 5.41 | 19 | 1 (67) | yes | 135.8k |
| injection_early | ss_hot | −4.99 | 1.12 | 6 | 1 (67) | yes | 138.0k |
| fallback_late | ss_hot | 26.37 | −1.61 | 5 | 1 (67) | yes | 128.9k |
| fallback_early | ss_hot | −28.96 | −0.67 | 6 | 1 (67) | yes | 128.6k |
| injection_late | ff_cold | 6.67 | −2.05 | 4 | 1 (67) | yes | 235.8k |
| injection_early | ff_cold | −16.50 | 1.49 | 10 | 1 (67) | yes | 235.6k |
| fallback_late | ff_cold | | | | | not simulated | 317.6k |
| fallback_early | ff_cold | | | | | not simulated | 106.0k |

At ss_hot every run started outside on its side and passed on its first try, the first pulses met the pull curve
within 6.5% and the calibration's free-running error was 5.5 ppm, so `settle_fit_ok` and `settle_locked` are 1.
At ff_cold both injection runs passed on the third try (gear at 6 ps), as the calibration did, and both fallback
runs stalled with "timestep too small" on all three tries, at 77 and 65 ns, so `settle_fit_ok` and `settle_locked`
are 0. Before the whole logic the same fallback runs ran to their end on their first try. The stall is not mended.

## Cost

The behavioural parts add only fb, so the step follows the blocks' own edges, but Newton fails at the reference,
receiver, pulser and detector edges once a step may grow past 10 ps, and ngspice then stops with "timestep too
small" at every smaller step. The quiet part of each cycle is therefore also taken at 10 ps, and a run of 68
comparisons after the logic's writes costs 138 to 145 thousand Newton iterations at tt, seven times the 20 thousand
aimed at. These tries were made by hand on the six-cycle tt calibration deck before the whole logic:

| try | outcome |
|---|---|
| step limits of 20, 25, 50 and 100 ps, gear | stall at the reference's falling edge, 30 to 50 ps after it starts |
| 50 ps with trap, itl4 = 100, gmin = 1e-9 or reltol 1e-3 | the same stall; reltol 1e-3, or abstol 1e-10 with vntol 1e-5, also stall at 10 ps |
| 50 and 100 ps with the integral path's d_cosim replaced by fixed code bits | a stall at fb's falling edge (50 ps) or at the first reference edge (100 ps) |
| fb's falling edge slowed to 200 ps | a stall at that edge, where the PFD's early output moves |
| a pacer: a sine-driven capacitor gated to windows around the edges, holding the step near 6 to 10 ps there, with a 100 ps limit elsewhere | passes, but the windows' edges cost more time points than the limit saved: 778 a cycle against 596 |
| the two buffers replaced by their input loads, with no port signals (as now) | 21.3 thousand Newton iterations for the calibration, against 36.5 thousand |
| trap in place of gear at 10 ps | 3.0 Newton iterations a time point against 6.4 (tt fallback run to 72 ns), and past gear's stall at 70 ns |

A deck that stalls is run again: trap at 10 ps, gear at 10 ps, then gear at 6 ps at tt and ss_hot, and at ff_cold,
where trap stalls on the reference's falling edge, gear at 10, 8 and 6 ps. Every try's iterations count.

The whole logic and its first judgement add about 55 thousand Newton iterations a run: `make settle CORNER=tt` took
84.6 to 89.6 thousand a run before it (44 cycles from 6 ns, 369 thousand in all) and 138.0 to 145.3 thousand with it
(596 thousand in all). The 24 further cycles take most of that, at about 1.86 thousand a cycle, and the writes the
rest, because the 10 ps limit sets most time points (495 for a write cycle against about 575 for a cycle of the
run). Ending each run 0.5 ns after its last read, rather than half a period, saved about 0.4 thousand a run at tt
and ss_hot, and ending the calibration after its last free-running span took it from 22.13 to 21.99 thousand with
every figure unchanged (`--calibration-only`, tt corner file, trim code 7).

On that calibration deck a truncation tolerance of 7 in place of 1 gave the same 7260 time points, because the 10 ps
limit, the landings and Newton's own cuts set every step. With reltol 1e-3 it stalled at 1.4 ns on all three tries,
and without the landings trap stalled at 23.8 ns and gear passed in 26.6 thousand iterations (49.5 thousand with the
stalled try). These were left out.

## Design failures met

### uic left the transistors' charges empty
Cause: with uic ngspice takes the .ic voltages as a first guess but starts the transistors' charges from zero, so
the stand-in started at 1.2 GHz, vbp at 0.549 V against 0.2226 V, and a 6 ns start left the ring 3600 ppm fast.
Fix: no uic. The operating point is found with the .ic nodes held, and a two-picosecond run of the tt calibration
deck matched every .ic value with the stand-in within 2 ppm of its table from the first cycle.

### The flops' operating point
Cause: at ss_hot the first reference edge gave no ref_mark edge, because the operating point left the PFD's and
pulser's flops in whichever state it found. Fix: those nodes are held at the rest state of a short run of the block
alone through one edge (Runs).

### The proportional kick was 2.5 times too strong
Cause: both ss_hot fallback runs ran away by more than six ring periods, because the stand-in read the table at vbp
and so took the ring's gain to vbp equal to its gain to vctrl, against 0.40 to 0.42 of it. Fix: the kick is scaled
by `ring_gain_vbp_ratio`. With this and the two fixes above both runs settled within six cycles, and the run that
would tell the three apart was not made.

### Buffers at rest oscillated
Cause: behind a static input the ac-coupled, self-biased buffers ran as relaxation oscillators every 2.1 ns, and
stalls came and went with small changes of the deck. Port signals (a 40 mV square wave, which moved the stand-in by
up to 130 MHz, then a stage-1 pulse, which stalled at its falling edge) cost a third of a run's time points. Fix:
the buffers are replaced by their input loads (Stand-ins).

### The divider buffer's edge took a picosecond
Cause: the divider stand-in left clk unloaded, so the buffer's output stage drove its own wire alone. Fix: clk
carried an inverter of 23 fins, the divider's input load, until the buffers were replaced by their input loads.

### The receiver crept across its trip point
Cause: the receiver's input started 5 mV below trip with the coupling capacitor uncharged, so its output crept for
nanoseconds and the first pulse centres moved by about 15 ps over the calibration. Fix: the coupling capacitor
starts charged to the reference's mean, as in the loop deck.

### The stages' start kicked the bias lines
Cause: with only the pump at its operating point, the stages' tails started from 0 V and kicked vbn and vbp, and
the fallback stand-in ran at 6.6 GHz for 10 ns. Fix: the operating point covers the stages at rest, and the start is
an operating point with every node held (uic left the transistors' charges empty).

### The proportional path gave no net phase
Cause: the stand-in read the table at vctrl plus vbp less its 300 ps low-pass, a high-pass that gives every kick a
negative lobe of equal area, and a 12-cycle tt fallback run went from 28 ps late to 149 ps early. Fix: the table is
read at vctrl plus vbp's departure from its learned offset, scaled by the gain ratio.

### The release of park moved the ring
Cause: on an earlier pump the replica's dip at the release of park went through the proportional path and moved
the phase by about 90 ps before the first comparison. Fix: the present pump's dip is small (vbp fell 0.86 mV and
recovered within 2 ns in a run of the pump and stages at tt), so acquisition releases park on the entry edge, 4 ns
before the first comparison. The release advances the phase by 1.5 ps (fallback_late at tt on the corner file), so
the fallback runs start 1.1 ps early of their eighth of a period (30.15 and −32.31 ps against ±31.25 ps), and the
start keeps it, because it is the release that the entry makes.

### The calibration's frequency check followed the integral path
Cause: the integral path tracks from the entry edge on and stepped the fine code from 64 to 63 at 38 ns, so a
three-cycle try (`--cycles 3`, tt corner file) read 107 ppm against code 64. Fix: each cycle is held against the
parameters at its own code (6.7 ppm in the CI run of Results).

### The logic's first judgement counted 62 feedback edges
Cause: in all four enabled tt runs the criterion held and the logic read 0 after 66 cycles. An Icarus replay gave
62 feedback edges against the 63 to 65 asked, because the first run of 64 decisions started the cycle after the
release, while the logic's count lags the divider by two cycles and the divider's first edge comes a period later. Fix: the first run starts when the logic's count
shows that edge (doc/notes/logic.md, "First judgement after a warm entry"), and each run lasts 68 comparisons.

### The pump's operating point at ff_cold
Cause: gmin and source stepping fail on the pump's reference node at ff_cold, at the run's vctrl and along a sweep
from 0.15 V. Fix: the pump and stages settle from rest in a transient of their own (300 ns, gear, 100 ps step).

### Node shunts drained the parked vctrl
Cause: the loop deck's 100 MΩ node shunts drained the parked vctrl at 2.2 mV/µs, a thousand times the pump's own
droop, and without shunts the calibration stalled at 12 ns. Fix: the shunts are 100 GΩ (`loop_settle.OPTIONS`).

### Fallback runs ran away on the earlier decks
Cause: not isolated. Before the breakpoints around the port signals, 12-cycle fallback runs did not settle (at
ss_hot fallback_early went from −48 ps to −579 ps with the stand-in 4.6% off its table), and runs without the start
state, rest states and scaled kick above still ran away at ss_hot. Fix: with those fixes every fallback run at tt
and ss_hot settles (Results).

### fb followed each kick at once
Cause: the divider stand-in took its delay back in phase at its own frequency, so fb's timing moved with each kick
within one time point, and ngspice stalled on fb's rising edge at tt. Fix: the delay is taken back at the nominal
frequency, off by under 0.1 ps at lock. The stalls went on until the landings below.

### The pulse read the wrong crossing
Cause: at ss_hot the late run's first pulse, 47.3 ps late, gave −7.21 ps against the curve's −10.53 ps, because the
crossing was chosen at each instant and 47 ps is 8 ps inside a quarter period. Fix: the crossing is chosen from the
phase at the pulse centre (Stand-ins). Two-cycle runs then missed the curve by +1.5% and −3.3% (ss_hot and tt late),
−8.6% (tt early, −15% before) and +11.9% (ss_hot early, +15.7% before).

### Stalls near lock
Cause: runs at tt stalled on trap at 50 or 82 ns and on gear at 70 ns, 150 to 165 ps after a reference edge, where
ref_mark and fb arrive together near lock. Fix: breakpoints every 20 ps from 20 to 320 ps after each rising
reference edge and from 20 to 120 ps after each falling one (`loop_settle.LANDINGS`), which cost 8 to 9% more time
points (29.2 against 27.1 thousand, injection_early at tt).
