# Ring noise

ngspice has no periodic noise analysis, and its devices are silent in transient. The ring's phase noise and period jitter are therefore estimates, built from three simulated parts: the impulse sensitivity function (ISF) of the ring from charge kicks in one transient, the drain current noise of every stage device from `.noise` at frozen bias points of the cycle, and the noise of the bias lines from `.noise` of the pump cell, taken through the ring's measured gains. Every figure of the bench is such an estimate.

The bench is `benches/noise_bench.py`, with `measure(folder, corner, ring, pump)` for the blocks bench. The equations are in `lynlock/noise.py`.

## Channels

The ring runs as the loop uses it, at fine code 64, with the pulser switch and the buffer inputs on s1 and s3 (the deck of the ring bench). Two channels are estimated, N = 18 (4.5 GHz) and N = 14 (3.5 GHz). The blocks bench hands the noise bench the band table and replica law of its ring bench and the working window of its pump bench, so the noise bench waits for both. Each channel takes the band and vctrl that the channel figures give it (the band whose needed vctrl is nearest the usable window's centre) and the ring gain Kvco from the local slope of that band's curve. vbn follows the replica law. Run on its own, the bench first runs the ring bench in its own folder and takes the whole span of the band table as the window.

The loop bench runs the noise bench at tt for its FoM, at its injection channel's N alone (18), with the band table of its presets, which interpolates bands 0 and 4 at three vctrl points and sits about 1.6% off the loop deck. With that table as a coarse one (`coarse=True`), the table chooses each channel's band alone: a sized ring-bench run at vctrl 5 mV either side of the table's estimate gives the frequency and the local gain, vctrl moves along that gain, and a second run finds the channel within 0.2% of N f_ref (`measured_setting`); Kvco is that measured local gain. This replaces the whole ring bench that the loop ran before (122 s of analysis time in a blocks bench run by hand at tt) with two runs of about 3 s a channel. Run by hand at tt for both channels through a short script (presets' ring model, pump bench, then `noise_bench.measure` with `coarse=True`), it put the channels at 4.504 and 3.503 GHz with Kvco 27.49 and 22.28 GHz/V, against 4.499 and 3.501 GHz and 27.64 and 22.31 GHz/V from the blocks bench's ring table in the CI run of 4671afc, and the worst channel's ring_noise entries came within 1.5% of that run's (period jitter 854.5 against 859.2 fs).

## Impulse sensitivity

One transient at 70 steps a cycle carries 50 triangular current kicks of 4 ps:

| node | kicks | charge |
|---|---|---|
| s1p | 20 | 0.25 fC |
| s1n | 12 | 0.25 fC |
| tail of stage 1 (xring.xstage1.tail) | 10 | 0.25 fC |
| s1p, pairs two cycles apart | 4 + 4 | 0.25 fC, then 0.5 fC |

The first kick comes after 5 cycles and the rest follow every 1.382 cycles (two minus the golden ratio), so their phases spread over the cycle whatever the exact period. The fit starts 2 cycles after the start-up, which `ic_lines` makes settle within a cycle. Every zero crossing of the four differential stage outputs, rising and falling, is fitted as t = a_j + m T + D_s, with one offset a_j for each of the eight edge types, one period T, and one step D_s for each segment between kicks. The segment before the first kick is the kick-free reference (D_0 = 0), and crossings less than 0.75 cycle after a kick starts are left out. The shift of kick k is D_k+1 - D_k, and

Gamma(theta) = -2 pi (shift / T) (q_max / dq),

with theta measured from the rising crossing of s1p - s1n. q_max is taken equal to the kick charge of 0.25 fC, so the printed Gamma values are normalised to that charge. q_max cancels from every phase noise figure.

s1n is s1p half a cycle later, so the s1n samples are moved by half a cycle and merged with the s1p samples into one output ISF. The tail node moves at twice the ring frequency, and its samples are folded onto half a cycle. The bench refuses a run whose pairs differ by more than 10% of the output ISF's peak from linear scaling, after the small phase difference within each pair is taken up along the measured curve, and a run whose grid fit leaves more than 5% of the largest shift.

## Device noise

Sixteen bias points are taken from one kick-free cycle. At each point, every transistor of stage 1 is copied with its drain, gate, source and body held by DC sources at the voltages of the transient. The drain sources are sensed in one chain of current-controlled sources, and a single `.noise` run (sparse solver, 1 kHz to 10 GHz) gives each device's contribution, which is its drain current noise density. Each density is fitted as white + flicker / f over 10 kHz to 1 GHz.

A drain current noise flows through the channel, so it takes charge from the drain node and gives it to the source node. Each device therefore sees the ISF of its source node minus that of its drain node, with zero at the rails and bias lines. The density over the cycle is written as peak times alpha(theta)^2, where alpha is the noise modulating function, and with Gamma_eff = Gamma alpha:

| part | L(f) | coefficient |
|---|---|---|
| white | W / f^2 | W = Gamma_eff,rms^2 peak / (8 pi^2 q_max^2) |
| flicker | F / f^3 | F = Gamma_eff,dc^2 peak_1Hz / (8 pi^2 q_max^2) |

The four stages are alike and their devices are independent, so the stage totals are four times the sum over the devices of stage 1.

## Bias lines

The pump cell is held at its preset operating point (preset high, park, up and dn low), with four ring stages set as its replica loading vbp and vbn. Four `.noise` runs give the densities of v(vbp), v(vbn), v(vbp, vbn) and v(vctrl). The cross density of the two lines is Re S_pn = (S_p + S_n - S_p-n) / 2. The ring gains are Kvco along the replica law, Kvbn from vbn stepped by 5 mV either side at fixed vbp (one run sized by the ring bench's rules, 50 steps a cycle and two segments of 1.5 settling cycles and 4 measured periods), and Kvbp = Kvco - Kvbn dvbn/dvbp. The frequency noise of the lines is

S_f = Kvbp^2 S_p + Kvbn^2 S_n + 2 Kvbp Kvbn Re S_pn,

and L(f) = S_f / (2 f^2), which is S_phi = (Kvco / f)^2 S_v for a single control voltage.

While preset holds vctrl, the preset network's noise on vctrl reaches the lines as Kvco^2 S_vctrl. That part exists only during band search, so it is reported on its own (preset vctrl) and taken out of the lines. What remains is the replica bias (reference, bias amplifier and vbp buffer), which is present in every mode and is reported as the bias lines. Both are fitted as white + flicker / f over 10 kHz to 10 MHz.

## Bias lines by device

With a summary count on its `.noise` line, ngspice keeps every device's part of the output noise in the noise1 plot (`onoise_n.xpump.nmpa1` for nmpa1 in the instance xpump). For the kit's BSIM-CMG devices, which ngspice-45 loads through OSDI, it also keeps one vector for each noise source of the model: `_1overf` (flicker), `_id` (channel thermal, listed twice), `_corl`, `_igs`, `_igd`, `_igb`, `_igbs`, `_igbd` (gate current) and `_rd`, `_rs`, `_rg`. Resistors give `_thermal` and `_1overf`. A device's vector is the root sum of squares of its sources, and the devices add up to `onoise_spectrum`. The four pump runs read every transistor's and resistor's total and its `_1overf` vector, and a run whose devices miss the output noise by more than 1% at any frequency fails. The white part of a device is its total less its flicker. The summary count adds no Newton iteration: a pump run takes 381, 376 and 372 at tt, ss_hot and ff_cold with it and without it.

Every device is a source of its own, so its parts on vbp, vbn and vbp - vbn give its cross density, and its frequency noise is the sum of three terms:

S_f = Kvbp^2 S_p + Kvbn^2 S_n + 2 Kvbp Kvbn Re S_pn.

Divided by Kvco^2 this is the device's noise referred to vctrl. Only the preset network puts noise on vctrl itself, and what the lines carry of it (its S_vctrl) is taken off the device's three terms in their own proportions. The devices then add up to the bias lines' total exactly. All of these figures are read from the spectra at 1 MHz, not from the fitted coefficients.

| figure | meaning |
|---|---|
| noise_bias_vctrl_nv_per_rthz_nN | bias lines referred to vctrl at 1 MHz, nV/sqrt(Hz) |
| noise_bias_vbp_share_pct_nN, noise_bias_vbn_share_pct_nN, noise_bias_correlation_share_pct_nN | the three terms as shares of that power, adding up to 100 |
| noise_bias_deviceK_nv_per_rthz_nN, with _flicker_ and _white_ parts | the K-th largest device (K = 1 to 3), named on a printed line of its own |
| noise_bias_vctrl_worst_nv_per_rthz, noise_bias_vctrl_worst_n | the noisiest channel |
| noise_bias_vctrl_over_budget_db | the noisiest channel against the budget of its corner |

The budgets are the plan's (8.4, 6.3 and 8.7 nV/sqrt(Hz) at tt, ss_hot and ff_cold) and are kept in the bench as `VCTRL_BUDGET`. A corner without one gets a note and no over-budget figure. The correlation term is positive and large because an error of the replica moves vbn, and vbn moves vbp through the buffer's tail in the direction that also speeds the ring. An ideal filter on vbp would therefore remove the vbp and correlation terms together.

## Period jitter

The period jitter of the stage devices is sqrt(W / f0^3) for the white part, plus the flicker part integrated from 10 kHz. The bias lines roll off far below the ring frequency, so their period jitter is integrated from their measured spectrum, sigma^2 = integral of S_f sin^2(pi f / f0) / (pi f f0)^2 df from 10 kHz to 10 GHz. The total is the root sum of squares.

## Model entry

`measure` prints the entry of the channel with the larger period jitter with the prefix `ring_noise_`, and `noise_bench.ring_noise(figures)` returns it as the dict for the model.

| key | unit | meaning |
|---|---|---|
| channel_n | | N of the channel the entry describes |
| frequency_hz | Hz | ring frequency of that channel |
| kvco_hz_per_v | Hz/V | magnitude of the ring gain to vctrl (the frequency falls as vctrl rises) |
| l1mhz_dbc_hz | dBc/Hz | free-running L at 1 MHz, stage devices and bias lines |
| white_coefficient | Hz | stage devices only, L = white_coefficient / f^2 |
| flicker_coefficient | Hz^2 | stage devices only, L = flicker_coefficient / f^3 |
| vctrl_noise_v2_hz | V^2/Hz | bias line noise referred to vctrl, white part |
| vctrl_flicker_v2 | V^2 | bias line noise referred to vctrl, S_v = vctrl_flicker_v2 / f |
| preset_noise_v2_hz | V^2/Hz | vctrl noise while preset holds it, white part |
| preset_flicker_v2 | V^2 | vctrl noise while preset holds it, S_v = preset_flicker_v2 / f |
| period_jitter_s | s | free-running period jitter, stage devices and bias lines |

The model adds the bias lines as S_phi = (kvco_hz_per_v / f)^2 (vctrl_noise_v2_hz + vctrl_flicker_v2 / f) to the ring's own white and flicker parts.

## What the estimate leaves out

- Noise of the capacitor bank switches and rest resistors, the dummy switches and buffer inputs, the pulser switch and the buffers.
- Gate current noise that enters at a gate node. Only the current at each drain terminal is counted.
- Bias line noise near the harmonics of the ring frequency. The lines act as slow frequency modulation only.
- Pump current noise and the loop filter in fallback, and the leakage noise of the parked vctrl. The loop and injection shaping belong to the model.
- Supply noise, and flicker noise below 1 kHz.
- The flicker part assumes that each device's 1/f source is one source whose level the cycle modulates. The ISF is interpolated linearly between 32 output samples and 10 tail samples.

## Precision of the impulse sensitivity

The kick run was repeated outside the bench, with the bench's own `kick_run` and `isf`, at tt for N = 14 (band 3, vctrl 0.2325 V), with the kicks 1.618 cycles apart and the first after 5 cycles, so that only the time step changed:

| steps a cycle | Gamma_rms | Gamma_dc | Gamma_rms of the tail | Newton iterations |
|---|---|---|---|---|
| 200 | 0.01607 | 0.00052 | 0.0102 | 55 948 |
| 100 | 0.01613 | 0.00061 | 0.0094 | 33 086 |
| 70 | 0.01616 | 0.00072 | 0.0085 | 26 756 |
| 60 | 0.01596 | 0.00084 | 0.0093 | 23 680 |

Gamma_rms holds within 1% down to 60 steps a cycle. Gamma_dc is a small difference of large shifts, and it rises roughly with the square of the step, as if every kick added a few femtoseconds of shift, which is the size of the grid residual. The kick phases move it more: the same run at 100 steps with the first kick after 8 cycles gave Gamma_dc = 0.00054 at vctrl 0.2325 V and 0.00018 at 0.2320 V, where the 0.3% lower frequency moves the later kicks by up to a quarter cycle, and Gamma_rms moved from 0.0161 to 0.0149. The tail's Gamma_rms moves by some 10% in the same way. The white coefficient and L(1 MHz) therefore carry a scatter of about 10%, and the flicker coefficient, which goes with Gamma_dc squared, a factor of two or more. The bias lines set L(1 MHz) and the model's jitter, so the model's rj figures move by less than 3% between such runs.

The same kick runs were repeated outside the bench at the channels of the runs in "Bias lines at vctrl", with only the step or the kick plan changed. At 60 steps a cycle every kick run took 2.3k to 2.9k fewer Newton iterations (10 to 12%), Gamma_rms moved by 0.3 to 0.8%, the tail's Gamma_rms by -3.8 to +7.9%, Gamma_dc by -2 to +19%, the stage devices' white L(1 MHz) by 0.14 dB or less and their flicker by up to 0.8 dB (ff_cold), and the pair linearity stayed at 5.2% or less. A leaner plan (14 kicks on s1p, 8 on s1n, 8 on the tail and 3 pairs) took 25% fewer iterations but moved Gamma_rms by 1.3 to 1.9% and the tail's Gamma_rms by up to 16%, beyond the scatter above. The bench still runs 70 steps a cycle and the full plan.

## Results

Each column is `python3 benches/blocks.py --corner CORNER --only ring_bench,pump_bench,noise_bench --dir /tmp/lynlock-runs/ringcost/blocks_CORNER`, run once at each corner. All figures are estimates as described above, for the free-running ring. Gamma is normalised to q_max = 0.25 fC.

| figure, N = 18 | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl (V) | 2, 0.223 | 0, 0.232 | 6, 0.232 |
| ring frequency (GHz) | 4.499 | 4.502 | 4.501 |
| Kvco, Kvbn, Kvbp (GHz/V) | 27.6, 16.0, -11.7 | 22.4, 15.6, -9.4 | 30.4, 15.3, -12.6 |
| Gamma_rms, Gamma_dc of an output | 0.0192, 0.0013 | 0.0307, 0.0008 | 0.0112, 0.0010 |
| Gamma_rms of the tail | 0.0116 | 0.0184 | 0.0062 |
| L(1 MHz), stage and bias lines (dBc/Hz) | -67.8 | -62.5 | -73.4 |
| stage devices, white (dBc/Hz) | -79.3 | -76.1 | -82.9 |
| stage devices, flicker (dBc/Hz) | -92.5 | -92.0 | -94.4 |
| bias lines (dBc/Hz) | -68.1 | -62.7 | -73.9 |
| preset vctrl, band search only (dBc/Hz) | -66.3 | -67.6 | -67.6 |
| bias lines' share of L(1 MHz) (%) | 93 | 96 | 88 |
| 1/f^3 corner (MHz) | 0.69 | 0.43 | 2.07 |
| period jitter, total, stage, bias (fs) | 665, 361, 559 | 673, 519, 428 | 620, 237, 573 |
| pair linearity, s1n symmetry (%) | 4.5, 10.6 | 3.5, 5.6 | 0.6, 14.4 |
| grid fit residual (fs) | 5.7 | 7.5 | 3.8 |

| figure, N = 14 | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, vctrl (V) | 3, 0.233 | 1, 0.224 | 7, 0.253 |
| ring frequency (GHz) | 3.501 | 3.500 | 3.499 |
| Kvco, Kvbn, Kvbp (GHz/V) | 22.3, 14.8, -9.0 | 18.1, 11.8, -7.6 | 25.7, 17.7, -9.8 |
| Gamma_rms, Gamma_dc of an output | 0.0160, 0.0008 | 0.0248, 0.0008 | 0.0102, 0.0006 |
| Gamma_rms of the tail | 0.0104 | 0.0142 | 0.0068 |
| L(1 MHz), stage and bias lines (dBc/Hz) | -68.5 | -64.8 | -71.1 |
| stage devices, white (dBc/Hz) | -80.9 | -77.9 | -83.8 |
| stage devices, flicker (dBc/Hz) | -94.5 | -93.9 | -96.0 |
| bias lines (dBc/Hz) | -68.8 | -65.1 | -71.4 |
| preset vctrl, band search only (dBc/Hz) | -68.2 | -69.4 | -69.0 |
| bias lines' share of L(1 MHz) (%) | 94 | 95 | 94 |
| 1/f^3 corner (MHz) | 0.61 | 0.43 | 0.81 |
| period jitter, total, stage, bias (fs) | 859, 434, 741 | 811, 613, 532 | 904, 311, 849 |
| pair linearity, s1n symmetry (%) | 4.1, 10.5 | 2.7, 5.8 | 1.3, 14.4 |
| grid fit residual (fs) | 6.8 | 9.2 | 5.2 |

| run | tt | ss_hot | ff_cold |
|---|---|---|---|
| ngspice time points | 13421 | 13421 | 13421 |
| Newton iterations | 53416 | 52711 | 54012 |

The kick runs take about 23k Newton iterations each, the vbn runs 2.3k each and the four pump runs 0.5k each. With its own channel search, probe, replica sweep and kick runs at 100 steps a cycle 1.618 cycles apart, the bench took 117742, 110384 and 133565 iterations in the last CI run.

Against that run, the channels now sit at the vctrl of the channel figures, 0.1 to 0.6 mV from the old search, and Kvco is the channel figures' local slope. At ff_cold for N = 14 the old chord over 0.21 to 0.25 V gave 23.6 GHz/V where the channel's vctrl is 0.253 V, against 25.7 GHz/V from the slope there, and the bias part of the period jitter follows it (904 fs against 825). Gamma_rms moved by less than 1% at every corner and channel. Gamma_dc, the tail's Gamma_rms and the s1n symmetry moved by up to 65%, 23% and a factor of four, which is the scatter described in the section above, and the flicker coefficient of the model entry moved by 5 to 29%. The model entry's white coefficient moved by 1.3, 5.5 and 6.6% at ss_hot, tt and ff_cold.

The bias lines set the ring's free-running noise at every corner. At 1 MHz they are 8 to 14 dB above the stage devices, and about 40 nV/sqrt(Hz) on vbp at tt is enough because the ring gain to vbp and vbn is 8 to 18 GHz/V. The replica bias devices are one to four fins, and their flicker noise still rises at 1 MHz. The preset network adds about as much again while preset holds vctrl, which matters only during band search. In the locked modes the model's loop and injection suppress all of this within their bandwidths, so the figure that sets the specification's rows is the model's integrated jitter, not the free-running figures here.

### Bias lines at vctrl

Each column is `python3 benches/blocks.py --corner CORNER --only ring_bench,pump_bench,noise_bench --dir DIR` on commit d887326, run once at each corner. The noise bench needs the ring and pump benches of the same run, so blocks refuses `--only noise_bench` alone. These runs give the same bands, vctrl, gains and Gamma as the tables above, but the bias lines' L(1 MHz) moved by +0.7, -2.6 and +4.8 dB at tt, ss_hot and ff_cold for N = 18 (-67.4, -65.3 and -69.1 dBc/Hz) and by +0.1, -2.5 and +2.7 dB for N = 14 (-68.7, -67.6 and -68.7 dBc/Hz). The tables predate the mid-window bias that puts the preset at the window centre at every corner, and the pump deck is held at the preset, so its operating point moved by up to 33 mV. That is the likely cause, which these runs did not isolate.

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

The design review measured 23, 33 and 20 nV/sqrt(Hz), which are the N = 14 figures here. At ss_hot the N = 18 channel is the noisier one. Summed by device group from the pump data of the same runs, the replica half-stage gives 55 to 62% of the power, the amplifier's pair and tail 14 to 18%, its mirror and output stage 12 to 17%, and the vbp buffer 6 to 12%. Of these only nmprb and the pair's nmpa1 have their gate on vctrl. At 1 MHz flicker is 40, 31 and 49% of the power on the noisiest channel, so the white part alone (18.0, 28.4 and 14.4 nV/sqrt(Hz)) is over every budget, and gate area, which acts on flicker alone, cannot meet any of them. The preset network's remainder, the part of its vctrl noise that the lines do not follow, is -3 to +13% of the total and puts the preset diode (nmnmx) fourth at ff_cold for N = 14.

## Design failures

### Kicks of 1 and 2 fC were not linear
Cause: the first runs kicked with 1 fC and 2 fC. Near the crossings of the kicked node, the 2 fC kicks moved the ring 14 to 18% of the ISF's peak away from twice the 1 fC shift. Fix: the kick is 0.25 fC, checked against 0.5 fC in every run, and the pairs stay within 5% of linear.

### A kick re-crossed its own node
Cause: a kick just after a crossing of its node pulled the differential output back across zero before the kick's centre, so the crossing list held two extra edges and the grid count failed. Fix: crossings from the start of each kick to 0.75 cycle after it are left out, and the rest are counted in cycles of the expected period.

### Merged breakpoints broke the kick pairs
Cause: the ring bench's deck gained `.options minbreak=1e-13` to cure a stall at ss_hot. The kick run is built from that deck, and with the merged breakpoints the pairs at ss_hot moved the ring 27% of the ISF's peak away from linear (`python3 benches/noise_bench.py --corner ss_hot`), so the blocks bench stopped there in a CI run. Fix: the kick run drops that option, and the same command then gave 4.6 and 4.8% at N = 18 and 14. A failed noise bench now leaves the block figures standing and only the jitter rows without a figure.

### The noise bench chose its own channels
Cause: the bench probed bands 0 and 7 at 0.23 V, picked a band with 1/f taken as linear in the code, and fitted vctrl and Kvco from that band at 0.21 and 0.25 V. Its vctrl differed from the channel figures' by up to 0.6 mV, and at ff_cold for N = 14 its Kvco was a chord that ended short of the channel's vctrl of 0.253 V and read 8.9% low. It also repeated the ring bench's replica sweep. Fix: the blocks bench hands it the ring bench's band table and law and the pump's window, and it takes each channel's band, vctrl and Kvco as the channel figures do.

### The loop's noise channels sat off frequency on the presets' table
Cause: the first cut of the loop's noise run handed the noise bench the presets' band table as if it were the ring bench's. That table interpolates bands 0 and 4 at three vctrl points and sits about 1.6% off, so the N = 14 channel ran at 3.59 GHz instead of 3.50 GHz (`python3 benches/loop.py --corner tt`, model inputs' ring_noise frequency_hz). Fix: with `coarse=True` the table gives the band alone, and `measured_setting` puts each channel within 0.2% of N f_ref with two sized ring runs and takes Kvco from them.

