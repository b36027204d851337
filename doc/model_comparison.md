# Model against transistors

The loop model is checked against the whole transistor loop on its response to reference phase steps. Each transistor run gives a per-cycle record, the model is run from that record's start state with the steps applied at the same cycles, and the two are compared cycle by cycle. The model's parameters are measured in the loop bench's own folder at the same corner (`benches/loop_params.py`), so the comparison judges the model and its inputs together.

## Inputs of the loop's model

`loop_params.measure(folder, corner, channels, presets_data)` runs the block benches' own functions in `folder` and writes `model_inputs.json` there, in the corner-parameter format of `lynlock/model.py`.

| input | source |
|---|---|
| vctrl points, band table | the presets' ring model (bands 0 and 4, three vctrl points), reused, with each channel's band row put through the frequency of that channel's own trial deck at its vctrl and code before the entry (`anchored_table`), and each channel's vctrl added to the points |
| fine_range, fine_step | codes 0, 64 and 127 in each channel's band at its vctrl (`ring_bench.stepped`), other bands scaled by frequency |
| pump window, preset, icp curve, R, C, droop | `pump_bench.measure` |
| loop delay | `divider_bench.path_delay` (one divider at N = 18 and 4.5 GHz, clocked from the preset vctrl to vdd, which must count 18) and `pfd_bench.measure` over the phases within 20 ps (`WINDOW_PS`, each window edge refined), which give the same window edges and delays as the whole sweep (doc/notes/pfd.md); the loop's model runs no band search, so its inputs carry no divider_max_hz |
| pull curve, β, hold ranges, δ, t_off | `beta_bench.channel_case` at each injection channel's N, band, vctrl and the presets' trim |
| marker_slope, window_centre_s | the same case's marker line, and the centre of the PFD's window |
| ring_noise (tt) | `noise_bench.measure` at the injection channels' N, with the presets' table as a coarse one: it gives each channel's band, and sized ring runs put the channel on N·f_ref and give its gain (doc/notes/noise.md) |

`channels` lists `{n, band, vctrl, trim, mode}` for each transistor run, with `frequency_hz` from its trial, and `presets_data` holds `trim`, `law` and `table` (vctrl points and band frequencies in GHz) from the presets of the same run. The fine bank is the same capacitor array in every band, so its relative span falls in proportion to the band's frequency. In the ring bench's eight bands at tt and ss_hot it holds within 2% between neighbours from band 1 up, 7 to 8% from band 0 to band 1 and 10 to 11% from band 0 to band 2. A band that no channel uses takes its span from the nearest measured band, and `fine_bands_measured` names the bands measured.

The model starts each comparison at the record's own vctrl, so its ring runs at the transistor ring's measured frequency, read over the two reference periods before the run's entry, and a table more than 1000 ppm off N f_ref there gives no comparison. The presets read each probe after the ring's bias lines have settled (loop notes, "The probes read the ring before its bias lines settled"), so every run now starts within a few hundred ppm of N f_ref and no corner is refused.

The inputs were measured by `loop_params.measure` in `/tmp/lynlock-runs/loopmodel/<corner>/params` for the channels of the last CI run's loop bench, with the presets' ring model run in the same folder and trim 7 at every corner.

| corner | injection channel | fallback channel |
|---|---|---|
| tt | N = 18, band 2, 0.2208 V | N = 16, band 2, 0.2398 V |
| ss_hot | N = 18, band 0, 0.2282 V | N = 18, band 0, 0.2282 V |
| ff_cold | N = 18, band 6, 0.2311 V | N = 14, band 7, 0.2525 V |

The table below is that first measurement. The beta bench's `channel_case` did not exist yet, so a stand-in built from `beta_bench.injection_run`, `pull_figures` and `marker_fit` served for it. The cost of each part is below, in ngspice Newton iterations, with the block benches as they stand before their cost cuts.

| part | tt | ss_hot | ff_cold |
|---|---|---|---|
| pump bench | 120,776 | 118,094 | 122,957 |
| PFD bench | 136,414 | 137,821 | 135,603 |
| divider bench | 81,297 | 84,662 | 77,309 |
| beta case at the injection channel (stand-in) | 72,569 | 69,136 | 82,370 |
| fine range in each channel's band | 14,286 | 13,767 | 37,726 (bands 6 and 7) |
| model inputs without noise | 425,342 | 423,480 | 455,965 |
| noise bench | 117,742 | not run | not run |
| total | 543,084 | 423,480 | 455,965 |

With the pump, PFD, divider and noise benches at their planned 50k, 35k, 35k and 55k, the inputs cost about 207k at tt without the noise, 203k at ss_hot and 240k at ff_cold, and the noise adds 55k at tt. The beta case is the largest part left, and about 17k of it (the replica law and the pulse centre) repeats what the presets and their trim already ran.

## Records

A transistor run is given as a dict.

| key | meaning |
|---|---|
| name, mode | run name, and "injection" or "fallback" |
| n, band, trim, fine_start, vctrl_start_v | the run's codes and start vctrl |
| steps | (comparison index, seconds) of each reference step, positive when the reference moves later |
| ref_mark_s, phase_error_s, fine | ref_mark edge, fb minus ref_mark and fine code at each comparison after the divider's release |
| vctrl_v | vctrl at each comparison (not used by the comparison) |
| power_w | supply power of the injection run in lock before its first step, or None |
| dead_zone | optional, the integral path's dead zone (3 when absent) |

A missing key, a trace of fewer than two values, traces of unequal length, a value that is not finite, falling ref_mark times, a run without a step, a zero step or a step with no comparison after it raises `ValueError`. The loop bench's present output (`step.csv` and the printed band, channel and preset vctrl) is read by `loop_model.step_csv_records`, which takes the first comparison as the step.

## Running the model from a record

The model's phase is the ring's crossing against the injection null, and the record's is fb against ref_mark. With injection the pulse holds the crossing that clocks the divider, so fb follows the ring's phase at the marker's slope s measured by the beta bench, and

fb - ref_mark = window_centre + s (phase - t_off)

with s = 1 in fallback, where no pulse acts. The model starts from the record's first comparison mapped this way, with the record's band and fine code. A transistor run starts in lock, so the model starts on frequency at the vctrl that puts its own band table at N f_ref with that code. The table's error at the record's vctrl is printed as `<run>_table_offset_ppm`, because a table 1% off would otherwise walk the model by 40 ps a cycle.

`model.step_run(params, n, mode, start, cycles, steps, dead_zone)` applies each step just before the reference edge of its cycle, so the error read at that cycle already holds it. A crossing that the step carries past the edge counts as made, and in fallback its down pulse runs from that crossing once the error has been read. Injection runs park the pump and move the fine code by the integral path of the logic, and fallback runs hold the code and run the pump.

## Error metric

For step j at comparison k_j with reference step s_j, the model's and the transistors' fb - ref_mark are compared over the comparisons after it, k_j + 1 up to and including the next step's comparison (or the record's last):

error_j = 100 max over k of |fb_model[k] - fb_transistor[k]| / (slope |s_j|)  (%)

The next step's own comparison belongs to step j because both runs show the same new step there, so their difference is still step j's. The denominator is the step as fb - ref_mark shows it. The rms of the same ratio is printed beside it (`_rms_pct`) but judges nothing.

| figure | value |
|---|---|
| `step_error_injection_pct` | worst error_j over the injection records' steps, which must include a late and an early step |
| `step_error_fallback_pct` | worst error_j over the fallback records' steps |
| `<run>_step<k>_<side>_error_pct`, `_rms_pct`, `_ps` | each step's error, rms and size |
| `<run>_fine_difference_max` | largest difference of the fine code between the model and the record |
| `<run>_table_offset_ppm` | the model's band table at the record's start vctrl and code, against N f_ref |
| `fom_db` (tt only) | 20 log10(jitter) + 10 log10(power / 1 mW), an estimate |

The peak is used because the rms over a few cycles after a step did not catch a factor of 2 in the fallback loop's gain. On the hand-made typical corner with a 20 ps fallback step and eight cycles after it, doubling the pump current gives 21.8% peak and 16.6% rms. The tests hold these cases above the 20% limit:

| case | result |
|---|---|
| a record made by the model itself | 0% for both modes |
| pull curve ×2 or ×0.5 (β off by two) | injection above 20% |
| pump current ×2 or ×0.5 (loop gain off by two) | fallback above 20% |
| a transistor trace mirrored about the window's centre, or a step written with the wrong sign | above 50% |
| a marker slope of 1 where 0.5 is true | injection above 20% |

The figure of merit takes `model.random_jitter` with injection at the injection record's N, from the ring noise measured at tt, and that record's power. It is an estimate and says so (`fom_is_estimate = 1`). Without ring noise or power the figure is not given, and its row then fails.

## Results

The figures below come from the loop bench of one `.ci/run` on a fresh clone of 45cb3e5 (`signoff run
signoff/lynlock.toml`, bench `loop`, at each corner), whose transistor runs last ten comparisons and whose model inputs
were measured in the same bench run.

| corner | injection late step (%) | injection early step (%) | fallback step (%) | start against N·f_ref, injection and fallback (ppm) |
|---|---|---|---|---|
| tt | 10.4 | 48.3 | 11.4 | 200, 118 |
| ss_hot | 9.8 | 21.0 | 4.4 | 191, 191 |
| ff_cold | 5.6 | 26.5 | 15.2 | 85, -93 |

`step_error_fallback_pct` meets the 20% limit at every corner, and ss_hot has a comparison again since its ring
starts 191 ppm fast instead of 1238. The late injection step meets it at every corner and the early one misses at
every corner. At tt and ff_cold the transistors' integral path stepped the fine code from 64 to 63 at comparison 7,
the early step's own, and the model's did not, which leaves about 2 ps between them for the rest of the record; at
ss_hot the model's ring drifts about 0.4 ps a cycle less than the transistors' before the early step. The CI run of
af2f8cb gave 8.0 and 9.8% on the early step at tt and ff_cold, with the presets read before the bias lines settled.
fom_db is -221.75 dB at tt. The step plot `doc/plots/step_tt.png` was made by `python3 benches/step_plot.py <loop
run> tt --out doc/plots/step_tt.png` from the tt loop run of the CI run of 5c72fcb and has not been made again.

## Earlier runs

Before the loop bench measured its own inputs, the records of an earlier CI run (runs started from their step, 39
cycles) were compared with that run's blocks inputs and with inputs measured by `loop_params` by hand. In fallback the
transistors removed 72 to 89% of the error in the first cycle against the model's 17 to 22%. The cause was in the
bench: the receiver's coupling capacitor started at its trip point and walked ref_clk 6 to 10 ps late in the first
cycle and 1 to 2.5 ps a cycle after, and park was released 0.2 ns before the first edge. Gains fitted to the records
agree with the model's within 35% (doc/notes/model.md).

The measured marker slope (0.48 at tt) is close to 1 - β_late, which suggests that fb follows the ring's phase after
the pulse one for one rather than the phase before it at the slope. The two readings differ only outside the pull
curve's linear part.

![transistor steps beside the model at tt](plots/step_tt.png)
