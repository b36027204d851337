# Settling runs

The settling runs close the loop with the ring and the divider replaced by behavioural stand-ins, fitted to the
corner parameters, while the receiver, pulser, PFD, pump and both buffers stay transistors and the integral path
runs in d_cosim. They are the settling half of the specification's two-run rule, beside the loop bench's ten
transistor cycles. The deck is built in `benches/loop_settle.py` and the stand-ins are in `spice/behavioural.sp`.
`loop_settle.loop_runs(params, channels, corner)` builds the four runs from a loop's channels and
`loop_settle.settle(folder, corner, params, runs)` runs them. By hand:

    python3 benches/loop_settle.py --corner CORNER --params model_inputs.json --trim CODE --dir FOLDER --jobs 4

`make settle CORNER=CORNER` does the same on the corner file `tests/cases/corners/CORNER.json` with trim code 7.

The loop bench does not run this deck yet. A run costs about 150 thousand Newton iterations (Cost, below), the
fallback runs do not yet settle at every corner, and on the loop's own inputs at tt the early injection run does not
pass (Results). The loop bench's `locked` figure therefore still takes the model's settling runs, which start inside
the window and cannot fail (design review finding M24), and `settle-deck` in `signoff/pending` says so.

## Stand-ins

The ring's phase is a node, counted in cycles of the stage-1 differential against N·f_ref, with a rising crossing
on every whole cycle and a falling one halfway. Four ring stages and the two stage-1 capacitor banks stay as
transistors at rest, with their inputs at their own common mode, so vbp, vbn and the pulser's switch see the ring's
own loads. The stand-ins share the phase and the frequency through global nodes, and the deck copies the pulser's
switch gate and vctrl onto two more.

| quantity | fitted to | how |
|---|---|---|
| frequency | `band_hz`, `vctrl_points_v`, `fine_step` | the model's own interpolation (`CornerParameters.frequency`) in the run's band, written as a table against vctrl, times 1 − fine_step·(code − 64) with the code read from the fine pins |
| proportional kick | the same table | the table is read at vbp less its offset from vctrl, which the stand-in learns while the phase stands still, so the kicks on vbp pass whole; the ring's gain to vbp alone is taken equal to its gain to vctrl |
| injection | `pull_phase_s`, `pull_shift_s` | while the switch gate is below half supply, the phase moves at the pull curve's shift divided by the pulse width, so that a whole pulse gives the curve's shift |
| divider | `loop_delay_s` | fb rises one delay after every Nth rising crossing and stays high for four ring cycles; N is read from nsel, and clk carries an inverter of 23 fins, the divider's input load |

The pull curve is read at the offset of the ring's nearest crossing of either sense from the pulse centre, as the
beta bench measures it, so it is needed to a quarter period only. During the pulse that offset is formed from the
phase without the pulse's own shift, the time since the gate fell and half the pulse width. Beyond the measured
points the curve is taken linearly to zero a quarter period from the null, where a pulse sits halfway between a
rising and a falling crossing and pulls neither way, and it is zero further out. Measured points at a quarter
period or beyond are not used. The basin of each side ends where this curve stops restoring, at a measured
reversal or else at the closure, and each injection run prints its side's end (`settle_RUN_basin_ps`). A basin that
ends at the closure rests on the extrapolation.

The model's loop delay runs from the ring's crossing to the PFD's decision. The PFD is transistors here, so its
own delay from fb to dn is measured in the calibration run and taken off, and the divider stand-in carries the
rest. The null is taken at the pulse centre unless the parameters carry `null_s`.

The ports s1p, s1n, s3p and s3n follow the stage outputs through series sources, which add a differential signal
at f_ref. The buffers behind them are ac coupled and self-biased, and behind a static input they run as relaxation
oscillators near 240 MHz whose slow edges drift through the reference cycle. The signal switches them at fixed
times instead. Stage 3 takes a 100 mV square wave with edges 0.4 and 2.1 ns after each reference edge, and stage 1
steps from zero to +100 mV at 0.4 ns, to −100 mV at 2.1 ns and back to zero 0.1 ns before the next reference edge,
so that the switch never shorts a difference. The stages themselves see only the ports' light loads through the
sources. The deck places breakpoints every 8 ps from 32 ps before to 200 ps after each of these edges, so that the
buffers switch on short steps.

## Runs

Each run starts from rest with the run's band, vctrl and fine code 64, every node of the pump and of the stages at
rest at their own operating point for that vctrl, and the receiver's coupling capacitor charged to the reference's
mean. Where that operating point does not converge (ff_cold), the pump and stages alone settle from rest for 300 ns
and their last values are taken. Injection runs start parked, and fallback runs start unparked from the operating
point with park low. The phase node stands still until 35.5 ns, while vbp settles from the start and the stand-in
learns vbp's offset from vctrl, and then the divider is released. The first reference edge comes at 36 ns. One
calibration run a trim code, six reference cycles at the injection channel with the switch pulsing but not yet
acting on the phase, gives the pulse width and centre, the marker's lead on the pulse centre and the PFD's delay,
and checks the free-running frequency. It serves every run of the corner.

| run | mode | N | start |
|---|---|---|---|
| injection_late | pump parked, injection on, fine code from the integral path | 18 | t_off_s + delta_s + 2 ps late of the null |
| injection_early | the same | 18 | t_off_s − delta_s − 2 ps |
| fallback_late | pump on, injection off, fine code held at 64 | 16 at tt, 18 at ss_hot, 14 at ff_cold | an eighth of a ring period late |
| fallback_early | the same | the same | an eighth of a ring period early |

The detector's window in ring phase is t_off_s ± delta_s around the null, so each injection run starts 2 ps outside
it on its own side. A run whose start lies beyond its side's basin is still run from there and reported. Every run
lasts 44 reference cycles.

`--disabled` makes the same runs with the injection disabled (inj_en low, everything else the same) and, in
fallback, with the pump disabled (park held high). These runs must fail. `--jobs` runs that many settling runs at
once after the shared calibration, and `--cycles` shortens the runs to try a deck (fewer than 33 cycles cannot
pass). A run that ngspice cannot finish at any step limit prints `settle_RUN_simulated` 0 and keeps
`settle_locked` at 0.

## Error and pass rule

The error of injection runs is the ring's rising crossing against the null, at each pulse centre, from the phase
node before the pulse acts, within half a ring period, positive when the ring is late. The pulse centres are taken
as the ref_mark edges less the marker's lead from the calibration, so that a run with the injection disabled has
the same error. The error of fallback runs is fb minus ref_mark at the PFD's inputs, whose zero is the detector's.
A cycle is inside when early and late are both low at the first ref_clk rising edge after its ref_mark edge,
where the integral path samples them.

A run passes when its error has fallen below a quarter of its first value in magnitude and the detector has then
read inside on every cycle to the end of the run, for 32 cycles or more. The lock cycle is the first cycle of that
stretch that also follows the fall, and −1 when there is none. `loop_settle.lock_cycle` is the one rule, used by the
bench and by the tests on the records.

## Figures

| figure | definition |
|---|---|
| `settle_RUN_locked`, `settle_RUN_lock_cycle` | the pass rule above |
| `settle_RUN_step_ps`, `settle_RUN_basin_ps` | the intended start and, for injection runs, the end of its side's basin |
| `settle_RUN_error_start_ps`, `_end_ps` | the error at the first and last cycle |
| `settle_RUN_fine_min`, `_max` | fine code on the ring's pins at the ref_mark edges |
| `settle_RUN_free_error_ppm` | the worst of the stand-in's free-running frequency between pulses (0.8 to 3.2 ns after ref_mark) in the last eight cycles, against the parameters at the deck's vctrl and the code of that cycle |
| `settle_RUN_pull_phase_ps`, `_shift_ps`, `_expected_ps`, `_error_pct` | first pulse of an injection run with the injection on: the crossing's offset from the pulse centre, the shift it gave, the pull curve's value there, and their difference |
| `settle_RUN_ngspice_iterations`, `settle_RUN_max_step_ps` | Newton iterations of the run (its pump operating point and every try) and the step limit of the try that passed |
| `settle_trimT_*` | the calibration: pulse width, pulse centre from the source's edge, marker lead, PFD delay, free-running error, iterations and step limit |
| `settle_fit_ok` | every free-running error within 0.05% and every pull error within 10% |
| `settle_locked` | the fit holds, every enabled run passes and no disabled run passes |
| `settle_ngspice_iterations` | every run of the corner, with the receiver's operating point and the calibration |

Each run prints its start error, end error, lock cycle and Newton iterations. `--records FOLDER` writes each
run's per-cycle record as `CORNER_RUN.csv` (cycle, ref_mark_s, error_s, early, late, fine), whose first line is the
command that made it. The records of the runs at tt are in `tests/cases/settle`, and `tests/test_loop_settle.py`
applies the pass rule to them: the enabled runs must pass and the disabled ones must fail.

## Results

The runs below used the blocks bench's corner parameters in the working tree (`tests/cases/corners/CORNER.json`,
with pull curves from −25 to +44 ps at tt) and trim code 7, and took each channel's band and vctrl from the
parameters alone (`loop_settle.development_runs`). The tt rows are

    python3 benches/loop_settle.py --corner tt --params tests/cases/corners/tt.json --trim 7 --dir DIR --runs injection_late,injection_early --jobs 2 --records tests/cases/settle

and the same with `--disabled`. At tt the detector's window in ring phase runs from −10.2 to +27.8 ps, and the
early side's basin ends at −24.6 ps, where the measured curve reverses.

| run | corner | start (ps) | end (ps) | lock cycle | passes | Newton iterations |
|---|---|---|---|---|---|---|
| injection_late | tt | 29.86 | 0.10 | 3 | yes | 156.7k |
| injection_early | tt | −11.90 | 2.27 | 9 | yes | 155.7k |
| injection_late_disabled | tt | 30.44 | −50.33 | −1 | no, as it must | 290.7k |
| injection_early_disabled | tt | −11.52 | 53.23 | −1 | no, as it must | 284.9k |
| fallback_early | tt | −29.54 | −2.58 | 3 | yes | 278.5k |
| injection_late | ss_hot | 40.92 | 7.11 | −1 | no | 146.0k |
| injection_early | ss_hot | 3.49 | 7.21 | 9 | yes, fit not | 145.3k |

The tt calibration gave a 29.20 ps pulse, a PFD delay of 54.9 ps, a marker lead of 66.0 ps on the pulse centre and
a free-running error of −36 ppm, in 36.5k Newton iterations. The first pulses pulled by −12.11 ps at 30.0 ps late
(curve −12.28 ps) and by 2.11 ps at 12.5 ps early (curve 2.06 ps), and the ring ran within 0.1 ppm of the
parameters between pulses, so `settle_fit_ok` is 1. The early run's detector read early until the error reached
−6.3 ps, so the deck's own window edge lies some 4 ps inside the parameters' on that side. The disabled runs
started outside the window as the enabled ones did, and the integral path alone moved the fine code from 64 to 60
and to 68 without bringing the phase back. Both disabled runs stalled once at 10 ps and passed at 8 ps.

Both injection runs at tt passed on their first try at the 10 ps limit. The fallback_early row is
`--runs fallback_late,fallback_early --jobs 2` at tt, read from its waveforms by `loop_settle.analyse` while
fallback_late was still running on its third try. It stalled once at 10 ps, on the detector's comparison, and
passed at 8 ps, with the stand-in within 2.8 ppm of the parameters between comparisons.

The ss_hot rows are the same command with `--corner ss_hot --params tests/cases/corners/ss_hot.json`, one run each,
with the records in the run folder. At ss_hot the window runs from +5.5 to +39.1 ps, so the null itself lies early
of it and the early run starts 3.5 ps late of the null. The late run came to the null within seven cycles, where the
detector read early, and the integral path then slowed the ring by two fine steps until it rested at 7 ps, inside
from cycle 17 on. That is 27 held cycles at the end of 44, so the run fails. The early run's detector read inside
at its first cycle, so the deck's window edge lies some 2 ps early of the parameters' there, and the run passed on
the same walk to 7 ps. Its first pulse pulled by −0.30 ps against the curve's −0.41 ps, 26% off, and the late run's
by −11.9 ps against −14.3 ps, 17% off, so `settle_fit_ok` is 0 at ss_hot. The ss_hot calibration gave a 49.10 ps
pulse, a PFD delay of 78.5 ps and a free-running error of −21 ppm.

The same deck was run on the loop's own model inputs, as `python3 benches/loop_params.py --corner CORNER --dir DIR
--channel injection:18:B:V --channel fallback:N:B:V --trim 7` measures them with the channels of the last CI run's
loop bench (tt injection band 2 at 0.2208 V and fallback N = 16 in band 2, ss_hot band 0 at 0.2280 V for both at
N = 18), and then `python3 benches/loop_settle.py --corner CORNER --params DIR/params/model_inputs.json --trim 7
--dir DIR2 --jobs 4`. The loop's one beta case gives a narrower window than the blocks bench's four (δ of 11.8 ps
against 19.0 ps at tt, t_off 8.9 ps), so the starts differ from the rows above.

| run | corner | start (ps) | end (ps) | lock cycle | passes | Newton iterations |
|---|---|---|---|---|---|---|
| injection_late | tt | 22.89 | 0.02 | 2 | yes | 156.2k |
| injection_early | tt | −4.64 | 0.15 | −1 | no | 156.1k |
| fallback_late | ss_hot | 4.35 | −1437 | −1 | no, ran away | 147.5k |
| fallback_early | ss_hot | −49.35 | −1436 | −1 | no, ran away | 147.6k |

The early injection run at tt starts 4.6 ps early of the null, 2 ps outside the loop's estimate of the window, but
the deck's detector read inside from the first cycle (fb minus ref_mark went from −5.0 to −1.4 ps over the run).
The early side pulls only a fraction of a ps a cycle that close to the null, so the error fell below a quarter of
its start too late in the run to leave the 32 cycles that the rule asks for after it.
Both fallback runs at ss_hot started away from their intended eighth of a period (±27.8 ps) and ran off by more than
six ring periods, as the earlier 12-cycle run there did. In fallback_late, with the pump running and no edge at the
detector yet, vctrl fell from 0.2275 to 0.2202 V in the first 35 ns and the stand-in ran at 4.667 GHz against 4.5 GHz
when the first reference edge came. After the first comparison the stand-in's frequency fell to 2.92 GHz and the error
reached 2.2 ns within three cycles. So both the pump's start in fallback and the stand-in's reading of vbp, which
takes the ring's gain to vbp as its gain to vctrl, are still wrong at ss_hot. No ff_cold run of 44 cycles and no fallback run with the pump disabled has been made with this deck.

## Cost

The behavioural parts add only fb, the ports' signals and the buffers behind them, so the step follows the
blocks' own edges. Newton nevertheless fails at the reference, receiver, detector and buffer edges once the step
may grow past 10 ps (4 ps on the ff process), and ngspice then stops with "timestep too small" at every smaller
step, so the quiet part of each cycle is taken at that limit too. A run of 44 cycles after the 35.5 ns start costs
about 160 thousand Newton iterations at tt, eight times the aim of 20 thousand. Limits of 15, 20, 30, 50 and
100 ps, with trap or gear, each stopped within the first 12 ns of the calibration deck at tt (before the fixes
below), as did breakpoints
every 10 ps around the reference's edges with a 200 ps limit between them, and a larger Newton limit (itl4) made
no difference. A deck that stalls is run again at 8 and then 6 ps (3 and 2.5 ps on the ff process), and the
iterations of every try count.

## Design failures met

### Buffers at rest oscillated
Seen: stalls that came and went with small changes of the deck. Cause: behind a static input the ac-coupled,
self-biased buffers ran as relaxation oscillators, toggling every 2.1 ns (a hand run of the tt calibration deck),
so their slow edges drifted through the reference cycle. Fix: the ports carry the stand-in's differential signals,
and the deck puts breakpoints around their edges. The signals were first a 40 mV square wave at the stage inputs,
which moved vbp by 5 mV and the stand-in's frequency by up to 130 MHz at each edge, and then a stage-1 pulse that
came back to zero for 2.6 ns, after which the buffer drifted to its threshold and stalled ngspice at the pulse's
falling edge.

### The divider buffer's edge took a picosecond
Cause: the divider stand-in left clk unloaded, so the buffer's output stage drove its own wire alone. Fix: clk
carries an inverter of 23 fins, the divider's input load.

### The receiver crept across its trip point
Cause: the receiver's input started 5 mV below its trip point with the coupling capacitor uncharged, so every
falling edge of the reference ended 5 mV off trip and the output crept for nanoseconds. The first pulse centres
also moved by about 15 ps over the calibration. Fix: the coupling capacitor starts charged to the reference's mean,
as in the loop deck.

### The stages' start kicked the bias lines
Cause: with only the pump at its operating point, the stages' tails started from 0 V and kicked vbn and vbp, and the
fallback runs' stand-in ran at 6.6 GHz against 4.5 GHz for 10 ns. Fix: the operating point covers the stages at
rest, and the phase stands still for 35.5 ns while the stand-in learns vbp's offset from vctrl.

### The proportional path gave no net phase
Seen: a 12-cycle fallback run at tt went from 28 ps late to 149 ps early. The stand-in read the table at vctrl plus
vbp less its 300 ps low-pass, and that high-pass gives every kick a negative lobe of the same area as vbp recovers,
so the proportional path gave no net phase over a cycle. Fix: the table is read at vbp less its learned offset. The
fallback runs still do not settle (below).

### The release of park moved the ring
Cause: the replica's dip at the release of park, 0.2 ns before the first reference edge, went through the
stand-in's proportional path and moved the phase by about 90 ps before the first comparison. Fix: fallback runs
start unparked from their own operating point.

### The pump's operating point at ff_cold
Cause: gmin and source stepping fail on the pump's reference node at ff_cold, at the run's vctrl and along a sweep
from 0.15 V. Fix: the pump and stages settle from rest in a transient of their own (300 ns, gear, 100 ps step).

### Fallback runs ran away on the earlier decks
Seen: before the breakpoints around the port signals, 12-cycle fallback runs (`--cycles 12`, the corner parameters
in the working tree, trim code 7) did not settle. At ss_hot fallback_early started at −48 ps against the intended
−27.8 ps and ended at −579 ps, with the stand-in 4.6% off the table between comparisons. Cause: not isolated. The
final deck's fallback_early run at tt settles (results), but the stand-in still takes the ring's gain to vbp alone
equal to its gain to vctrl, which the corner parameters do not give, so its proportional kick may differ from the
ring's by that ratio.
