# Loop model

The loop model in `lynlock/model.py` is the multirate timestamp model of "Multirate Timestamp Modeling for Ultralow-Jitter Frequency Synthesis: A Tutorial", Sections II and III. Timestamps are deviations in seconds. The ring's rate is carried by z_osc and the reference rate by z_ref, with z_ref = z_osc^N. A phase error is the ring's crossing minus the reference edge or injection null, so a negative error is a ring running ahead. The ring gain Kvco is negative because a higher vctrl slows the ring.

## Corner parameters

`CornerParameters.load(path)` and `CornerParameters.from_dict(data)` read the corner file that the blocks bench writes as `model_inputs.json`, and a missing or garbled key raises `ValueError` with its name. The band table is interpolated linearly in vctrl and extended by its end segments, and each fine step changes the frequency by `fine_step` of the band from code 64. The pull curve is interpolated between its measured points and gives no shift outside them, because no bench has seen the pulse act there. The beta bench measures it across the basin, to about a quarter period on either side of the null (`beta_bench.BASIN_TARGETS`), and the plant reads it at the nearest crossing of either sense, so only the last few hundredths of a period give no shift.

| method | returns |
|---|---|
| `frequency(band, vctrl, fine=64)` | ring frequency, Hz |
| `kvco(band, vctrl)` | slope of the band table at vctrl, Hz/V |
| `vctrl_for(band, f_target, fine=64)` | vctrl that gives f_target, or None outside `vctrl_window_v` |
| `channel_band(n)` | band whose needed vctrl is nearest the window's centre, or None |
| `icp(vctrl)` | integral pump current, from `icp_curve_a` when given |
| `pull(phase)` | shift of the crossing from one pulse, s |

The optional `ring_noise` entry must hold the four keys below. The model supplies no default, so a jitter estimate without them fails.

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

and the jitter transfer from the reference is (H_corr/N) / (1 + H_corr/N), with the reference's phase noise raised by N^2. `pll_figures(params, n)` gives the -3 dB bandwidth and peaking of that transfer up to f_ref/2, alpha_p, alpha_i and the stability limit of alpha_p.

Note that this form holds each correction for a whole reference period, while the real pump kicks the ring during its pulse. The held correction acts about half a period later, which raises the closed-loop bandwidth above the pump bench's continuous-time figure. On the hand-made typical case (`python3 -m lynlock.model tests/cases/model_tt.json`) N = 14 gives 18.3 MHz and 0.72 dB, where the pump bench's continuous-time estimate at tt is 13.0 MHz and 0.64 dB.

`stability_boundary(N, L, integral_ratio)` finds the largest stable alpha_p by bisection on time-domain runs of `pll_timestamps`. `stability_boundary_closed_form(N, L)` solves the reference-rate recursion of the proportional loop. A correction lands before the next sample for N - L + 1 of its N ring cycles, so with a = (L - 1)/N

e[n+1] = (1 - alpha (1 - a)) e[n] - alpha a e[n-1]

and the Jury test gives alpha < 2/(1 - 2a) for a up to 1/4 and alpha < 1/a above it. `crossover_bandwidth(alpha, f_ref)` gives either limit as the unity-gain frequency alpha f_ref / 2 pi.

## Injection

The linearised transfer from the reference is (1/N) (1 - z_ref^-1) / (1 - z_osc^-1) beta / (1 - (1 - beta) z_ref^-1), and the ring's own noise passes through one minus that. The smaller of `beta_early` and `beta_late` is used. Steps and the plant run the nonlinear form e[k+1] = e[k] + pull(e[k]) + N/f - T_ref instead, with the tracking path as built: the window detector (δ around t_off), `sync_cycles` of latency, the dead-zone sum of `rtl/integral_path.sv` (class `IntegralPath`), fine-code saturation and the parked droop.

## Noise and jitter

`phase_noise(params, n, mode, freqs, ring_noise=None)` gives the output phase noise by source: the reference floor (-150 dBc/Hz, raised by N^2 and shaped by the loop), the free-running ring, and vctrl noise through Kvco, L = Kvco^2 S_v / (2 f^2). In fallback the vctrl noise is inside the loop and takes the ring's transfer, and with injection the pump is parked and it takes the injection's transfer. `random_jitter` integrates each source from 10 kHz to 2 GHz and marks the result as an estimate. Above f_osc/2 (1.75 GHz at N = 14) the z-terms repeat and are used as they stand. `integrate_jitter` returns sqrt(2 ∫L df) / (2 pi f_carrier), integrating each interval as a power law, `period_jitter` inverts the white-FM form of the reference's oscillator model, and `figure_of_merit(jitter, power)` is 20 log10(jitter / 1 s) + 10 log10(power / 1 mW).

## Plant for the logic testbench

`Plant(params, n, seed=1, divider_drops=True, start=None)` steps once a reference cycle with `step(band, fine, pump_on, preset, inject)`. The tri-state PFD sets up on the reference edge and down on the divider's crossing, and while a pulse lasts the pump moves vctrl by Icp/C and shifts the ring by Kvco Icp R. `fb_edges` are the divider's crossings plus `loop_delay_s`. Parked, vctrl drifts at `droop_v_per_s`, and vctrl is held inside the pump's window. Above `divider_max_hz` the divider counts each ring cycle with a probability of (divider_max_hz / f)^2. This is a chosen behaviour, not a measured one, and it makes a too-fast ring read slow, which is the case that misleads a band search.

`step` takes `divider_reset`. While it is set the PFD sees no feedback edge, and on release the divider counts N crossings from the crossing nearest the releasing edge. The PFD's reference mark comes `t_off_s` after the null, because the beta bench measures t_off where fb meets ref_mark and the window is centred there, so a PLL rests at the window's centre.

`step_run(params, n, mode, start, cycles, steps=(), dead_zone=2)` runs the plant from a start of band, fine, vctrl and phase error, and returns the phase error, fine code and vctrl at each reference edge. Each step (cycle, seconds) moves the reference later just before that cycle's edge through `Plant.move_reference`, and a step at cycle 0 is part of the start's error. `step_error_pct(model, measured)` is the rms difference of two sequences over the measured initial step, in percent. The comparison with the transistor loop is described in the Model against transistors page.

`limit_cycles(params, n, beta, dead_zone)` runs the parked loop with a linear pull of slope β and no droop, the code four steps off on each side, and `sync_cycles` plus one cycle of latency for the logic's sum register. The loop limit-cycles when the code still moves in the last 600 of 1500 cycles. `least_stable_dead_zone(params, n, beta)` returns the least value from which no larger value limit-cycles.

## Tests

`tests/test_model.py` uses the hand-made corner file `tests/cases/model_tt.json`, typed in from the typical-corner block notes, which is not a bench output and carries no measured noise.

| test | checks |
|---|---|
| known answers | 10 GHz at -140 dBc/Hz at 10 MHz gives 1 fs of period jitter, a -160 dBc/Hz floor at 200 MHz over both sidebands to f_ref/2 gives 112.5 fs |
| integrator, textbook loop | flat, 1/f and 1/f^2 spectra on two grids, and a second-order loop at ζ = 0.5, 0.707 and 1.5 |
| stability | bisection within 5% of the closed form for six (N, L) pairs on both sides of a = 1/4 |
| noise transfer | seeded time-domain runs within 1 dB of the closed form in eight bands from 2 MHz to f_ref/2, both modes |
| reference steps and moves | a step moves the error at its cycle by exactly the step, a step that puts a crossing back removes about alpha_p next, and a later reference past a crossing ends an up pulse, for both signs of t_off |
| plant | β on each side, the window's edges, dropped edges, seeds, acquisition, rest at the window's centre and without a first-cycle excursion for both signs of t_off, divider reset, droop and preset |
| dead zone | 2 hunts at β = 0.2 and 3 rests, β = 0.5 rests with none |
| inputs and fitted gains | missing and garbled keys raise `ValueError`, and a synthetic record's α_p (0.25 and 0.5), α_i and drift read back within 0.01% |

## Fallback gain against the transistor loop

`fit_pll_gains(ring, reference, skip=3)` fits the ring's move over each cycle to -α_p e - α_i Σe plus a constant drift by least squares, from the fourth comparison on, with fb and ref_mark taken against the 4 ns grid by `grid_offsets`. On the fallback records of the CI run recorded in 85139cb (39 cycles) and of the loop bench's ten-cycle runs it gave the proportional share below, against the model's alpha_p from the blocks inputs. The gains agree within 35%, so the pump bench's equivalent resistance and `alpha_p = Icp R |Kvco| T_osc` stand.

| corner | record | fitted α_p | model alpha_p |
|---|---|---|---|
| tt, N = 16 | CI run, 36 cycles | 0.22 | 0.28 |
| ss_hot, N = 18 | CI run, 36 cycles | 0.25 | 0.19 |
| ff_cold, N = 14 | ten-cycle run, 7 cycles | 0.29 | 0.32 |

The fallback error of the comparison, with the blocks inputs, is below as compared, with the model driven by the record's measured ref_mark walk, then also started at the parked ring's frequency offset, and then also given the release of park as a reference move (4.3, 6.5 and 2.6 ps at tt, ss_hot and ff_cold). The last rows are the tt and ss_hot ten-cycle decks rerun with the receiver's input started at its settled level, where ref_clk keeps to its grid within 0.2 ps, which confirms the walk's cause. These start 54 to 56 ps early because the bench placed the ring for the walking reference. The loop bench's own inputs gave figures within 8 points of these.

| corner | record | as compared (%) | with the walk | and the start offset | and the release of park |
|---|---|---|---|---|---|
| tt | CI run | 53.0 | 21.9 | not run | not run |
| ss_hot | CI run | 84.3 | 53.9 | not run | not run |
| tt | ten-cycle | 43.2 | 21.8 | 23.1 | 15.7 |
| ss_hot | ten-cycle | 98.1 | 68.4 | 33.8 | 20.9 |
| ff_cold | ten-cycle | 27.0 | 4.6 | 2.9 | 3.5 |
| tt | ten-cycle, receiver settled | 26.7 | 26.0 | 27.4 | 19.9 |
| ss_hot | ten-cycle, receiver settled | 55.2 | 55.2 | 21.5 | 6.1 |

After the step the record and the model fall by the same few picoseconds a cycle, and what is left at tt and ss_hot is an offset of 4 to 6 ps that the start leaves before the step. `python3 benches/model_bench.py <blocks run>/model_inputs.json` on the blocks inputs of the same CI run gave the fallback rows below, the same before and after the plant fixes, which change the time-domain plant only. lock_time_us was 2.568, 3.084 and 2.492 us.

| corner | bw_min_mhz | bw_max_mhz | peaking_db |
|---|---|---|---|
| tt | 14.86 | 16.88 | 0.70 |
| ss_hot | 8.27 | 10.91 | 0.75 |
| ff_cold | 18.62 | 23.45 | 1.10 |

Every row holds (8 to 25 MHz, at most 1.5 dB). The fitted gains put the transistor bandwidth about 20% below the model at tt and up to 35% above it at ss_hot, which keeps both inside the rows.

## Design failures

### The stability search read every large gain as stable
Cause: an unstable run's squared errors overflowed to infinity in both windows, so the later window never compared larger. Fix: the search compares the largest magnitude in each window and treats a non-finite run as unstable.

### Femtosecond known answers passed at twice their value
Cause: `pytest.approx` adds an absolute tolerance of 1e-12 by default, a whole picosecond. Fix: the tests use a relative tolerance with no absolute part.

### The first entry of a step response was not the start
Cause: a start ahead of the reference applied its down pulse before the first phase error was read. Fix: the error is read first and the pulse applied after it.

### A reference step was undone by the divider's count
Cause: a step that carried the ring past the divider's next count left that count pending, and the plant fired it at once, so an early step of 5 ps read as 0 ps. Fix: `move_reference` advances the count for every crossing the step passes, and in fallback starts the down pulse that such a crossing starts.

### The model started at the record's vctrl ran off frequency
Cause: the blocks bench's table at tt put band 2 1.27% above N f_ref at the presets' vctrl, so the model walked 40 ps a cycle, and the loop's own table from the presets was still 15 976 ppm off. Fix: the loop bench puts each channel's band row through the frequency of the run's own trial deck (`loop_params.anchored_table`), prints `RUN_table_correction_ppm` and `RUN_table_offset_ppm`, and gives no comparison beyond 1000 ppm (`loop_model.TABLE_OFFSET_LIMIT`).

### The rms over the cycles after a step missed a loop gain off by two
Cause: a fallback step decays within a few cycles, so the rms over eight cycles after it averaged twice the pump current down to 16.6% on the hand-made typical corner. Fix: each step is judged by the largest difference after it, 21.8% there, with the rms printed beside it.

### The fine-range run of the loop's inputs had no segment length
Cause: `ring_bench.hold_time` needs the ring bench's replica law, which the presets' law lacks, so the run failed after every other bench had finished. Fix: the segments are sized from the band's frequency in the presets' table, eight periods or more.

### A reference step across the ring's crossing ran a whole period of down pulse
Cause: a step that moved the reference ahead of a crossing already made put the count back but left the PFD's down state on for a whole period, and a record that starts early and steps late read 1000 ps after its step. Fix: `move_reference` takes back the down pulse that the crossing started, and with a negative t_off starts the up pulse from the mark.

### A negative t_off ran a whole period of down pulse in the first cycle
Cause: with t_off below zero the first cycle took a crossing at the edge as early and left the down state on until the next mark. Fix: the first cycle's pulses come from the order of the crossing and the mark (`_first_pulses`), and a later reference that passes a crossing while up is on ends the up pulse. Before this and the fix above, the ff_cold fallback record read 1900% with the blocks inputs and 5000% with the walk.

### The fallback runs read a proportional gain four times the model's
Cause: the transistor runs removed 72 to 89% of a phase step in the first cycle against the model's 17 to 22%, from three effects of their start, not the loop gain. The receiver's coupling capacitor (500 fF into 200 kΩ, τ = 100 ns) started at the trip point and walked ref_clk 6.1 to 9.8 ps late in the first cycle and 1 to 2.5 ps a cycle after. Park was released 0.2 ns before the first edge, and the replica's step left the ring 3.4, 6.2 and 1.7 ps early at tt, ss_hot and ff_cold. The parked ring ran -39, +777 and -163 ppm from N f_ref at the start vctrl. Fix: the comparison starts the model at each run's own trial frequency, and the loop decks (benches/loop_deck.py) start the coupling capacitor at the reference's mean and release park through the logic on the entry edge, a reference period before the first comparison.

## Not done

The cold start, the logic's calibration failure and the lock time are run by the logic testbench around `Plant`, not here. The fallback comparison above covers the CI run's records at tt and ss_hot and the ten-cycle records at every corner, without the injection records. The cause of the ss_hot ring's start offset of about 780 ppm with park held high was not found. The comparison does not drive the model with a record's ref_mark walk.
