# Settling runs

The settling runs close the loop with the ring and the divider replaced by behavioural stand-ins, fitted to the
corner parameters, while the receiver, pulser, PFD and pump stay transistors and the whole logic runs in
d_cosim. They are the settling half of the specification's two-run rule, beside the loop bench's ten transistor
cycles. The deck is built in `benches/loop_settle.py` and the stand-ins are in `spice/behavioural.sp`.
`loop_settle.loop_runs(params, channels, corner)` builds the four runs from a loop's channels and
`loop_settle.settle(folder, corner, params, runs)` runs them. By hand:

    python3 benches/loop_settle.py --corner CORNER --params model_inputs.json --trim CODE --dir FOLDER --jobs 4

`make settle CORNER=CORNER` does the same on the corner file `tests/cases/corners/CORNER.json` with trim code 7.

The loop bench (`benches/loop.py`) runs these four runs on its own model inputs, at the channels, bands, presets
and trim of its ten-cycle transistor runs, and its `locked` figure takes both: every transistor run passes its
count and sign checks, and `settle_locked` is 1. The model's own settling runs print as `model_settle_*` and feed
no lock row. A corner's four runs cost about 580 thousand Newton iterations (Cost, below), so CI makes them at tt alone
(`loop.SETTLE_CORNERS`), where they decide lock_typical; at ss_hot and ff_cold the loop bench prints
`settle_made` 0 and keeps `locked` at 0, so lock_corners stays open there, and `make settle` makes those corners'
runs by hand (Results).

## Stand-ins

The ring's phase is a node, counted in cycles of the stage-1 differential against N·f_ref, with a rising crossing
on every whole cycle and a falling one halfway. Four ring stages and the two stage-1 capacitor banks stay as
transistors at rest, with their inputs at their own common mode, so vbp, vbn and the pulser's switch see the ring's
own loads. The stand-ins share the phase and the frequency through global nodes, and the deck copies the pulser's
switch gate and vctrl onto two more.

| quantity | fitted to | how |
|---|---|---|
| frequency | `band_hz`, `vctrl_points_v`, `fine_step` | the model's own interpolation (`CornerParameters.frequency`) in the run's band, written as a table against vctrl, times 1 − fine_step·(code − 64) with the code read from the fine pins |
| proportional kick | the same table, `ring_gain_vbp_ratio` | the table is read at vctrl plus vbp's departure from its rest offset, scaled by the ring's gain to vbp alone over its gain to vctrl, which the pump bench measures at the same corner (0.40 at tt, 0.42 at ss_hot, 0.36 at ff_cold): a kick on vbp leaves vbn where it is |
| injection | `pull_phase_s`, `pull_shift_s` | while the switch is on, the phase moves at the pull curve's shift divided by the time integral of the switch's on state over a pulse, which the calibration measures, so that a whole pulse gives the curve's shift |
| divider | `loop_delay_s` | fb rises one delay after every Nth rising crossing and stays high for four ring cycles; N is read from nsel, and no edge comes in the reference cycle of the release |

The pull curve is read at the offset of the ring's nearest crossing of either sense from the pulse centre, as the
beta bench measures it, so it is needed to a quarter period only. During the pulse the stand-in forms the ring's
phase at the pulse centre from the phase without the pulse's own shift, less the time since its switch's median
(the time integral of the switch so far less half its whole) and the median's lag on the midpoint of the gate's
half-supply crossings, which the calibration measures (`settle_trimT_switch_lag_ps`); it chooses the nearest
crossing from that phase, so one crossing serves the whole pulse. Beyond the measured
points the curve is taken linearly to zero a quarter period from the null, where a pulse sits halfway between a
rising and a falling crossing and pulls neither way, and it is zero further out. Measured points at a quarter
period or beyond are not used. The basin of each side ends where this curve stops restoring, at a measured
reversal or else at the closure, and each injection run prints its side's end (`settle_RUN_basin_ps`). A basin that
ends at the closure rests on the extrapolation.

The model's loop delay runs from the ring's crossing to the PFD's decision. The PFD is transistors here, so its
own delay from fb to dn is measured in the calibration run and taken off, and the divider stand-in carries the
rest. The null is taken at the pulse centre unless the parameters carry `null_s`.

Stages 1 and 3 drive the ring's ports at rest, at their common mode, so the pulser's switch shorts no difference.
The two buffers behind the ports carry the ring's carrier, which the phase-domain ring does not make: the divider's
buffer is inside the divider stand-in's delay, and the output buffer acts on nothing in the loop. Each is replaced
by its input load, 0.29 fF a side (an ac run of the buffer at tt, 1 to 10 GHz), with its output resting low.

## Runs

Each run starts from an operating point with the run's vctrl, with these nodes held at the state that the logic
drives out of reset (band 7, trim code 0, fine code 64, park high, inj_en low, divider in reset):

- every node of the pump, parked, and of the stages at rest at their own operating point for that vctrl; where the
  pump's operating point does not converge (ff_cold), the pump and stages alone settle from rest for 300 ns and
  their last values are taken;
- every node of the PFD at rest after a reference and a feedback edge that came together, so both pumps are off;
- every node of the pulser at rest after one reference cycle, disabled and at trim code 0, so ref_mark is low;
- the receiver's coupling capacitor charged to the reference's mean.

ngspice finds the operating point with these nodes held and releases them at time zero. The logic leaves reset at
0.2 ns and enters the run's mode through its registers, as the sequencer's warm entry does and as the loop bench's
ten-cycle runs do (`loop_deck.entry_lines`): band, divide, trim and dead zone are written on the reference edges
from 1.2 ns on, then the control word (0x19 for injection, 0x1b for acquisition with pll_only), and the mode starts
on the next reference edge, the entry edge at 21.2 ns. The entry edge releases the divider, so the PFD stays
cleared until about 0.9 ns after it (doc/notes/pfd.md), and in acquisition it releases park. The first comparison
comes one period later, at 25.2 ns. The writes cost five reference cycles with the pump parked, the divider in
reset and the stand-in's phase still.

The phase node stands still until 0.5 ns before the entry edge, while the stand-in learns vbp's offset from vctrl,
and moves from then on, so the release of park acts on the fallback runs. The switch acts on the phase from 0.5 ns
before the first comparison edge. The entry edge already gives a full pulse (28.4 ps at half supply in the tt runs of Results), because
inj_en crosses half supply 14 ps after ref_clk and the gate falls 38 ps after it. The stand-in leaves it out, so
each injection run starts from its placed error at the first comparison, one reference cycle after the ring would
first be pulled. One calibration run a trim code enters injection in the same way and runs six reference cycles from
the first comparison edge at the injection channel, with the switch pulsing but not yet acting on the phase. It
gives the pulse width and centre, the switch's time integral, the marker's lead on the pulse centre and the PFD's
delay, and checks the free-running frequency against the parameters at each cycle's own fine code, because the
integral path tracks from the entry edge on. It serves every run of the corner.

| run | mode | N | start |
|---|---|---|---|
| injection_late | injection: pump parked, switch on, fine code from the integral path | 18 | t_off_s + 1.5 delta_s late of the null, at least delta_s + 2 ps |
| injection_early | the same | 18 | t_off_s − 1.5 delta_s, at least delta_s + 2 ps |
| fallback_late | acquisition with pll_only: pump on, switch off, fine code held at 64 | 16 at tt, 18 at ss_hot, 14 at ff_cold | an eighth of a ring period late |
| fallback_early | the same | the same | an eighth of a ring period early |

The detector's window in ring phase is t_off_s ± delta_s around the null, so each injection run starts outside it on
its own side by half its half-width, at least 2 ps. On the loop's own inputs at tt a start 2 ps outside read inside
on the deck's detector from the first cycle, because the loop estimates the window from one beta case; a run must
now read outside on its own side at its first cycle (`settle_RUN_started_outside`) to pass. A run whose start lies
beyond its side's basin is still run from there and reported. Each run's vctrl is the one at which the fitted ring
runs at N·f_ref in the channel's band, as a preset is trimmed to frequency; the channel's own vctrl, found on the
transistor loop, only gives `settle_RUN_table_offset_ppm`.

Every run lasts 68 comparisons from the first. The logic judges lock at the end of each run of 64 detector
decisions, the first starting when its synchronised count shows the divider's first edge, three reference edges
after that edge, so its first judgement falls on the ref_clk edge 67 periods after the first comparison edge and
shows in the run's last read.

`--disabled` makes the same runs with the top's inj_en cut from the logic and tied low in injection, and the top's
park cut from the logic and tied high in fallback. The logic runs as in the enabled run, and its own outputs drive
nets of their own (`loop_deck.logic_net`). These runs must fail. `--jobs` runs that many settling runs at once after
the shared calibration, and `--cycles` sets the runs' length (fewer than 68 cycles reach no judgement of the logic,
so they cannot pass). A run that ngspice cannot finish on any of its tries (Cost) prints `settle_RUN_simulated` 0 and
keeps `settle_locked` at 0.

## Error and pass rule

The error of injection runs is the ring's rising crossing against the null, at each pulse centre, from the phase
node before the pulse acts, within half a ring period, positive when the ring is late. The pulse centres are taken
as the ref_mark edges less the marker's lead from the calibration, so that a run with the injection disabled has
the same error. The error of fallback runs is fb minus ref_mark at the PFD's inputs, whose zero is the detector's.
A cycle is inside when early and late are both low at the first ref_clk rising edge after its ref_mark edge,
where the integral path samples them.

The bench's criterion holds when the error has fallen below a quarter of its first value in magnitude and the
detector has then read inside on every cycle to the end of the run, for 32 cycles or more. The lock cycle is the
first cycle of that stretch that also follows the fall, and −1 when there is none. `loop_settle.lock_cycle` is the
one rule, used by the bench and by the tests on the records.

An enabled run passes when the bench's criterion holds, the run started outside on its own side, and the logic
entered the run's mode, reached its first judgement within the record and reads lock at the end
(`loop_settle.run_passes`). A disabled run fails as it must when the logic entered the mode and reached its first
judgement, and neither the bench's criterion nor the logic's lock flag holds (`loop_settle.twin_fails`).

## Figures

| figure | definition |
|---|---|
| `settle_RUN_locked`, `settle_RUN_lock_cycle` | the bench's criterion above |
| `settle_RUN_logic_lock`, `settle_RUN_logic_fallback` | the logic's own lock and fallback flags at the end of the run |
| `settle_RUN_logic_lock_cycle` | the first cycle at whose detector read the logic's lock flag is high, or −1 |
| `settle_RUN_logic_mode_entered` | at the end of the run the logic's own outputs hold the run's mode: divider released, and inj_en and park high in injection, both low in acquisition |
| `settle_RUN_logic_judged` | the record reaches the logic's first judgement of lock |
| `settle_RUN_passed` | the run passes (Error and pass rule) |
| `settle_RUN_started_outside` | the detector read outside on the run's own side at its first cycle: late for a late start, early for an early one |
| `settle_RUN_vctrl_v`, `settle_RUN_table_offset_ppm` | the run's vctrl, and the fitted table's frequency at the channel's own preset vctrl against N·f_ref |
| `settle_RUN_step_ps`, `settle_RUN_basin_ps` | the intended start and, for injection runs, the end of its side's basin |
| `settle_RUN_error_start_ps`, `_end_ps` | the error at the first and last cycle |
| `settle_RUN_fine_min`, `_max` | fine code on the ring's pins at the ref_mark edges |
| `settle_RUN_free_error_ppm` | the worst of the stand-in's free-running frequency between pulses (0.8 to 3.2 ns after ref_mark) in the last eight cycles, against the parameters at the deck's vctrl and the code of that cycle |
| `settle_RUN_pull_phase_ps`, `_shift_ps`, `_expected_ps`, `_error_pct` | first pulse of an injection run with the injection on: the crossing's offset from the pulse centre, the shift it gave, the pull curve's value there, and their difference |
| `settle_RUN_ngspice_iterations`, `settle_RUN_max_step_ps`, `settle_RUN_try` | Newton iterations of the run's every try, and the step limit and number (0 first) of the try that passed |
| `settle_start_iterations` | Newton iterations of the start states: the PFD, and the pump, stages and pulser for each vctrl of the runs |
| `settle_trimT_*` | the calibration: pulse width at half supply, the switch's time integral, pulse centre from the source's edge, marker lead, PFD delay, free-running error, iterations, step limit and try |
| `settle_fit_ok` | every free-running error within 0.05% and every pull error within 10% |
| `settle_locked` | the fit holds, every enabled run passes and every disabled run fails (Error and pass rule) |
| `settle_ngspice_iterations` | every run of the corner, with the receiver's operating point, the start states and the calibration |
| `settle_made` (loop bench) | 1 where the loop bench made the settling runs and they gave figures |

Each run prints its start error, end error, lock cycle, the logic's lock flag and Newton iterations. `--records
FOLDER` writes each run's per-cycle record as `CORNER_RUN.csv` (cycle, ref_mark_s, error_s, early, late, fine, and
lock, the logic's lock flag at the detector read), whose first line is the command that made it. The records of the
runs at tt are in `tests/cases/settle`, and `tests/test_loop_settle.py` applies the rules to them: the enabled runs
must meet the bench's criterion, and the disabled ones must fail it and never read the logic's lock.

## Results

### tt on the loop's own inputs: the loop bench in CI

The loop bench of `.ci/run` on a fresh clone of 45cb3e5 made the four runs at the channels of its transistor runs
(injection N = 18 and fallback N = 16, both in band 2, trim code 7) on its own model inputs, with the whole logic.
Its band table is put through each channel's trial frequency, so the fitted ring is on frequency at 0.2208 V
(0.2398 V for N = 16), 200 and 118 ppm from the channels' N·f_ref (`settle_RUN_table_offset_ppm`).

| run | start (ps) | end (ps) | lock cycle | logic's lock (from cycle) | passes | Newton iterations |
|---|---|---|---|---|---|---|
| injection_late | 25.29 | −3.56 | 3 | 1 (67) | yes | 144.7k |
| injection_early | −10.24 | 0.18 | 5 | 1 (67) | yes | 143.4k |
| fallback_late | 30.22 | −2.11 | 5 | 1 (67) | yes | 138.2k |
| fallback_early | −32.25 | −1.28 | 6 | 1 (67) | yes | 138.1k |

Every run started outside the window on its own side and passed its first try. The first pulses met the pull curve
within 4.7% and 5.2%, and the calibration's free-running error was 6.7 ppm, so `settle_fit_ok` and `settle_locked`
are 1, and with both transistor runs passing `locked` is 1 and lock_typical is met. The corner's settling runs took
594 thousand Newton iterations, with the calibration (22.1 thousand) and the start states (7.9 thousand).

### tt on the corner file: the committed records

    make settle CORNER=tt
    python3 benches/loop_settle.py --corner tt --params tests/cases/corners/tt.json --trim 7 --dir DIR --jobs 4 --records DIR

and the same with `--disabled`, by hand on the tree of this note (trim code 7, each channel's band and vctrl from
the parameters alone, `loop_settle.development_runs`). The window in ring phase runs from −11.3 to +26.0 ps, so the
injection runs start 9.3 ps outside it, and the early side's basin ends at −24.2 ps, where the measured curve
reverses. The records in `tests/cases/settle` are these runs'.

| run | start (ps) | end (ps) | lock cycle | bench's criterion | logic's lock (from cycle) | Newton iterations |
|---|---|---|---|---|---|---|
| injection_late | 35.55 | −3.68 | 3 | holds | 1 (67) | 145.3k |
| injection_early | −20.42 | 2.18 | 10 | holds | 1 (67) | 144.3k |
| fallback_late | 30.15 | −2.11 | 5 | holds | 1 (67) | 138.2k |
| fallback_early | −32.31 | −1.33 | 6 | holds | 1 (67) | 138.0k |
| injection_late_disabled | 35.03 | −23.35 | −1 | fails | 0 | 137.7k |
| injection_early_disabled | −20.95 | −4.68 | −1 | fails | 0 | 138.6k |
| fallback_late_disabled | 31.67 | 33.48 | −1 | fails | 0 | 143.1k |
| fallback_early_disabled | −30.72 | −28.97 | −1 | fails | 0 | 139.9k |

Every run started outside the window on its own side and passed its first try (trap at 10 ps), and in every run
the logic entered its mode and reached its first judgement. The logic read lock at its first judgement in every
enabled run and never in a disabled one, so all four enabled runs pass and all four twins fail, and `settle_locked`
is 1 for both sets. The calibration gave a free-running error within 7 ppm and the first pulses met the pull curve
within 5%, so `settle_fit_ok` is 1. The enabled set took 596 thousand Newton iterations and the disabled set 589
thousand, calibration and start states included. The disabled injection runs' integral path moved the fine code
without bringing the phase back.

### ss_hot and ff_cold on the corner files, by hand

    make settle CORNER=ss_hot
    make settle CORNER=ff_cold

which run `python3 benches/loop_settle.py --corner CORNER --params tests/cases/corners/CORNER.json --trim 7 --dir
build/settle/CORNER --jobs 4`, on the deck with the whole logic and the lock detector's first run after the release.

| run | corner | start (ps) | end (ps) | lock cycle | logic's lock (from cycle) | passes | Newton iterations |
|---|---|---|---|---|---|---|---|
| injection_late | ss_hot | 45.52 | 5.41 | 19 | 1 (67) | yes | 136.2k |
| injection_early | ss_hot | −4.99 | 1.12 | 6 | 1 (67) | yes | 138.4k |
| fallback_late | ss_hot | 26.37 | −1.61 | 5 | 1 (67) | yes | 129.3k |
| fallback_early | ss_hot | −28.96 | −0.67 | 6 | 1 (67) | yes | 129.0k |
| injection_late | ff_cold | 6.67 | −2.05 | 4 | 1 (67) | yes | 235.8k |
| injection_early | ff_cold | −16.50 | 1.49 | 10 | 1 (67) | yes | 235.6k |
| fallback_late | ff_cold | | | | | not simulated | 317.6k |
| fallback_early | ff_cold | | | | | not simulated | 106.0k |

At ss_hot every run started outside on its side, passed its first try and passed, the first pulses met the pull curve
within 6.5% and the calibration's free-running error was 5.5 ppm, so `settle_fit_ok` and `settle_locked` are 1 there.
With the deck before the whole logic the late injection run had held only 24 of its last cycles inside and the early
run's first pulse had missed the curve by 11.9%. At ff_cold both injection runs passed, on the third try (gear at
6 ps) as the calibration did, and both fallback runs stalled with "timestep too small" on all three tries, at 77 and
65 ns, so `settle_fit_ok` and `settle_locked` are 0 there. Before the whole logic the same fallback runs ran to
their end on their first try. The stall is not mended.

## Cost

The behavioural parts add only fb, so the step follows the blocks' own edges, but Newton fails at the reference,
receiver, pulser and detector edges once a step may grow past 10 ps, and ngspice then stops with "timestep too
small" at every smaller step. So the quiet part of each cycle is also taken at 10 ps, and a run of 68 comparisons
after the logic's writes costs about 138 to 145 thousand Newton iterations at tt, seven times the aim of 20 thousand
(Results). Each try below was the tt calibration deck of the deck before the whole logic, six cycles, run by hand:

| try | outcome |
|---|---|
| step limits of 20, 25, 50 and 100 ps, gear | stall at the reference's falling edge, 30 to 50 ps after it starts |
| 50 ps with trap, with itl4 = 100, with gmin = 1e-9, or with reltol 1e-3 | the same stall; reltol 1e-3 or abstol 1e-10 with vntol 1e-5 also stall at 10 ps |
| 50 and 100 ps with the integral path's d_cosim replaced by fixed code bits | past the falling edge, then a stall at fb's falling edge (50 ps) or at the first reference edge (100 ps) |
| fb's falling edge slowed to 200 ps | a stall at that edge, where the PFD's early output moves |
| a pacer: a capacitor driven by a sine gated to windows around the edges, whose truncation error holds the step near 6 to 10 ps there, with a 100 ps limit elsewhere | passes, but the windows' own edges cost more time points than the limit saved: 778 a cycle against 596 |
| the two buffers replaced by their input loads, with no port signals (as now) | 21.3 thousand Newton iterations for the calibration, against 36.5 thousand with them |
| trap in place of gear at 10 ps | half the Newton iterations a time point (3.0 against 6.4 in the tt fallback run to 72 ns), and past the point at 70 ns where gear stalled |

A deck that stalls is run again: trap at 10 ps, then gear at 10 ps, then gear at 6 ps at tt and ss_hot, where trap
comes first; at ff_cold, where trap stalls on the reference's falling edge, gear at 10, 8 and 6 ps. The iterations
of every try count.

The whole logic and its first judgement add about 55 thousand Newton iterations a run. The command of `make settle
CORNER=tt`, run by hand on the tree before the whole logic (44 cycles from 6 ns), took 88.6, 89.6, 85.2 and 84.6
thousand for injection_late, injection_early, fallback_late and fallback_early, with the calibration 13.0 and the
start states 8.0 thousand, 369 thousand in all. With the whole logic and 68 comparisons the same runs took 145.3,
144.3, 138.2 and 138.0 thousand, 596 thousand in all with the calibration and the start states. The 24 further
cycles take most of it, at about 1.86 thousand a cycle, and the writes the rest: a write cycle, with the pump
parked, the divider in reset and the phase still, takes 495 time points against about 575 for a cycle of the run,
because the 10 ps limit sets most of them. The calibration enters injection in the same way, which adds six cycles
of writes and entry to its six.

A run ended half a period after the reference edge on which its last comparison is read, and nothing after that
read is used. It now ends 0.5 ns after that edge (`loop_settle.run_stop`), where ref_clk rises 86 ps after the edge
in the tt runs. The four runs of `make settle CORNER=tt` then wrote records identical row by row to those in
`tests/cases/settle`, printed the same figures, and took 144.9, 143.9, 137.8 and 137.6 thousand Newton iterations;
injection_late took 145.3 thousand with the previous stop on the same tree, so each run saves about 0.4 thousand.
With `make settle CORNER=ss_hot` the four runs printed the starts, ends, lock cycles and lock flags of the ss_hot
table in Results and took 135.8, 138.0, 128.9 and 128.6 thousand, 0.4 thousand fewer each.
The calibration likewise ends 0.1 ns after its last free-running span (`loop_settle.calibration_stop`) rather than
a whole period after its last reference edge, which left every calibration figure unchanged and took 21.99
thousand Newton iterations against 22.13 thousand (`--calibration-only`, tt corner file, trim code 7).

Three more savings were tried on the tt calibration deck (`loop_settle.py --calibration-only`, tt corner file, trim
code 7) and left out. A truncation tolerance of 7 in place of 1 gave the same 7260 time points and 22.1 thousand
Newton iterations, because the 10 ps limit, the landings and Newton's own cuts set every step. With reltol 1e-3 the
deck stalled at 1.4 ns on all three tries. Without the landings trap stalled at 23.8 ns, and gear then passed in 26.6
thousand iterations, 49.5 thousand with the stalled try.

## Design failures met

### uic left the transistors' charges empty
Seen: the stand-in started at 1.2 GHz and came to its table over some 10 ns, vbp started at 0.549 V against its
operating point's 0.2226 V, and a 6 ns start left the stand-in 3600 ppm fast. Cause: with uic ngspice takes the .ic
node voltages as the first guess but the transistors' charges start from zero, so the first time point moved almost
every node away from its .ic value. Fix: no uic; ngspice finds the operating point with the .ic nodes held, and
every node starts where it was set (a two-picosecond run of the tt calibration deck matched every .ic value, and the
stand-in ran within 2 ppm of its table from the first cycle). The phase then stood still for 5.5 ns, not 35.5, and
now stands still through the logic's writes (Runs).

### The flops' operating point
Seen: at ss_hot the first reference edge gave no ref_mark edge, because ref_mark started high. Cause: with the
operating point free to choose, the PFD's and the pulser's flops took whichever state it found. Fix: each run
holds the PFD's and the pulser's nodes at their rest state, taken from a short run of the block alone through one
edge (`loop_settle.pfd_rest`, `loop_settle.pulser_rest`).

### The proportional kick was 2.5 times too strong
Seen: both ss_hot fallback runs ran away by more than six ring periods; after the first comparison the stand-in fell
from 4.5 to 2.92 GHz. Cause: the stand-in read the table at vbp, so it took the ring's gain to a kick on vbp equal
to its gain to vctrl, while a kick moves vbp alone and the ring's gain to it is 0.40 to 0.42 of that (pump bench).
Fix: the kick is scaled by that ratio, which the parameters now carry (`ring_gain_vbp_ratio`). With this fix and
the start state of the two failures above, both ss_hot fallback runs settled within six cycles; the run that would
tell the three apart was not made.

### Buffers at rest oscillated
Seen: stalls that came and went with small changes of the deck. Cause: behind a static input the ac-coupled,
self-biased buffers ran as relaxation oscillators, toggling every 2.1 ns (a hand run of the tt calibration deck),
so their slow edges drifted through the reference cycle. Fix: the ports carry the stand-in's differential signals,
and the deck puts breakpoints around their edges. The signals were first a 40 mV square wave at the stage inputs,
which moved vbp by 5 mV and the stand-in's frequency by up to 130 MHz at each edge, and then a stage-1 pulse that
came back to zero for 2.6 ns, after which the buffer drifted to its threshold and stalled ngspice at the pulse's
falling edge. The port signals and their breakpoints then cost a third of a run's time points, and the buffers are
now replaced by their input loads (Stand-ins).

### The divider buffer's edge took a picosecond
Cause: the divider stand-in left clk unloaded, so the buffer's output stage drove its own wire alone. Fix: clk
carried an inverter of 23 fins, the divider's input load, until the buffers were replaced by their input loads.

### The receiver crept across its trip point
Cause: the receiver's input started 5 mV below its trip point with the coupling capacitor uncharged, so every
falling edge of the reference ended 5 mV off trip and the output crept for nanoseconds. The first pulse centres
also moved by about 15 ps over the calibration. Fix: the coupling capacitor starts charged to the reference's mean,
as in the loop deck.

### The stages' start kicked the bias lines
Cause: with only the pump at its operating point, the stages' tails started from 0 V and kicked vbn and vbp, and the
fallback runs' stand-in ran at 6.6 GHz against 4.5 GHz for 10 ns. Fix: the operating point covers the stages at
rest, and the phase stood still for 35.5 ns while the stand-in learned vbp's offset from vctrl. The start is now
an operating point with every node held (uic left the transistors' charges empty, above).

### The proportional path gave no net phase
Seen: a 12-cycle fallback run at tt went from 28 ps late to 149 ps early. The stand-in read the table at vctrl plus
vbp less its 300 ps low-pass, and that high-pass gives every kick a negative lobe of the same area as vbp recovers,
so the proportional path gave no net phase over a cycle. Fix: the table is read at vbp less its learned offset,
and now at vctrl plus that departure scaled by the ring's gain to vbp over its gain to vctrl (above).

### The release of park moved the ring
Cause: on an earlier pump, the replica's dip at the release of park, 0.2 ns before the first reference edge, went
through the stand-in's proportional path and moved the phase by about 90 ps before the first comparison. Fix: the
fallback runs started unparked from their own operating point. With the whole logic, park is the logic's, so every
run starts parked at the logic's reset and acquisition releases park on the entry edge, 4 ns before the first
comparison. On the present pump the dip is small: in a run of the pump and the stages alone at tt (vctrl 0.2416 V,
park released at 2 ns) vbp fell by 0.86 mV and was back within 0.01 mV after 2 ns, and the parked and unparked
operating points give the same vbp (0.24119 V). The stand-in learns its offset before the release and its phase
moves through it, so the release advances the phase by 1.5 ps before the first comparison (fallback_late at tt on
the corner file), and the fallback runs start 1.1 ps early of their eighth of a period (30.15 and −32.31 ps against
±31.25 ps). The start keeps it, because it is the release that the entry makes.

### The calibration's frequency check followed the integral path
Seen: a three-cycle try of the tt deck with the whole logic (`--cycles 3`, tt corner file) gave a free-running error
of 107 ppm in the calibration. Cause: the detector reads late on every reference edge while the divider is in reset,
and the logic's integral path tracks from the entry edge on, so it stepped the fine code from 64 to 63 at 38 ns,
within the six cycles that were held against code 64. Fix: each cycle is held against the parameters at its own
code (6.7 ppm in the run of Results).

### The logic's first judgement counted 62 feedback edges
Seen: in all four enabled runs at tt the bench's criterion held and the logic's lock flag read 0 after 66 cycles. A
replay of each run's ref_clk, fb, early, late and register writes into the logic in Icarus gave 53 to 60 inside
decisions and early less late within ±7 at the first judgement, but 62 feedback edges against the 63 to 65 asked.
Cause: the logic's first run of 64 decisions started on the cycle after the divider's release, while its
synchronised count lags the divider by two cycles and the divider's first edge comes a reference period after the
release. Fix: in the logic, the first run after the release starts when the count shows the divider's first edge
(doc/notes/logic.md, "First judgement after a warm entry"), so the first judgement falls 67 reference periods after
the first comparison, and each run lasts 68 comparisons so that its last read shows the flag.

### The pump's operating point at ff_cold
Cause: gmin and source stepping fail on the pump's reference node at ff_cold, at the run's vctrl and along a sweep
from 0.15 V. Fix: the pump and stages settle from rest in a transient of their own (300 ns, gear, 100 ps step).

### Fallback runs ran away on the earlier decks
Seen: before the breakpoints around the port signals, 12-cycle fallback runs (`--cycles 12`, the corner parameters
in the working tree, trim code 7) did not settle. At ss_hot fallback_early started at −48 ps against the intended
−27.8 ps and ended at −579 ps, with the stand-in 4.6% off the table between comparisons. Cause: not isolated. The
runs of the deck before the fixes above (the start as an operating point, the PFD's and the pulser's rest states,
the kick scaled by the gain ratio) still ran away at ss_hot; with them every fallback run at tt and ss_hot settles
(Results).

### fb followed each kick at once
Seen: in fallback ngspice stalled on fb's rising edge at tt, on every try. Cause: the divider stand-in took its
delay back in phase at the stand-in's own frequency, so fb's timing moved with each kick on vbp within the same
time point. Fix: the delay is taken back at the nominal frequency, off by the ring's frequency error times the
delay, under 0.1 ps at lock. The tt fallback stalls went on after this fix and stopped with the landings below.

### The pulse read the wrong crossing
Seen: at ss_hot the late injection run's first pulse, 47.3 ps late of the null, gave −7.21 ps against the curve's
−10.53 ps (−31%). Cause: the stand-in chose the nearest crossing from the phase at each instant of the pulse, and 47
ps is 8 ps inside a quarter period, so for the first 17 ps of the 49 ps pulse it took the crossing half a period
away, where the curve is zero (a two-cycle run of that deck with the stand-in's nodes saved). Fix: the crossing is
chosen from the phase at the pulse centre, and the centre is taken back from the switch's median to the midpoint of
the gate's half-supply crossings by the lag the calibration measures. In two-cycle runs of the same decks the first
pulses then missed the curve by +1.5% (ss_hot late), −3.3% (tt late), −8.6% (tt early, −15% before) and +11.9%
(ss_hot early, +15.7% before).

### Stalls near lock
Seen: runs at tt that stalled once or twice, on trap at 50 or 82 ns and on gear at 70 ns, each 150 to 165 ps after a
reference edge, where ref_mark and fb arrive together once the loop is near lock; a stall costs the try up to it.
Fix: breakpoints every 20 ps from 20 to 320 ps after each rising reference edge and from 20 to 120 ps after each
falling one (`loop_settle.LANDINGS`). The fallback run that had stalled at 50 ns on trap ran on trap to 72 ns with
them (a hand run of its deck). A run with them takes 8 to 9% more time points than a run of the same channel
without them that passed on its first try (29.2 against 27.1 thousand, injection_early at tt).
