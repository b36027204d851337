# Loop model

The loop model in `lynlock/model.py` is the multirate timestamp model of "Multirate Timestamp Modeling for Ultralow-Jitter Frequency Synthesis: A Tutorial", Sections II and III. Timestamps are deviations in seconds. The ring's rate is carried by z_osc and the reference rate by z_ref, with z_ref = z_osc^N. A phase error is the ring's crossing minus the reference edge or injection null, so a negative error is a ring running ahead. The ring gain Kvco is negative because a higher vctrl slows the ring.

## Corner parameters

`CornerParameters.load(path)` and `CornerParameters.from_dict(data)` read the keys of the corner file that the blocks bench writes as `model_inputs.json`. A missing or garbled key raises `ValueError` with the key's name. The band table is interpolated linearly in vctrl and extended by its end segments, and each fine code step changes the frequency by `fine_step` of the band from code 64. The pull curve is interpolated between its measured points and gives no shift outside them, because no bench has seen the pulse act there. The beta bench measures it across the basin, out to about a quarter period on either side of the null (`beta_bench.BASIN_TARGETS`), where the pulse meets the crossing of the other sense, and the plant reads it at the nearest crossing of either sense, so only the last few hundredths of a period beyond the outermost points give no shift.

| method | returns |
|---|---|
| `frequency(band, vctrl, fine=64)` | ring frequency, Hz |
| `kvco(band, vctrl)` | slope of the band table at vctrl, Hz/V |
| `vctrl_for(band, f_target, fine=64)` | vctrl that gives f_target, or None outside `vctrl_window_v` |
| `channel_band(n)` | band whose needed vctrl is nearest the window's centre, or None |
| `icp(vctrl)` | integral pump current, from `icp_curve_a` when given |
| `pull(phase)` | shift of the crossing from one pulse, s |

The optional `ring_noise` entry must hold the four keys below. The model never supplies a default, so a jitter estimate without them fails.

| key | meaning | unit |
|---|---|---|
| white_coefficient | L(f) = white_coefficient / f^2 of the free-running ring | Hz |
| flicker_coefficient | L(f) = flicker_coefficient / f^3 | Hz^2 |
| vctrl_noise_v2_hz | white noise density on vctrl, one-sided | V^2/Hz |
| vctrl_flicker_v2 | S_v(f) = vctrl_flicker_v2 / f on vctrl | V^2 |

## Fallback PLL

Each channel N is taken at its own band and vctrl, with Kvco and Icp found there. The loop delay is L ring cycles, the first ring edge after `loop_delay_s`. The charge pump follows the reference's form for a type-II loop filter, with

alpha(z_ref) = N Icp / T_ref (R + T_ref / (C (1 - z_ref^-1))) |Kvco| T_osc^2

H_corr = alpha (1/N) (1 - z_ref^-1) / (1 - z_osc^-1) / (1 - z_osc^-1) z_osc^-L

and the jitter transfer from the reference is (H_corr/N) / (1 + H_corr/N). The reference's phase noise also gains N^2. `pll_figures(params, n)` gives the -3 dB bandwidth and peaking of that transfer up to f_ref/2, alpha_p and alpha_i, and the stability limit of alpha_p.

Note that this form holds each correction for a whole reference period, while the real pump kicks the ring during its pulse. The held correction acts about half a reference period later, which raises the closed-loop bandwidth above the pump bench's continuous-time figure. On the hand-made typical case (`python3 -m lynlock.model tests/cases/model_tt.json`) N = 14 gives 18.3 MHz and 0.72 dB, where the pump bench's continuous-time estimate at tt is 13.0 MHz and 0.64 dB. The loop bench's phase-step comparison is the check of which is nearer the transistors.

## Stability boundary

`stability_boundary(N, L, integral_ratio)` finds the largest stable alpha_p by bisection on time-domain runs of `pll_timestamps`. `stability_boundary_closed_form(N, L)` solves the reference-rate recursion of the proportional loop. A correction lands before the next sample for N - L + 1 of its N ring cycles, so with a = (L - 1)/N

e[n+1] = (1 - alpha (1 - a)) e[n] - alpha a e[n-1]

and the Jury test gives alpha < 2/(1 - 2a) for a up to 1/4 and alpha < 1/a above it. `crossover_bandwidth(alpha, f_ref)` expresses either limit as the unity-gain frequency alpha f_ref / 2 pi.

## Injection

The linearised transfer from the reference is (1/N) (1 - z_ref^-1) / (1 - z_osc^-1) beta / (1 - (1 - beta) z_ref^-1), and the ring's own noise passes through one minus that. The smaller of `beta_early` and `beta_late` is used. For steps and for the plant, the nonlinear form runs instead, e[k+1] = e[k] + pull(e[k]) + N/f - T_ref, with the tracking path as built: the window detector (δ around t_off), `sync_cycles` of latency, the dead-zone sum of `rtl/integral_path.sv` (class `IntegralPath`), fine-code saturation and the parked droop.

## Noise and jitter

`phase_noise(params, n, mode, freqs, ring_noise=None)` gives the output phase noise by source: the reference floor (-150 dBc/Hz, raised by N^2 and shaped by the loop), the free-running ring, and vctrl noise through Kvco, L = Kvco^2 S_v / (2 f^2). In fallback the vctrl noise is inside the loop and takes the ring's transfer. With injection the pump is parked and vctrl noise takes the injection's transfer. `random_jitter` integrates each source from 10 kHz to 2 GHz and marks the result as an estimate. Above f_osc/2 (1.75 GHz at N = 14) the model's z-terms repeat and are used as they stand.

`integrate_jitter(freqs, l_dbc_hz, f_carrier, f_low, f_high)` returns sqrt(2 ∫L df) / (2 pi f_carrier), integrating each interval as a power law. `period_jitter` inverts the white-FM form of the reference's oscillator model, and `figure_of_merit(jitter, power)` is 20 log10(jitter / 1 s) + 10 log10(power / 1 mW).

## Plant for the logic testbench

`Plant(params, n, seed=1, divider_drops=True, start=None)` steps once a reference cycle with `step(band, fine, pump_on, preset, inject)` and returns a `CycleResult`. The ring's phase is advanced in time across the cycle. The tri-state PFD sets up on the reference edge and down on the divider's crossing, and while a pulse lasts the pump moves vctrl by Icp/C and shifts the ring's frequency by Kvco Icp R. `fb_edges` are the divider's crossings plus `loop_delay_s`. Parked, vctrl drifts at `droop_v_per_s`, and vctrl is held inside the pump's window.

Above `divider_max_hz` the divider counts each ring cycle with a probability of (divider_max_hz / f)^2, drawn from the seed. This is a chosen behaviour, not a measured one. It makes a too-fast ring read slower than the divider's limit, which is the case that misleads a band search toward faster bands.

The optional start dict holds `vctrl_v` and `phase_error_s`. `step_run(params, n, mode, start, cycles, steps=(), dead_zone=2)` runs the plant from band, fine, vctrl and phase error and returns the phase error, fine code and vctrl at each reference edge. Each entry of `steps` is (cycle, seconds), a reference that moves later by that much just before the edge of that cycle, applied by `Plant.move_reference`. A step at cycle 0 is part of the start's error. `step_response` returns the phase errors alone, and `step_error_pct(model, measured)` is the rms difference of two sequences divided by the measured initial step, in percent. The comparison with the transistor loop and its error metric are described in the Model against transistors page.

## Dead zone

`limit_cycles(params, n, beta, dead_zone)` runs the parked loop at channel N with a linear pull of slope β on both sides of the null and no droop. The ring starts on frequency with the code four steps off, once on each side, and the integral path has the synchronisers' `sync_cycles` plus one cycle for the logic's sum register. The loop limit-cycles when the code still moves in the last 600 of 1500 cycles. `least_stable_dead_zone(params, n, beta)` returns the least value from which no larger value limit-cycles.

## Divider reset and the PFD's zero

`step` takes `divider_reset`. While it is set the PFD sees no feedback edge, so a pump that is on holds up, and on release the divider counts N crossings from the crossing nearest the releasing edge. The PFD's reference mark comes `t_off_s` after the null, because the beta bench measures t_off where fb meets ref_mark and the window is centred there, so a PLL rests at the window's centre.

## Tests

`tests/test_model.py` uses the hand-made corner file `tests/cases/model_tt.json`, whose band table, pump, pull curve and window are typed in from the typical-corner block notes. It is not a bench output and carries no measured noise.

| test | checks |
|---|---|
| known answers | 10 GHz at -140 dBc/Hz at 10 MHz gives 1 fs of period jitter, and a -160 dBc/Hz floor at 200 MHz integrated over both sidebands from 0 to f_ref/2 gives 112.5 fs |
| integrator | flat, 1/f and 1/f^2 spectra against their integrals, on coarse and fine grids |
| textbook loop | bandwidth and peaking of a second-order loop at ζ = 0.5, 0.707 and 1.5 |
| stability | bisection on the time-domain model within 5% of the closed form, six (N, L) pairs on both sides of a = 1/4 |
| noise transfer | time-domain runs driven by seeded white reference and ring jitter, within 1 dB of the closed form in eight bands from 2 MHz to f_ref/2, both modes |
| worst corner | `measure.worst` through `worst_corner`, unequal values in both orders |
| reference steps | a step of either sign moves the error read at its cycle by exactly the step, both modes, and a step outside the run fails |
| plant | β per cycle on each side of the null, the detector window's two edges, dropped divider edges, seed determinism, the first pump cycle, acquisition from the preset, a PLL at rest at the window's centre for both signs of t_off, the divider reset, droop and preset |
| dead zone | a dead zone of 2 hunts at β = 0.2 and 3 rests, β = 0.5 rests with none |
| inputs | every required key missing, and garbled values, raise `ValueError` with the key |
| reference moves | a step that puts a made crossing back after the edge removes about alpha_p of the error next, for both signs of t_off, and a later reference past a crossing ends an up pulse |
| negative t_off | a start at, before or after the mark rests at t_off without a first-cycle excursion |
| fitted gains | a synthetic record with known α_p (0.25 and 0.5), α_i and drift, read back within 0.01%, and short, unequal or garbled records refused |

## Design failures

### The stability search read every large gain as stable
Cause: an unstable run's errors grew past 1e154, and their squares overflowed to infinity in both windows, so the later window never compared larger. Fix: the search compares the largest magnitude in each window and treats a non-finite run as unstable.

### Femtosecond known answers passed at twice their value
Cause: `pytest.approx` adds an absolute tolerance of 1e-12 by default, which is a whole picosecond. Fix: the tests use a relative tolerance with no absolute part.

### The first entry of a step response was not the start
Cause: a start ahead of the reference applied its down pulse before the first phase error was read. Fix: the error is read first and the pulse applied after it.

### A reference step was undone by the divider's count
Cause: a step that carried the ring's phase past the divider's next count left that count pending, so the plant fired it at once and snapped the phase back to the count. An early step of 5 ps read as 0 ps on the next cycle. Fix: `move_reference` advances the divider's count for every crossing the step passes, and in fallback starts the down pulse that such a crossing starts.

### The model started at the record's vctrl ran off frequency
Cause: the blocks bench's band table at tt puts band 2 at 1.27% above N f_ref at the vctrl where the loop's presets found the transistor ring on frequency, so the model walked 40 ps a cycle from the start. Fix: the comparison starts the model on frequency with its own table and prints the table's error at the record's vctrl as a figure of its own. That error was still 15 976 ppm at tt, because the loop's own table came from two ring runs of the presets. The loop bench now puts each channel's band row through the frequency of that run's own trial deck at the run's band, vctrl and code (`loop_params.anchored_table`), prints the correction (`RUN_table_correction_ppm`) and the offset left (`RUN_table_offset_ppm`), and gives no comparison when an offset exceeds 1000 ppm (`loop_model.TABLE_OFFSET_LIMIT`).

### The rms over the cycles after a step missed a loop gain off by two
Cause: a fallback step decays within a few cycles, so the rms over eight cycles after it averaged the difference down to 16.6% for twice the pump current on the hand-made typical corner. Fix: each step is judged by the largest difference after it, which gives 21.8% there, and the rms is printed beside it.

### The fine-range run of the loop's inputs had no segment length
Cause: `ring_bench.hold_time` reads the stage current from the ring bench's replica law, and the presets' law from the beta bench holds only vbp and vbn, so the run failed after every other bench of the inputs had finished. Fix: the segments are sized from the band's frequency in the presets' table, eight periods or more.

### A reference step across the ring's crossing ran a whole period of down pulse
Cause: a step that moved the reference edge ahead of a crossing the ring had already made put the count back but left the PFD's down state on, so the next cycle's mark cleared it and the crossing set it again for a whole reference period. A record that starts early and steps late read 1000 ps after its step. Fix: `move_reference` takes back the down pulse that the crossing started, and with a negative t_off starts the up pulse from the mark, which now lies ahead of the crossing.

### A negative t_off ran a whole period of down pulse in the first cycle
Cause: with t_off below zero the mark of the first edge lies before the null, but the first cycle took a ring crossing at the edge as early and left the down state on until the next mark. Fix: the first cycle's pulses come from the order of the crossing and the mark before the edge (`_first_pulses`), and a later reference that passes a crossing while up is on ends the up pulse instead of starting a down pulse.

## Fallback gain against the transistor loop

The transistor fallback runs appeared to remove 72 to 89% of a phase step in the first cycle, against 17 to 22% in the model. The loop gain is not the cause. Three effects of the runs' start add to the loop's own correction, and all three were found in the runs listed here.

| run | source |
|---|---|
| last CI run, fallback at tt and ss_hot (39 cycles) | waveforms of that run's loop bench |
| ten-cycle fallback at tt, ss_hot and ff_cold | the loop bench's ten-cycle runs, before their merge |
| the ss_hot ten-cycle deck with vbp, vbn, up, dn and the receiver's input saved | rerun as it stands |
| the same decks at every corner with park held high | rerun with vpark at vdd |
| the tt and ss_hot decks with the receiver started settled | rerun with the receiver's input node changed |

### Reference walk

The receiver is AC coupled (500 fF into a 200 kΩ self-bias, τ = 100 ns), and the loop decks start its input node at the trip point while the source starts low. The input node's mean starts 0.31 V above the trip point at ss_hot and decays with τ, so ref_clk and ref_mark walk later against the 4 ns grid of the ideal source.

| run | walk in the first cycle | walk over the run besides the step |
|---|---|---|
| last CI run, tt | 8.2 ps | 44.3 ps in 38 cycles |
| ten-cycle, tt | 7.4 ps | 21.4 ps in 9 cycles |
| ten-cycle, ss_hot | 6.1 ps | 18.3 ps in 9 cycles |
| ten-cycle, ff_cold | 9.8 ps | 27.6 ps in 9 cycles |

The record's fb - ref_mark therefore falls by the walk on top of the loop's correction, and the later overshoot to -6 ps (tt) and -10 ps (ss_hot) is the ring lagging a reference that still walks 1 to 2.5 ps a cycle.

### Release of park

The pump leaves park 0.2 ns before the first reference edge. The replica output r1 jumps to 282 mV through its pass gate, and vbp stays 0.4 to 0.5 mV below the parked run's for about 1.5 ns. At the end of the first cycle the ring's edge is 3.4 ps (tt), 6.2 ps (ss_hot) and 1.7 ps (ff_cold) earlier than in the parked run, although the first errors (-3.5, -1.2 and -2.8 ps) ask for a small correction the other way.

### Start frequency

With park held high the ring runs -39 ppm (tt), +777 ppm (ss_hot) and -163 ppm (ff_cold) from N f_ref at the runs' start vctrl. The loop bench prints a probe error of -0.4, 30 and -9 ppm for the same runs. At ss_hot the offset is 3.1 ps a cycle, which the slow integral path leaves to the proportional path, so the error there settles toward -15 ps.

### Gain

`fit_pll_gains(ring, reference, skip=3)` fits the ring's move over each cycle to -α_p e - α_i Σe plus a constant drift by least squares, from the fourth comparison on, with the fb and ref_mark crossings of each comparison taken against the 4 ns grid by `grid_offsets`. It gives the proportional share below, against the model's alpha_p at the same channel from the blocks inputs.

| corner | record | fitted α_p | model alpha_p |
|---|---|---|---|
| tt, N = 16 | last CI run, 36 cycles | 0.22 | 0.28 |
| ss_hot, N = 18 | last CI run, 36 cycles | 0.25 | 0.19 |
| ff_cold, N = 14 | ten-cycle run, 7 cycles | 0.29 | 0.32 |

The gains agree within 35%, so the pump bench's equivalent resistance and the model's `alpha_p = Icp R |Kvco| T_osc` stand.

### Comparison

The comparison's fallback error is below, with the model driven by each comparison's measured ref_mark walk as a reference move (the step included), then also started at the parked ring's frequency offset, and then also given the release of park as a reference move at the first cycle (4.3, 6.5 and 2.6 ps, the live-minus-parked edge less the loop's own share). The blocks inputs are the last CI run's `model_inputs.json` with the window's centre at 0, and the loop inputs those of the Model against transistors page.

| corner | record | inputs | as compared (%) | with the walk (%) | and the start offset (%) | and the release of park (%) |
|---|---|---|---|---|---|---|
| tt | last CI run | blocks | 53.0 | 21.9 | not run | not run |
| tt | last CI run | loop | 53.8 | 22.4 | not run | not run |
| ss_hot | last CI run | blocks | 84.3 | 53.9 | not run | not run |
| ss_hot | last CI run | loop | 82.1 | 52.0 | not run | not run |
| tt | ten-cycle | blocks | 43.2 | 21.8 | 23.1 | 15.7 |
| tt | ten-cycle | loop | 43.5 | 21.7 | 23.1 | 15.5 |
| ss_hot | ten-cycle | blocks | 98.1 | 68.4 | 33.8 | 20.9 |
| ss_hot | ten-cycle | loop | 96.6 | 68.1 | 34.6 | 22.5 |
| ff_cold | ten-cycle | blocks | 27.0 | 4.6 | 2.9 | 3.5 |
| ff_cold | ten-cycle | loop | 31.1 | 1.0 | 6.4 | 5.6 |

After the step the record and the model fall by the same few picoseconds a cycle. What is left at tt and ss_hot is an offset of 4 to 6 ps that the start leaves before the step. The ff_cold record read 1900% with the blocks inputs, and 5000% with the walk, before the two plant fixes above.

### Receiver started settled

The ten-cycle decks at tt and ss_hot were rerun with only the receiver's input node started at its settled level (the trip point less the input's 0.35 V mean, -0.011 V at tt and -0.022 V at ss_hot). ref_clk then keeps to its grid within 0.2 ps over the run, which confirms the walk's cause. The bench's placement of the ring assumed the walking reference, so these runs start 54 to 56 ps early, and the step lands at +3.0 ps (tt) and -17.0 ps (ss_hot). Their fallback error is below, in the same columns as above.

| corner | inputs | as compared (%) | with the walk (%) | and the start offset (%) | and the release of park (%) |
|---|---|---|---|---|---|
| tt | blocks | 26.7 | 26.0 | 27.4 | 19.9 |
| tt | loop | 25.0 | 24.3 | 25.6 | 18.0 |
| ss_hot | blocks | 55.2 | 55.2 | 21.5 | 6.1 |
| ss_hot | loop | 61.4 | 61.3 | 28.7 | 14.1 |

### Fallback rows

The rows below were printed by `python3 benches/model_bench.py <blocks run>/model_inputs.json` on the last CI run's blocks inputs of each corner. The fixes change the time-domain plant only, so they are the same before and after, and lock_time_us came out at 2.568, 3.084 and 2.492 us, as in that run.

| corner | bw_min_mhz | bw_max_mhz | peaking_db |
|---|---|---|---|
| tt | 14.86 | 16.88 | 0.70 |
| ss_hot | 8.27 | 10.91 | 0.75 |
| ff_cold | 18.62 | 23.45 | 1.10 |

Every row holds (8 to 25 MHz, at most 1.5 dB). The fitted gains put the transistor bandwidth about 20% below the model at tt and up to 35% above it at ss_hot, which keeps both inside the rows.

## Not done

The cold start, the logic's calibration failure and the lock time are run by the logic testbench around `Plant`, not here. The fallback comparison has been run on the last CI run's records at tt and ss_hot and on the ten-cycle records at every corner, with the injection records left out. The cause of the ss_hot ring's start offset of about 780 ppm in the model notes' runs with park held high was not found; the comparison now starts from each run's own trial frequency instead. The comparison does not yet drive the model with the record's ref_mark walk, and the transistor runs still carry the receiver's start walk, the release of park and the start frequency offset, so the fallback error at tt and ss_hot stays above 20%.
