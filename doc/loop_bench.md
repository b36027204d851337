# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/lynlock.toml`) closes the whole clock multiplier on
transistors at one corner. The deck includes the seven block subcircuits as signoff hands them over, the top level
`spice/lynlock.sp`, and the whole logic of `rtl/lynlock_logic.sv` in d_cosim under Icarus (`lynlock_logic_cosim`).
The reference is a full-swing PWL source with 100 ps edges behind 50 Ω, and the output drives 10 fF. Every code and
mode line of the top level (band, fine, nsel, trim, inj_en, park, preset, div_rstb) comes from the logic, which enters
each run's mode through its registers as a warm entry does: after its reset it takes writes of band, divide, trim and
the dead zone (3) on five reference edges, then the control word (0x19 for injection, 0x1b for acquisition), and the
mode starts on the next edge, which also releases the divider. The deck is built in `benches/loop_deck.py`, which both
the bench and its presets import. The settling runs and the spur run carry the same logic and enter the same way.

A settling run of the whole loop on transistors would take well over 30 minutes a corner, so the specification's
two-run rule applies. The transistor runs are ten reference cycles each, started in lock, and show the right count
and a correction of the right sign. The settling runs are ngspice with a phase-domain ring and divider fitted to the
bench's own model inputs, which it measures in its own folder at the same corner and channels
(`loop_params.measure`), and every other block on transistors (`benches/loop_settle.py`, doc/notes/settle.md): two
injection runs started outside the detector's window on each side and two fallback runs an eighth of a period off,
each carrying the whole logic in d_cosim and entering its mode through the registers as the transistor runs do. A
settling run passes when its error has fallen below a quarter of its start and stayed inside for 32 cycles, and the
logic reads lock at its first judgement, 67 reference periods after the first comparison. `locked` takes both: every
transistor run passes and `settle_locked` is 1. The four settling runs cost about 580 thousand Newton iterations a
corner (`make settle CORNER=tt` by hand, doc/notes/settle.md), so the bench makes them at tt alone (`SETTLE_CORNERS`); at ss_hot and ff_cold it prints `settle_made` 0 and
`locked` stays 0, and `make settle CORNER=C` makes them by hand. The model's own settling runs (`loop_model.settle`)
print as `model_settle_*` and feed no row, and the model is compared with the transistor records
(doc/model_comparison.md).

The loop's beta case measures the pull on across the basin, a twelfth and five 48ths of a period early and an eighth
to seven 32nds late of its null (`beta_bench.BASIN_TARGETS`), and the model takes the whole curve.

## Transistor runs

| run | channel | injection | pump | held cycles | steps (share of the ring period, on the ring's side) |
|---|---|---|---|---|---|
| injection | N = 18 | on | parked | 3 | late 1/8 at comparison 3, early 1/24 at comparison 7 |
| fallback | N = 16 at tt, 18 at ss_hot, 14 at ff_cold | off | on from the entry edge, a reference period before the first comparison | 3 | late 1/8 at comparison 3 |

Both runs start together, each on one core, with the fine code at 64 and vctrl at the value that puts the ring at
N·f_ref. A late step leaves the ring late of the reference, so the reference edge itself moves earlier by the step.
Each run lasts ten comparisons after the divider's release and stops an eighth of a reference period after the last
ref_mark edge. Each also prints the logic's own flags at its end (`RUN_logic_lock`, `RUN_logic_fallback`) beside the
bench's criterion, whether the logic entered the mode (`RUN_logic_mode_entered`, part of `RUN_ok`), and how many
comparisons short of the logic's first judgement of lock the run ends (`RUN_logic_cycles_to_judgement`). The logic
judges lock at the end of each run of 64 decisions, the first starting when its count shows the divider's first
edge after the release, so the ten-cycle runs end before it and their lock flag reads 0.

The runs start from rest (`uic`) because the whole loop has no reliable operating point. The ring is set in motion
for the run's band and fine code, vctrl is set to its preset, vbp and vbn to the replica's values and the self-biased
nodes to their trip points. The logic leaves reset at 0.2 ns and takes its first write 1.2 ns in, so the ring runs in
the logic's reset band (7) until the band write takes effect on the second reference edge, and then in the run's band
for four more cycles before the entry. Idle does not preset vctrl, so vctrl holds its start value on the parked loop
capacitor.

The divider's first edge after its release comes N clock edges after the first clock edge after the release, and the
PFD's flops are held cleared until about 0.9 ns after the release, so the first feedback edge pairs with the marker of
the reference edge a period after the entry. The injection run is placed so that its first feedback edge falls at the
null that the trim's test run found (`window_offset` of the beta bench's test result), and the fallback run so that
its first feedback edge falls on its first ref_mark edge. The receiver's coupling capacitor starts charged to the
reference's mean (vdd/2). Started at its trip point, it settled with its 100 ns pole and walked ref_clk 6 to 10 ps late
in the first cycle and 1 to 2.5 ps a cycle after.

The early step is a 24th of a period. It comes four cycles after the late step, while the ring is still 4 to 5 ps
late of its null, so it leaves the ring about 5 ps early of the null. At ss_hot even that lies outside the early basin
(loop notes, "Early injection step slips at ss_hot").

The time step is a fiftieth of the output period. On the ff process, N = 18 decks use the tighter tolerances and
100 GΩ shunt of `loop_deck.FAST_OPTIONS`, and the other channels a 2.5 ps step with the default options, because trap
stalled there with "timestep too small" (loop notes, "Trap stalled on the ff process").

## Presets

1. The pulse-width trim is chosen as at test by the beta bench's own procedure (`beta_bench.test_result`), which
   also gives the ring's frequency model at the test conditions and the null's position against ref_mark.
2. The band table comes from two ring runs (bands 0 and 4 at three vctrl points), since the band bank is binary and
   the period is close to linear in the band code. Where the corner's temperature and supply equal the test's, the
   trim's own ring runs serve.
3. For each channel the band is chosen as the logic and the model choose it, the one whose needed vctrl lies nearest the window's centre in the presets' table. The ring's frequency is then
   measured in the ring-and-pump deck (`loop_deck.ring_pump_deck`), which is the whole loop without the receiver and
   the detector. The ring, pump, pulser, buffers and divider carry the same loads as in the loop, the pump is parked
   with its bias generator running, and the divider is held in reset. The first probe is at the table's estimate, the
   second is moved from it along the table's gain, and then the secant through the two probes nearest the target is
   taken until a probe is within 100 ppm of N·f_ref, a third of the early side's smallest hold range. Each probe runs
   16 ns and reads the frequency over its last 4 ns, because the bias lines take about 10 ns to settle from the start
   state with the ring running (loop notes, "The probes read the ring before its bias lines settled"). The table sits about 1% off the ring-and-pump deck, by nearly
   the same ratio in each channel of a corner (the model comparison's table offsets were -15976 and -15696 ppm at N =
   18 and 16 in a loop bench run by hand at tt, `python3 benches/loop.py --corner tt`, whose probes all started from
   the table), so the channel of the larger N probes first and hands the ratio of its first probe to the other, whose
   first probe then aims at N·f_ref over that ratio in the table and lands within a few hundred ppm.
4. Each channel gets one trial of its runs' deck with the logic's writes and an entry into acquisition, up to the
   divider's first edge after the release, whatever the run's mode, because the pump stays parked and the pulser off
   until then, so only the band write acts on the ring. The trial's deck is the same for both modes, so at ss_hot,
   where both runs are at N = 18, the two runs share one trial. The trial gives the divider clock's edges, the ring's
   frequency in the reset band and in the run's band, the divider's clock-to-fb delay and the delay from the entry edge to
   ref_mark. The ring's frequency that the model takes is read over the two reference periods before the entry, after
   the band write's own transient. Moving every reference edge by a time D moves the band write with them, so the ring's later edges move
   by D times one less the two bands' frequency ratio, and the run's first comparison moves by minus the ratio times
   D. The run's reference edges are moved from the trial's by the D that gives the run's start error, taking the
   clock edge that needs the least move (`presets.placed_first`). By hand at tt (N = 16, band 2, vctrl 0.2398 V), the
   fallback run placed this way read 0.43 ps at its first comparison against 0 aimed at.

The alignment must come from the run's own deck because the divider's prescaler is not reset and takes its phase from
the ring's start (loop notes, "Injection run at ff_cold started two ring cycles off").

## Checks and record

The count check passes when every ref_mark edge has exactly one feedback edge within half a reference period of it,
and every feedback period holds exactly N rising edges of clk_out.

The sign check takes every phase error from the rest phase, the mean of the comparisons before the first step except
the first, which still shows where the run was placed. For each step it passes when the step shows with its sign at
its own comparison, the error falls in magnitude within the next two comparisons, and before the next step the error
never crosses to the other sign by more than 11 ps. In fallback the step must also turn vctrl the way that removes
the error, down for a late ring, which speeds it up. vctrl is sampled once a cycle, so its change over the step's
cycle less its change over the cycle before is the charge that the step itself added, and it must have the step's
sign. A plain change of vctrl would not do, because the pump's wake leaves the ring fast and the integral path
raises vctrl by 1 to 3 µV a cycle throughout the run.

Each run writes its per-cycle record to `step.csv` in its folder, and the bench prints it after the figures.

| column | meaning |
|---|---|
| `ref_mark_s` | time of each ref_mark rising edge after the divider's release |
| `phase_error_s` | feedback edge minus ref_mark, positive when the ring is late |
| `fine` | fine code on the ring's pins a quarter reference period before the ref_mark edge |
| `vctrl_v` | vctrl at the same instant, clear of the pump's pulses |

`main()` also returns the records as dicts with the run's name, mode, n, band, trim, fine_start, vctrl_start_v,
power_w and steps (comparison index and step in seconds, positive when the reference moves later), and the presets'
data (trim and its test result, band table, replica law, each channel's probes, each run's settings).

## Spur run

The spur row (`spur_dbc`) is read from a run of its own at the injection channel (N = 18), made after the loop's own
model inputs (`benches/loop_spur.py`). In injection the integral path holds the fine code while the detector reads
inside its window, so a ring detuned slow by the fine code is held by the injection alone and rests where the pull
of one pulse equals its drift over a reference cycle. The window's slow (late) edge is the worst place to rest. The
pull is steepest for a ring late of the null (β_late 0.33 to 0.53 against β_early 0.05 to 0.12), so the largest
correction a cycle that the integral path leaves standing, and so the largest spur, is the pull at that edge. The
fast edge cannot be run at all, because a ring one or two fine steps fast slips (loop notes, "Early injection run
slips half a period at tt").

The run is placed from the model inputs of the same bench run (`loop_params.measure`): the window's half-width δ and
centre t_off in ring phase (from the detector's window through the beta case's marker slope), the pull curve with its
basin pulses, and the fine step of the channel's band, with the ring's own error at mid-scale from the injection
trial. A code k steps slow drifts (k·s − e)·T_ref a cycle, where s is the fine step and e the trial's error (positive
fast). The code is the largest k whose balance point, the first phase late of the null where the pull meets that
drift, lies inside the slow edge t_off + δ, so the ring rests within one fine step's pull of the edge.

The run enters injection as the ten-cycle run does, with the fine code written before the control word. The logic
puts a written code on the pins on the entry edge, so the ring runs at mid-scale until the entry's pulse. Up to the
trial's entry the spur deck is the injection trial's deck, so the trial's divider clock up to its entry is carried on
at its last period, and the reference edges are placed (`presets.placed_first`) so that the first comparison reads
the balance phase. The trial's clock after its own entry is not used, because the divider's release speeds the ring
by 570 ppm (tt) to 1700 ppm (ss_hot) for a few nanoseconds (loop notes, "The spur run was placed from the trial's
release"). The placement works in the trial's free-running terms, in which fb moves one for one with the ring, while
the injected ring moves fb at the marker slope. The aim is therefore the injection run's own aim moved by the phase
wanted less the phase that the injection run's first comparison read, which carries the release and the injected
crossing over from a run of the same channel and trial.

The span is four reference periods (`measure.MIN_REFERENCE_PERIODS`) of clk_out's rising edges, starting 0.5 ns after
the pulse of comparison `SETTLE_COMPARISONS` (1), with the comparisons from its start to its end. Each cycle's edges
clear of the pulse give a line, and each pulse's correction is the line before it less the line after it at its
reference edge. The run rests when, over the span:

- the fine code on the pins is the same at every comparison;
- the detector reads inside at every comparison, with early and late read 0.3 ns after ref_mark, where the detector
  has settled and holds the decision that the logic samples on the next ref_clk edge;
- the ring's phase after each pulse, against its reference edge, moves by less than one fine step's drift a cycle
  over each cycle of the span (4·s·T_ref in all), so the pull and the drift differ on average by less than one step
  of the code that set the rest, which is as close as the code can place it;
- every reference cycle holds N output cycles.

Only a run that rests prints `spur_dbc`, taken with `measure.spur_dbc` over the span's 4N + 2 edges. Otherwise the
bench prints a note with the failed condition and no spur figure, so the row fails. The spur run follows the model
inputs and the injection run, and at tt it runs beside the ngspice settling runs. While designing,
`python3 benches/loop.py --corner C --spur-only` makes the injection channel's presets, its ten-cycle run, its model
inputs (without the noise run) and the spur run alone.

## Figures

| figure | definition |
|---|---|
| `locked` | 1 when both transistor runs pass and the ngspice settling runs pass (`settle_locked`) |
| `transistor_runs_ok` | both transistor runs pass their count and sign checks |
| `RUN_ok`, `RUN_count_ok`, `RUN_sign_ok` | the run's checks |
| `RUN_rest_ps`, `RUN_phase_error_start_ps` | the rest phase and the first comparison |
| `RUN_stepK_ps` | the step applied, with the record's sign |
| `RUN_stepK_first_ps`, `RUN_stepK_after2_ps` | error from the rest at the step's comparison and two comparisons later |
| `RUN_stepK_crossed_ps` | largest excursion to the other sign before the next step (negative when none) |
| `fallback_stepK_vctrl_uv` | change of vctrl over the step's cycle less its change over the cycle before |
| `RUN_fine_min`, `RUN_fine_max` | fine code over the run |
| `injection_power_mw`, `power_mw` | supply power over the injection run's held cycles |
| `RUN_channel_n`, `RUN_band`, `RUN_vctrl_preset_v` | the run's channel and presets |
| `RUN_probe_error_ppm`, `RUN_trial_error_ppm` | the ring's frequency against N·f_ref in the last probe and in the trial |
| `settle_made` | 1 where the bench made the ngspice settling runs and they gave figures |
| `settle_*` | the ngspice settling runs' figures, defined in doc/notes/settle.md; `settle_locked` is 1 when the fit holds, every run started outside the window on its side and passed with the logic's own lock flag reading 1 |
| `model_settle_RUN_locked`, `model_settle_RUN_lock_cycle` | settling run on the model: 32 cycles inside the window by cycle 80, and the first of them; a figure of its own |
| `model_settle_RUN_phase_error_start_ps`, `_end_ps`, `model_settle_RUN_fine_min`, `_max`, `model_settle_locked` | the model's phase error against the null, its fine code, and every model run holding lock |
| `step_error_injection_pct`, `step_error_fallback_pct` | the model against the transistor records (doc/model_comparison.md) |
| `fom_db` | tt only: the model's random-jitter estimate with injection at N = 18, from the ring noise of the N = 18 channel, and the injection run's power |
| `loop_cpu_min`, `loop_wall_min` | CPU time of every simulation of the bench, and its wall time |
| `loop_ngspice_points`, `loop_ngspice_iterations` | transient time points and Newton iterations of every simulation |
| `loop_whole_iterations` | Newton iterations of the whole-loop decks alone (trials, transistor runs and spur run) |
| `spur_dbc` | spur of the spur run's output over its span, given only when the run rests |
| `spur_predicted_dbc` | 20·log10(N·f_ref·D), the spur of a sawtooth of height D, the mean measured correction |
| `spur_correction_ps`, `spur_correction_spread_ps` | phase the pulse removes each cycle over the span (D), mean and spread |
| `spur_correction_planned_ps` | the drift a cycle at the run's code, which the placement expects D to equal |
| `spur_slow_edge_ps`, `spur_rest_ps`, `spur_rest_planned_ps` | slow edge of the window, the rest from the comparisons through the marker slope, and the planned balance phase, each in ring phase from the null |
| `spur_rest_moved_ps`, `spur_rest_bound_ps` | the ring's phase motion over the span and its bound, 4·s·T_ref |
| `spur_fine`, `spur_fine_steps_slow` | the run's fine code and its steps slow of the on-frequency code (64 plus the trial's error in steps) |
| `spur_early`, `spur_late`, `spur_rested` | comparisons of the span read early and late, and the rest check |

## Results

Each column is the loop bench of one `.ci/run` on a fresh clone of 45cb3e5 (`signoff run signoff/lynlock.toml`, bench
`loop`).
Phase errors are from the run's rest phase.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| injection band, vctrl | 2, 0.2208 | 0, 0.2282 | 6, 0.2311 | V |
| ring's start against N·f_ref in its own deck, injection and fallback | 200, 118 | 191, 191 | 85, -93 | ppm |
| late step: at its comparison, two later | 15.7, 3.2 | 11.4, 2.3 | 20.1, 6.1 | ps |
| early step: at its comparison, two later | -5.6, -5.5 | -6.9, -5.4 | -5.1, -5.4 | ps |
| injection count, sign | 1, 1 | 1, 1 | 1, 0 | |
| power_mw (held cycles) | 0.660 | 0.413 | 1.087 | mW |
| fallback step: at its comparison, two later | 30.7, 15.7 | 26.5, 14.7 | 35.5, 16.7 | ps |
| fallback count, sign | 1, 1 | 1, 1 | 1, 1 | |
| ngspice settling runs: made, passed | 1, 1 | 0, 0 | 0, 0 | |
| settling runs, lock cycles (injection late, early, fallback late, early) | 3, 5, 5, 6 | | | |
| settling runs, the logic's lock at its first judgement | 1, 1, 1, 1 | | | |
| settling runs on the model (`model_settle_locked`, no row) | 1 | 1 | 1 | |
| step_error_injection_pct, step_error_fallback_pct | 48.3, 11.4 | 21.0, 4.4 | 26.5, 15.2 | % |
| `locked` | 1 | 0 | 0 | |

At tt the four settling runs passed on their first try and cost 594 thousand Newton iterations with their
calibration and start states (doc/notes/settle.md). At ss_hot and ff_cold the settling runs are not made in CI, so
`locked` is 0 there.

At ff_cold the injection run fails its sign check at the early step. The integral path stepped the fine code from 64
to 63 at the early step's own comparison, and the ring, left 5 ps early of its rest, was not brought back within two
cycles, because the early side of the pull is weak there (β_early 0.046, design review finding 16). At ss_hot the
same run failed in the CI run of af78c2a, whose ring started 1238 ppm fast (loop notes, "The probes read the ring
before its bias lines settled"), and it passes now.

### Spur run

Each column is the whole bench by hand (`python3 benches/loop.py --corner C`, with one to three simulations at a
time). At ss_hot and ff_cold, `python3 benches/loop.py --corner C --spur-only`, whose spur run was repeated on the same
presets and inputs after the placement was mended (loop notes, "The spur run was placed from the trial's release"),
gave the same figures. Phases are
in ring phase from the null, positive late.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| band, fine code | 2, 75 | 0, 73 | 6, 70 | |
| steps slow of the on-frequency code | 10.06 | 8.45 | 5.23 | |
| marker slope, δ, t_off | 0.482, 11.9, 7.3 | 0.525, 14.8, 19.0 | 0.650, 6.5, 0.6 | , ps, ps |
| slow edge (`spur_slow_edge_ps`) | 19.2 | 33.7 | 7.0 | ps |
| rest planned, measured | 19.1, 17.9 | 30.7, 27.3 | 6.3, 5.3 | ps |
| correction a cycle planned, measured (spread) | 8.55, 8.70 (0.03) | 11.8, 12.19 (0.38) | 2.30, 2.52 (0.14) | ps |
| phase motion over the span, bound | 0.14, 3.40 | 1.61, 5.59 | 0.21, 1.76 | ps |
| detector early, late over the span | 0, 0 | 0, 0 | 0, 0 | |
| `spur_predicted_dbc` | -28.1 | -25.2 | -38.9 | dBc |
| `spur_dbc` | -28.2 | -25.2 | -39.2 | dBc |
| spur run, Newton iterations | 50.5k | 46.2k | 98.6k | |

The spur meets the specification's -30 dBc at ff_cold only (loop notes, "The spur misses -30 dBc at tt and
ss_hot"). The review of the ring, bias and injection (finding 29) estimated -26 dBc at tt, -24 dBc at ss_hot and
about -45 dBc at ff_cold from windows of -11.3 to +26.0, +3.3 to +37.0 and -13.1 to +2.6 ps. Those windows take δ from
the beta bench's case with the least marker slope (0.31 at tt, N = 18, band 1 at 0.258 V), while this bench's own
case at its N = 18 channel measures 0.482, 0.525 and 0.650, so its window is narrower and, at ff_cold, sits later
of the null (edge at +7.0 ps against +2.6 ps). The spur follows the pull at the rest: 20·log10(N·f_ref·D) of the
measured correction agrees with `spur_dbc` within 0.3 dB at every corner. The runs rest 1.3, 6.4 and 1.7 ps early
of the slow edge and 1.1, 3.4 and 1.0 ps early of the planned balance, because the loop deck pulls harder at a
given phase than the beta case's curve, which at ss_hot has no pulse between 14.8 and 36.4 ps of the null and is
taken as a line there. At ss_hot and ff_cold that gap is more than the pull of one fine step, so those runs rest
short of the edge and their spur is below the edge's own. A run one step slower was not made.

## Cost

| corner | Newton iterations, all | whole-loop decks | CPU (min) | wall (min) |
|---|---|---|---|---|
| tt | 1023k | 168k | 47.7 | 23.8 |
| ss_hot | 371k | 157k | 19.2 | 15.6 |
| ff_cold | 617k | 296k | 36.3 | 24.9 |

The runs are those of the results table, with the other benches of the CI run sharing the eight cores. At ff_cold the
tighter options of the N = 18 decks and the 2.5 ps step of the N = 14 decks double the cost of every whole-loop deck;
looser options and larger steps there stall ngspice or move the run's phase by several ps (loop notes). The loop's own
model inputs (pump, PFD over the window's phases, the divider's delay, one beta case, the fine range in each channel's band) take
about 110k Newton iterations a corner, the beta case's basin pulses 12k to 15k more, and at tt the noise run for fom_db, at the injection channel's N
with its band from the presets' table, about 30k more. A Newton iteration costs 1 to 9 ms of CPU by the deck's
device count (the whole loop about 8 ms), so the iterations rank runs of one deck, not of different decks.

The spur run is a whole-loop deck of about 50 ns, of which the logic's six writes and entry take 29 ns. It costs 50.5k
Newton iterations at tt, 46.2k at ss_hot and 98.6k at ff_cold (the runs of the spur table). At ss_hot the two
ten-cycle runs now share one trial, which saves 22.3k (the trial of the ss_hot spur table's run). The bench therefore
grows by 50.5k at tt, 23.9k at ss_hot and 98.6k at ff_cold, 173k in all, which takes CI's 4.47 million of the CI run
of 45cb3e5 above its budget of 4.5 million. At tt the whole bench took 1073k Newton iterations with the spur run, of
which 218k in whole-loop decks, against 1023k and 168k in the CI run of 45cb3e5. The figures of the ten-cycle runs,
the settling runs and the model comparison came out as there (`locked` 1, step_error_injection_pct 48.3,
step_error_fallback_pct 11.4). At ss_hot the whole bench took 395k against 371k, of which 181k in whole-loop decks
against 157k, with the same step errors as there (9.8, 21.0 and 4.4%). At ff_cold it took 715k against 617k, of
which 395k in whole-loop decks against 296k, with the same step errors (5.6, 26.5 and 15.2%) and the same failed
early step of the injection run.

Two savings were tried and dropped. A probe started from the settled state of the channel's first probe (vbn against
the replica's law, vbp, and the charge of every coupling capacitor on the ring's nodes) and read after 2 ns came out
340 ppm fast of a 16 ns probe at the same vctrl at ss_hot, 0.1 mV from the first probe's vctrl, because the pump's
internal nodes start from zero under `uic` and lift vbn by 0.2 mV within the first 0.5 ns (by hand, ring-and-pump
deck at ss_hot, band 0, vctrl 0.2280 V). Reading the probes earlier than 12 ns was not taken either: over 4 ns
windows the tt probes still move by 10 to 40 ppm between 2 and 8 ns and the ss_hot probes by 40 to 1200 ppm.
