# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/lynlock.toml`) closes the whole clock multiplier on
transistors at one corner. Its deck (`benches/loop_deck.py`) holds the seven block subcircuits, the top level
`spice/lynlock.sp` and the whole logic of `rtl/lynlock_logic.sv` in d_cosim under Icarus (`lynlock_logic_cosim`). The
reference is a full-swing PWL source with 100 ps edges behind 50 Ω, and the output drives 10 fF. Every code and mode
line comes from the logic, which enters each run's mode as a warm entry does. After its reset it takes writes of band,
divide, trim and the dead zone (3) on five reference edges, then the control word (0x19 for injection, 0x1b for
acquisition), and the mode starts on the next edge, which also releases the divider.

A settling run of the whole loop on transistors would take well over 30 minutes a corner, so the specification's
two-run rule applies. The transistor runs last ten reference cycles, start in lock, and show the right count and a
correction of the right sign. The four settling runs (doc/notes/settle.md) are ngspice with a phase-domain ring and
divider fitted to the bench's own model inputs (`loop_params.measure`) and every other block on transistors, and carry
the whole logic. `locked` is 1 when every transistor run passes and `settle_locked` is 1. The settling runs cost about
0.6 million Newton iterations a corner, so the bench makes them at tt alone (`SETTLE_CORNERS`) and `make settle
CORNER=C` makes them by hand elsewhere. The model takes the loop's beta case over the whole basin
(`beta_bench.BASIN_TARGETS`) and is compared with the transistor records (doc/model_comparison.md).

## Transistor runs

| run | channel | injection | pump | held cycles | steps (share of the ring period, on the ring's side) |
|---|---|---|---|---|---|
| injection | N = 18 | on | parked | 3 | late 1/8 at comparison 3, early 1/24 at comparison 7 |
| fallback | N = 16 at tt, 18 at ss_hot, 14 at ff_cold | off | on from the entry edge, a reference period before the first comparison | 3 | late 1/8 at comparison 3 |

Both runs start together with the fine code at 64 and vctrl at the value that puts the ring at N·f_ref. A late step
moves the reference edge earlier. The early step comes while the ring is still 4 to 5 ps late of its null, so it
leaves the ring about 5 ps early. Each run lasts ten comparisons after the divider's release.

The runs start from rest (`uic`) with the ring in motion and the slow nodes set (loop notes, "The whole loop has no
operating point"). The logic leaves reset at 0.2 ns and takes its first write 1.2 ns in, so the ring runs in the reset
band (7) until the band write and then in the run's band for four cycles before the entry, with vctrl held on the
parked loop capacitor. The first feedback edge pairs with the reference edge a period after the entry. The injection
run's first feedback edge is placed at the null that the trim's test run found (`window_offset`), the fallback run's
on its first ref_mark edge.

Each run also prints the logic's flags (`RUN_logic_lock`, `RUN_logic_fallback`), whether it entered the mode
(`RUN_logic_mode_entered`, part of `RUN_ok`), and how many comparisons short of its first judgement the run ends
(`RUN_logic_cycles_to_judgement`). The logic judges lock after each run of 64 decisions, so its lock flag reads 0.

The time step is a fiftieth of the output period except on the ff process (loop notes, "Trap stalled on the ff
process").

## Presets

1. The pulse-width trim is chosen as at test by the beta bench (`beta_bench.test_result`), which also gives the null's
   position against ref_mark.
2. Each channel takes the band whose needed vctrl in the band table lies nearest the window's centre, as the logic
   does. The ring is then probed in the ring-and-pump deck (`loop_deck.ring_pump_deck`) by secant until a probe is
   within 100 ppm of N·f_ref, a third of the early side's least hold range. Each probe runs 16 ns and reads its last 4
   ns (loop notes, "The probes read the ring before its bias lines settled").
3. Each channel gets one trial of its runs' own deck up to the divider's first edge after the release (loop notes,
   "Injection run at ff_cold started two ring cycles off"), which gives the divider clock's edges, the ring's
   frequency over the two reference periods before the entry, and the delays to fb and ref_mark. The run's reference
   edges are moved from the trial's by the time that gives its start error (`presets.placed_first`), allowing for the
   band write moving with them.

## Checks and record

The count check passes when every ref_mark edge has exactly one feedback edge within half a reference period of it,
and every feedback period holds exactly N rising edges of clk_out.

The sign check takes every phase error from the rest phase, the mean of the comparisons before the first step but the
first. For each step it passes when the step shows with its sign at its own comparison, the error falls in magnitude
within the next two comparisons, and before the next step the error never crosses to the other sign by more than 11
ps. In fallback the step's own charge on vctrl must also have the step's sign (loop notes, "Fallback run's vctrl check
read the pump's wake").

Each run writes its per-cycle record to `step.csv`, which the bench prints after the figures. `main()` also returns
the records and the presets' data.

| column | meaning |
|---|---|
| `ref_mark_s` | time of each ref_mark rising edge after the divider's release |
| `phase_error_s` | feedback edge minus ref_mark, positive when the ring is late |
| `fine` | fine code on the ring's pins a quarter reference period before the ref_mark edge |
| `vctrl_v` | vctrl at the same instant, clear of the pump's pulses |

## Spur run

The spur row (`spur_dbc`) is read from a run of its own at the injection channel (N = 18), made after the bench's
model inputs (`benches/loop_spur.py`). In injection the integral path holds the fine code while the detector reads
inside its window, so a ring detuned slow by the fine code is held by the injection alone and rests where one pulse's
pull equals its drift over a reference cycle. The run rests at the window's slow edge, the worst place, because the
pull is steepest for a late ring (β_late 0.33 to 0.53 against β_early 0.05 to 0.12). The fast edge cannot be run,
because a ring one or two fine steps fast slips (loop notes, "Early injection run slips half a period at tt").

The run is placed from the same bench run's model inputs: the window's half-width δ and centre t_off in ring phase
(through the beta case's marker slope), the pull curve and the fine step s, with the ring's error e at mid-scale from
the injection trial. A code k steps slow drifts (k·s − e)·T_ref a cycle, and the run takes the largest k whose balance
point lies inside the slow edge t_off + δ. The fine code is written before the control word and reaches the pins on
the entry edge. The reference edges are placed from the trial's divider clock up to its entry, carried on at its last
period, and the aim is the injection run's aim moved by the phase wanted less the phase that run's first comparison
read (loop notes, "The spur run was placed from the trial's release").

The span is four reference periods (`measure.MIN_REFERENCE_PERIODS`) of clk_out's rising edges, from 0.5 ns after the
pulse of comparison `SETTLE_COMPARISONS` (1). Each pulse's correction is the line through the edges before it less the
line after it. The run rests when, over the span:

- the fine code on the pins is the same at every comparison;
- the detector reads inside at every comparison, with early and late read 0.3 ns after ref_mark;
- the ring's phase after each pulse moves by less than one fine step's drift a cycle (4·s·T_ref over the span);
- every reference cycle holds N output cycles.

Only a run that rests prints `spur_dbc` (`measure.spur_dbc` over the span's 4N + 2 edges), and otherwise the failed
condition. At tt the spur run runs beside the settling runs. While designing, `python3 benches/loop.py --corner C
--spur-only` makes the injection channel's presets, its ten-cycle run, its model inputs without the noise run, and the
spur run.

Each column is the loop bench in the fresh-clone `.ci/run` of 4e22f2e, with the PFD bench's 10 ps plan (doc/notes/pfd.md).
Phases are in ring phase from the null, positive late. The window's marker slope, δ and t_off of the by-hand runs
before that plan are in doc/notes/pulser.md.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| band, fine code | 2, 74 | 0, 73 | 6, 69 | |
| steps slow of the on-frequency code | 9.06 | 8.45 | 4.23 | |
| slow edge (`spur_slow_edge_ps`) | 18.2 | 33.8 | 6.3 | ps |
| rest planned, measured | 17.2, 16.4 | 30.7, 27.3 | 5.1, 4.9 | ps |
| correction a cycle planned, measured (spread) | 7.70, 7.94 (0.04) | 11.81, 12.19 (0.38) | 1.86, 2.05 (0.29) | ps |
| phase motion over the span, bound | 0.17, 3.40 | 1.61, 5.59 | 0.38, 1.76 | ps |
| detector early, late over the span | 0, 0 | 0, 0 | 0, 0 | |
| `spur_predicted_dbc` | -28.9 | -25.2 | -40.7 | dBc |
| `spur_dbc` | -29.0 | -25.2 | -41.1 | dBc |
| spur run, Newton iterations | 50.9k | 46.2k | 96.9k | |

The spur meets the specification's -30 dBc at ff_cold only (loop notes, "The spur misses -30 dBc at tt and ss_hot").
The design review's estimates (finding 29, -26, -24 and about -45 dBc) took the beta bench's case with the least
marker slope, 0.31 at tt, so its windows were wider. The predicted spur agrees with `spur_dbc` within 0.5 dB. The runs
rest 1.8, 6.5 and 1.4 ps early of the slow edge, because the loop deck pulls harder than the beta case's curve, which
at ss_hot has no pulse between 14.8 and 36.4 ps of the null. At ss_hot that gap exceeds one fine step's pull, so its
spur lies below the edge's own. A run one step slower was not made. With the PFD's 3 ps plan, whose δ was 0.5 ps wider
at tt and ff_cold, the same runs by hand gave -28.2, -25.2 and -39.2 dBc.

The spur run is a whole-loop deck of about 50 ns, of which the writes and entry take 29 ns. The two ss_hot ten-cycle
runs share one trial, which saves 22.3k Newton iterations. In the CI run of 4e22f2e the whole CI took 4.46 million
Newton iterations, within the budget of 4.5 million, because the pump and PFD benches and the settling runs' stops
were cut by about 0.19 million at the same time (doc/notes/pump.md, doc/notes/pfd.md).

## Figures

| figure | definition |
|---|---|
| `locked` | 1 when both transistor runs pass and `settle_locked` is 1 |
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
| `settle_*` | the settling runs' figures, defined in doc/notes/settle.md |
| `model_settle_RUN_locked`, `model_settle_RUN_lock_cycle` | settling run on the model: 32 cycles inside the window by cycle 80, and the first of them |
| `model_settle_RUN_phase_error_start_ps`, `_end_ps`, `model_settle_RUN_fine_min`, `_max`, `model_settle_locked` | the model's phase error against the null, its fine code, and every model run holding lock; no row |
| `step_error_injection_pct`, `step_error_fallback_pct` | the model against the transistor records (doc/model_comparison.md) |
| `fom_db` | tt only: the model's random-jitter estimate at N = 18, from that channel's ring noise, with the injection run's power |
| `loop_cpu_min`, `loop_wall_min` | CPU time of every simulation of the bench, and its wall time |
| `loop_ngspice_points`, `loop_ngspice_iterations` | transient time points and Newton iterations of every simulation |
| `loop_whole_iterations` | Newton iterations of the whole-loop decks alone (trials, transistor runs and spur run) |
| `spur_dbc` | spur of the spur run's output over its span, given only when the run rests |
| `spur_predicted_dbc` | 20·log10(N·f_ref·D), the spur of a sawtooth of height D, the mean measured correction |
| `spur_correction_ps`, `spur_correction_spread_ps` | phase the pulse removes each cycle over the span (D), mean and spread |
| `spur_correction_planned_ps` | the drift a cycle at the run's code, which the placement expects D to equal |
| `spur_slow_edge_ps`, `spur_rest_ps`, `spur_rest_planned_ps` | slow edge of the window, the rest (from the comparisons through the marker slope) and the planned balance, in ring phase from the null |
| `spur_rest_moved_ps`, `spur_rest_bound_ps` | the ring's phase motion over the span and its bound, 4·s·T_ref |
| `spur_fine`, `spur_fine_steps_slow` | the run's fine code and its steps slow of the on-frequency code |
| `spur_early`, `spur_late`, `spur_rested` | comparisons of the span read early and late, and the rest check |

## Results

Each column is the loop bench of one `.ci/run` on a fresh clone of 4e22f2e (`signoff run signoff/lynlock.toml`, bench
`loop`). Phase errors are from the run's rest phase.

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
| step_error_injection_pct, step_error_fallback_pct | 48.3, 11.4 | 21.0, 4.5 | 26.5, 15.2 | % |
| `locked` | 1 | 0 | 0 | |

At ff_cold the injection run fails its sign check at the early step, where the early side of the pull is weak (β_early
0.046, loop notes, "The ff_cold injection run fails its early step after the probe repair"). The CI run of 45cb3e5,
before the spur run, gave the same figures but 4.4% on the ss_hot fallback step.

## Cost

| corner | Newton iterations, all | whole-loop decks | CPU (min) | wall (min) |
|---|---|---|---|---|
| tt | 1052k | 219k | 57.2 | 29.7 |
| ss_hot | 372k | 181k | 25.3 | 22.0 |
| ff_cold | 694k | 393k | 49.4 | 36.3 |

These are the CI run of the results table, with the other benches sharing the eight cores. At ff_cold the ff settings double the cost of every whole-loop deck.
The model inputs take about 110k Newton iterations a corner, the basin pulses 12k to 15k more, and at tt the noise run
for `fom_db` about 30k more. An iteration costs 1 to 9 ms of CPU by the deck's size (the whole loop about 8 ms).

Shorter probes were tried and dropped. One started from the first probe's settled state and read after 2 ns came out
340 ppm fast at ss_hot (by hand, ring-and-pump deck, band 0, vctrl 0.2280 V), because the pump's internal nodes start
from zero under `uic`, and between 2 and 8 ns the probes still move by 40 to 1200 ppm there.
