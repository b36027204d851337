# Ring noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the ring's phase noise and period jitter are estimates. They combine the ring's impulse sensitivity function (ISF) from charge kicks in one transient, the stage devices' drain current noise from `.noise` at frozen bias points, and the bias lines' noise from `.noise` of the pump cell, taken through the ring's measured gains. Every figure here is such an estimate for the free-running ring. The bench is `benches/noise_bench.py` and the equations are in `lynlock/noise.py`.

## Channels

The ring runs at fine code 64 with the pulser switch and the buffer inputs on s1 and s3. Two channels are estimated, N = 18 and N = 14, each at the band and vctrl of the channel figures (the band whose needed vctrl is nearest the window's centre) from the ring and pump benches of the same blocks run. Kvco is that band's local slope, and vbn follows the replica law.

The loop bench runs the bench at tt for N = 18 on its presets' band table, which sits about 1.6% off. With `coarse=True` the table gives the band alone, and `measured_setting` puts the channel within 0.2% of N·f_ref with two sized ring runs, which also give Kvco. By hand at tt this gave 4.504 and 3.503 GHz and 27.49 and 22.28 GHz/V, against 4.499 and 3.501 GHz and 27.64 and 22.31 GHz/V from the ring table of the CI run of 4671afc, and the worst channel's period jitter within 1.5%.

## Impulse sensitivity

One transient at 70 steps a cycle carries 50 triangular current kicks, 4 ps wide and 0.25 fC (q_max) each:

| node | kicks |
|---|---|
| s1p | 20 |
| s1n | 12 |
| tail of stage 1 (xring.xstage1.tail) | 10 |
| s1p, pairs two cycles apart, 0.25 fC then 0.5 fC | 4 + 4 |

The kicks start after 5 cycles and come every 1.382 cycles (two minus the golden ratio), which spreads their phases over the cycle. The crossings of the four outputs are fitted as t = a_j + m T + D_s, with an offset for each edge type and a step D for each segment between kicks, leaving out crossings within 0.75 cycle of a kick. A kick's shift gives Gamma(theta) = -2 pi (shift / T) (q_max / dq). The s1n samples join those of s1p half a cycle on, and the tail is folded onto half a cycle. A run fails when its pairs depart from linear by more than 10% of the ISF's peak, or when the fit leaves more than 5% of the largest shift.

## Device noise

At sixteen points of one kick-free cycle, every stage-1 transistor is copied with its terminals held at the transient's voltages, and one `.noise` run gives each drain current noise, fitted as white + flicker / f over 10 kHz to 1 GHz. A device sees the ISF of its source node minus that of its drain node. With the density written as peak times alpha(theta)^2 and Gamma_eff = Gamma alpha, stage 1 gives the coefficients below, and the four stages four times as much.

| part | L(f) | coefficient |
|---|---|---|
| white | W / f^2 | W = Gamma_eff,rms^2 peak / (8 pi^2 q_max^2) |
| flicker | F / f^3 | F = Gamma_eff,dc^2 peak_1Hz / (8 pi^2 q_max^2) |

## Bias lines

The pump cell is held at its preset operating point, loaded by four ring stages. Four `.noise` runs give the densities of v(vbp), v(vbn), v(vbp, vbn) and v(vctrl), and Re S_pn = (S_p + S_n - S_p-n) / 2. Kvbn comes from vbn stepped 5 mV either side in one ring run, and Kvbp = Kvco - Kvbn dvbn/dvbp. Then S_f = Kvbp^2 S_p + Kvbn^2 S_n + 2 Kvbp Kvbn Re S_pn and L(f) = S_f / (2 f^2). The preset network's noise on vctrl reaches the lines as Kvco^2 S_vctrl during band search alone, so it is reported on its own (preset vctrl) and taken out. The rest comes from the replica bias (reference, bias amplifier and vbp buffer) and is reported as the bias lines.

## Bias lines by device

With a summary count on its `.noise` line, ngspice keeps every device's part of the output noise (`onoise_n.xpump.nmpa1`) and, for the kit's BSIM-CMG devices, its flicker part (`_1overf`). A pump run fails when its devices miss `onoise_spectrum` by more than 1%, and the summary count adds no Newton iteration (381, 376 and 372 a pump run at tt, ss_hot and ff_cold). Each device's parts on vbp, vbn and vbp - vbn give its three terms of S_f, and over Kvco^2 its noise at vctrl, read at 1 MHz. The preset network's part is taken off each device in proportion, so the devices add up to the bias lines exactly. The bench prints each channel's total (`noise_bias_vctrl_nv_per_rthz_nN`), its vbp, vbn and correlation shares, its three largest devices with their flicker and white parts, and the noisiest channel against the corner's budget (`noise_bias_vctrl_over_budget_db`). The budgets (`VCTRL_BUDGET`) are those of finding 30 of the Design review of the architecture, and a corner without one gets a note instead of the over-budget figure.

The correlation term is positive and large because a replica error moves vbn, and vbn moves vbp through the buffer's tail in the direction that also speeds the ring. An ideal filter on vbp would therefore remove the vbp and correlation terms together.

## Period jitter and model entry

The stage devices' period jitter is sqrt(W / f0^3) plus the flicker part integrated from 10 kHz. The bias lines' is the integral of S_f sin^2(pi f / f0) / (pi f f0)^2 from 10 kHz to 10 GHz, and the total is the root sum of squares. `measure` prints the noisier channel's entry for the model under the prefix `ring_noise_`, and the model adds S_phi = (kvco_hz_per_v / f)^2 (vctrl_noise_v2_hz + vctrl_flicker_v2 / f) to the ring's own parts.

| key | unit | meaning |
|---|---|---|
| frequency_hz | Hz | ring frequency of the entry's channel (channel_n) |
| kvco_hz_per_v | Hz/V | magnitude of the gain to vctrl (the ring slows as vctrl rises) |
| l1mhz_dbc_hz | dBc/Hz | free-running L at 1 MHz |
| white_coefficient, flicker_coefficient | Hz, Hz^2 | stage devices, L = white / f^2 + flicker / f^3 |
| vctrl_noise_v2_hz, vctrl_flicker_v2 | V^2/Hz, V^2 | bias lines at vctrl, S_v = white + flicker / f |
| preset_noise_v2_hz, preset_flicker_v2 | V^2/Hz, V^2 | vctrl while preset holds it, same form |
| period_jitter_s | s | free-running period jitter |

The estimate leaves out the bank switches and rest resistors, the dummies, the pulser switch and the buffers, gate current noise entering at a gate, bias line noise near the ring's harmonics, the pump's current noise and the parked leakage, supply noise and flicker below 1 kHz.

## Precision of the impulse sensitivity

The kick run was repeated outside the bench at tt for N = 14 (band 3, vctrl 0.2325 V, kicks 1.618 cycles apart). From 200 to 60 steps a cycle Gamma_rms stayed within 1% (0.01607 to 0.01596) while the Newton iterations fell from 55 948 to 23 680, but Gamma_dc, a small difference of large shifts, rose from 0.00052 to 0.00084. The kick phases move Gamma_dc more (0.00054 to 0.00018 for a 0.3% change of frequency) and the tail's Gamma_rms by some 10%. The white coefficient thus carries a scatter of about 10% and the flicker coefficient a factor of two or more, and the model's jitter, which the bias lines set, less than 3%. At the channels of "Bias lines at vctrl", 60 steps saved 10 to 12% of a kick run and moved the stage devices' L(1 MHz) by at most 0.8 dB, and a leaner kick plan saved 25% but moved the tail's Gamma_rms by up to 16%, so the bench keeps 70 steps and the full plan.

## Results

Each column is `python3 benches/blocks.py --corner CORNER --only ring_bench,pump_bench,noise_bench`, run once at each corner, with cells for N = 18 / N = 14 and Gamma normalised to 0.25 fC. The bias lines' row comes from the later runs of "Bias lines at vctrl", which gave the same bands, vctrl, gains and Gamma. Every other row comes from earlier runs, which predate the mid-window preset that moved the pump's operating point, so the rows that contain the pump's noise are marked as earlier.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl (V) | 2, 0.223 / 3, 0.233 | 0, 0.232 / 1, 0.224 | 6, 0.232 / 7, 0.253 |
| Kvco, Kvbn, Kvbp (GHz/V), N = 18 | 27.6, 16.0, -11.7 | 22.4, 15.6, -9.4 | 30.4, 15.3, -12.6 |
| Kvco, Kvbn, Kvbp (GHz/V), N = 14 | 22.3, 14.8, -9.0 | 18.1, 11.8, -7.6 | 25.7, 17.7, -9.8 |
| Gamma_rms of an output | 0.0192 / 0.0160 | 0.0307 / 0.0248 | 0.0112 / 0.0102 |
| stage devices, white, L(1 MHz) (dBc/Hz) | -79.3 / -80.9 | -76.1 / -77.9 | -82.9 / -83.8 |
| stage devices, flicker, L(1 MHz) (dBc/Hz) | -92.5 / -94.5 | -92.0 / -93.9 | -94.4 / -96.0 |
| bias lines, L(1 MHz) (dBc/Hz) | -67.4 / -68.7 | -65.3 / -67.6 | -69.1 / -68.7 |
| preset vctrl, band search only, earlier runs (dBc/Hz) | -66.3 / -68.2 | -67.6 / -69.4 | -67.6 / -69.0 |
| total L(1 MHz), earlier runs (dBc/Hz) | -67.8 / -68.5 | -62.5 / -64.8 | -73.4 / -71.1 |
| bias lines' share of L(1 MHz), earlier runs (%) | 93 / 94 | 96 / 95 | 88 / 94 |
| period jitter, total, stage, bias, N = 18, earlier runs (fs) | 665, 361, 559 | 673, 519, 428 | 620, 237, 573 |
| period jitter, total, stage, bias, N = 14, earlier runs (fs) | 859, 434, 741 | 811, 613, 532 | 904, 311, 849 |

The earlier runs took 53416, 52711 and 54012 Newton iterations. In them the bias lines were 8 to 14 dB above the stage devices at 1 MHz. About 40 nV/sqrt(Hz) on vbp at tt is enough, because the ring's gain to vbp and vbn is 8 to 18 GHz/V, and the replica bias devices of one to four fins still have rising flicker at 1 MHz. The preset network adds about as much again, during band search alone. In the locked modes the loop and injection suppress all of this within their bandwidths, so the specification's rows are set by the model's integrated jitter.

### Bias lines at vctrl

Each column is `python3 benches/blocks.py --corner CORNER --only ring_bench,pump_bench,noise_bench --dir DIR` on commit d887326, run once at each corner. Against the earlier runs the bias lines' L(1 MHz) moved by +0.7, -2.6 and +4.8 dB at N = 18 and by +0.1, -2.5 and +2.7 dB at N = 14. The likely cause is the pump's operating point, which the mid-window preset moved by up to 33 mV, but these runs did not isolate it.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| bias lines at vctrl, N = 18 (nV/sqrt(Hz)) | 21.8 | 34.2 | 16.3 |
| bias lines at vctrl, N = 14 (nV/sqrt(Hz)) | 23.3 | 32.7 | 20.2 |
| budget (nV/sqrt(Hz)) | 8.4 | 6.3 | 8.7 |
| noisiest channel over the budget (dB) | 8.9, N = 14 | 14.7, N = 18 | 7.3, N = 14 |
| vbp, vbn, correlation shares, N = 18 (%) | 29, 27, 43 | 25, 31, 44 | 26, 31, 43 |
| vbp, vbn, correlation shares, N = 14 (%) | 24, 33, 43 | 27, 29, 44 | 15, 43, 41 |

The three largest devices are the same at every corner and channel. On the noisiest channel, in nV/sqrt(Hz) at vctrl, total (flicker, white):

| device | tt, N = 14 | ss_hot, N = 18 | ff_cold, N = 14 |
|---|---|---|---|
| xpump.nmnrt, replica tail | 13.0 (7.9, 10.4) | 18.7 (9.7, 15.9) | 10.2 (7.0, 7.5) |
| xpump.nmprd, replica diode load | 8.9 (6.7, 5.8) | 12.0 (8.3, 8.7) | 7.7 (6.3, 4.4) |
| xpump.nmprb, replica bias load | 8.9 (6.7, 5.8) | 11.9 (8.2, 8.7) | 7.7 (6.3, 4.4) |

The N = 14 figures are the 23, 33 and 20 nV/sqrt(Hz) of the design review, although at ss_hot N = 18 is the noisier channel. By group the replica half-stage gives 55 to 62% of the power, the amplifier's pair and tail 14 to 18%, its mirror and output stage 12 to 17% and the vbp buffer 6 to 12%, and only nmprb and the pair's nmpa1 have their gate on vctrl. Flicker is 40, 31 and 49% of the power on the noisiest channel, so the white part alone (18.0, 28.4 and 14.4 nV/sqrt(Hz)) is over every budget, and gate area, which acts on flicker alone, cannot meet any of them. The preset network's remainder is -3 to +13% of the total and puts the preset diode (nmnmx) fourth at ff_cold for N = 14.

## Design failures

### Kicks of 1 and 2 fC were not linear
Cause: near the crossings of the kicked node, 2 fC kicks moved the ring 14 to 18% of the ISF's peak away from twice the 1 fC shift. Fix: the kick is 0.25 fC, checked against 0.5 fC in every run, and the pairs stay within 5% of linear.

### A kick re-crossed its own node
Cause: a kick just after a crossing of its node pulled the output back across zero before the kick's centre, so the crossing list held two extra edges and the grid count failed. Fix: crossings from the start of each kick to 0.75 cycle after it are left out, and the rest are counted in cycles of the expected period.

### Merged breakpoints broke the kick pairs
Cause: the kick run inherited `.options minbreak=1e-13` from the ring bench's deck, and at ss_hot the pairs then moved the ring 27% of the peak away from linear (`python3 benches/noise_bench.py --corner ss_hot`), which stopped the blocks bench in a CI run. Fix: the kick run drops the option, and the same command gave 4.6 and 4.8% at N = 18 and 14. A failed noise bench now leaves the block figures standing and only the jitter rows without a figure.

### The noise bench chose its own channels
Cause: the bench probed bands 0 and 7 at 0.23 V, took 1/f as linear in the code and fitted vctrl and Kvco at 0.21 and 0.25 V, so its vctrl was up to 0.6 mV off the channel figures' and at ff_cold for N = 14 its Kvco was a chord ending short of 0.253 V that read 8.9% low (23.6 against 25.7 GHz/V). It also repeated the replica sweep. Fix: the bench takes the ring bench's table and law and the pump's window, and each channel's band, vctrl and Kvco as the channel figures do.

### The loop's noise channels sat off frequency on the presets' table
Cause: the loop's first noise run handed the presets' band table over as the ring bench's, and at 1.6% off it the N = 14 channel ran at 3.59 GHz instead of 3.50 GHz (`python3 benches/loop.py --corner tt`, ring_noise frequency_hz of the model inputs). Fix: with `coarse=True` the table gives the band alone, and `measured_setting` puts each channel within 0.2% of N·f_ref with two sized ring runs and takes Kvco from them.
