# Ring

The ring has four differential stages in a loop, and the wires cross once where stage 4 feeds stage 1. Each stage has an NMOS pair, an NMOS tail biased by vbn, and a symmetric load on each output made of a diode-connected PMOS in parallel with a PMOS biased by vbp. With vbn set by the replica, each output swings from vdd down to vbp, so vbp (which follows vctrl) sets both the swing and the load conductance. A lower vbp gives a faster ring. Every one of the eight outputs carries the same bank: a fixed capacitor, a 3-bit binary coarse bank and a 7-bit fine bank. A set bit connects its capacitor, so a higher code is slower.

## Ports

| port | direction | level or load |
|---|---|---|
| vbp | input | 0.19 to 0.27 V window, drives 8 PMOS gates of 10 fins each at l = 42 nm |
| vbn | input | replica law below, drives 4 NMOS gates of 30 fins each at l = 42 nm |
| band0..2, fine0..6 | input | CMOS 0 / vdd, each line drives 8 switch gates |
| s1p, s1n | output | stage 1, which takes the pulser's PMOS switch (nfin = 4) and the divider buffer |
| s3p, s3n | output | stage 3, which takes the output buffer |
| vdd, vss | supply | 0.28 to 0.88 mW at mid window, which includes 0.35 uA a set bit on each node through the rest resistors |

Stages 2, 3 and 4 carry a dummy off PMOS switch (nfin = 4, l = 21 nm, gate at vdd) like the pulser's switch on stage 1. Stages 2 and 4 carry a dummy buffer input (one nmos_lvt and one pmos_lvt gate, nfin = 2) on each output. Each buffer may therefore load s1 and s3 with at most that much.

## Sizes

| device | size | reason |
|---|---|---|
| pair | nfin = 20, l = 21 nm | pulls the low side down to vbp at the fast end of the window at ff_cold |
| tail | nfin = 30, l = 42 nm | 80 to 390 uA a stage over the window and corners, long for flicker noise |
| each load device | nfin = 10, l = 42 nm | sets the stage current, long for flicker noise |
| fixed capacitor | 4.75 fF | places band 0 at 5.5 GHz at ss_hot and band 7 at 3.1 GHz at ff_cold |
| coarse bits | 3.14, 6.28, 12.56 fF, switches of 4, 8, 16 fins | binary steps, sized from the corner speed ratio below |
| fine bits | 21.8, 31.9, 47.0, 70.5, 108.0, 171.6, 285.3 aF, one fin each | binary effective steps of about 0.03% in band 0 |
| rest resistors | 2 Mohm from every switch node to vdd | see the design failures below |

Every capacitor and resistor is scaled by cap_scale or res_scale, and every net carries the usual 0.15 fF wire load.

## Bias law

The pump must give vbn so that a replica stage pulls its low output to exactly vbp. The bench's replica is the ring's own stage (ring_stage) with one input at vdd and the other at vss. A replica scaled by one tenth (pair nfin = 2, tail nfin = 3, each load device nfin = 1, same lengths) gives the same vbn at a tenth of the current. The relation the bench used (`bias_law` in benches/ring_bench.py) is tabulated below.

| vbp (V) | vbn tt (V) | vbn ss_hot (V) | vbn ff_cold (V) | stage current tt (uA) |
|---|---|---|---|---|
| 0.19 | 0.441 | 0.407 | 0.517 | 218 |
| 0.21 | 0.410 | 0.381 | 0.451 | 191 |
| 0.23 | 0.389 | 0.362 | 0.421 | 165 |
| 0.25 | 0.372 | 0.346 | 0.400 | 140 |
| 0.27 | 0.357 | 0.332 | 0.383 | 117 |

The replica loses control below vbp = 0.18 V at ff_cold, where vbn rises past 0.6 V, so the window's fast end has about 10 mV of margin there.

## Window and band spans

The vctrl window is 0.19 to 0.27 V, with the preset at 0.23 V. The corner speed ratio R, ff_cold over ss_hot at band 3, fine 64 and vbp = 0.23 V, is 6.98 / 2.17 = 3.21. The review's formula then asks for a span of 28% a band. The bank is binary, so its steps are equal in capacitance and its first step, from band 0 to band 1, is a frequency ratio of about 1.3. That step falls inside the range at ss_hot, where the span is smallest, and it sets the window. At mid window, the gain of the bands that reach 3.5 to 4.5 GHz is 19 to 34 GHz/V at tt, 18 to 23 GHz/V at ss_hot and 28 to 35 GHz/V at ff_cold. The bench prints it for every band as kvco_bandN_ghz_per_v.

## Span and relative gain

A band's span is f(0.19 V)/f(0.27 V) - 1 (`bandN_span_pct`), and its relative gain is the gain at 0.23 V, taken from the points at 0.21 and 0.25 V, over the frequency at 0.23 V (`bandN_relative_gain_per_v`, positive when the ring slows as vctrl rises). The bench also prints the least and greatest of each over the eight bands (`band_span_min_pct`, `band_span_max_pct`, `relative_gain_min_per_v`, `relative_gain_max_per_v`). The window is the band table's, 0.19 to 0.27 V. The pump's own window is wider (0.185 to 0.405 V over the three corners, see Pump), so the window that the channel figures use is the band table's at every corner, and its centre is the preset.

Each column comes from `python3 benches/blocks.py --corner CORNER --only beta_bench,ring_bench --dir RUN`:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| span, band 0 (%) | 60.6 | 49.4 | 62.3 |
| span, band 3 (%) | 67.1 | 54.1 | 71.1 |
| span, band 7 (%) | 67.5 | 54.0 | 72.5 |
| span, least and greatest (%) | 60.6, 67.5 | 49.4, 54.1 | 62.3, 72.5 |
| relative gain, band 0 (1/V) | 5.81 | 4.95 | 5.96 |
| relative gain, band 3 (1/V) | 6.32 | 5.34 | 6.63 |
| relative gain, band 7 (1/V) | 6.35 | 5.33 | 6.73 |
| relative gain, least and greatest (1/V) | 5.81, 6.35 | 4.95, 5.34 | 5.96, 6.73 |

Bands 2 to 7 lie within 3% of band 7 at every corner and band 1 within 6%, so the coarse bank scales a band without changing its shape, and it cannot lower the ring's relative gain. Band 0 is 7 to 12% below band 7. 1/f is close to linear in the band code. Fitted over the eight bands at 0.19 and 0.27 V in the same runs, its slope per code, which the bank's capacitors set, tunes at 6.6, 5.5 and 7.1 per volt at tt, ss_hot and ff_cold, while its part at code 0 (the fixed capacitor, the stage's own capacitance and its intrinsic delay) tunes at 6.1, 5.2 and 6.2 per volt, both over the whole window. That part weighs most in band 0.

The relative gain also rises across the window, from 6.0 per volt over its lower half to 6.8 per volt over its upper half in band 3 at tt (5.2 to 5.6 at ss_hot, 6.3 to 7.2 at ff_cold). A figure taken at another vctrl or over the whole window therefore differs from the centre figure by several percent. Taken as ln(f(0.19 V)/f(0.27 V))/0.08 V, band 3 reads 6.42, 5.41 and 6.71 per volt, 0.07 to 0.09 above the centre figure. Finding 30 of the Design review of the architecture gives about 6.4, 5.0 and 7.0 per volt in every band. The centre figure is 1% below it at tt, 5.0 at ss_hot holds only for band 0 (bands 1 to 7 read 5.24 to 5.34), and at ff_cold 7.0 is reached only over the window's upper half (6.73 at the centre of band 7).

## Results

The tt column comes from `python3 benches/ring_bench.py --corner tt --dir /tmp/lynlock-runs/ringcost/ring_tt`, and the ss_hot and ff_cold columns from `python3 benches/blocks.py --corner CORNER --only ring_bench,pump_bench,noise_bench --dir /tmp/lynlock-runs/ringcost/blocks_CORNER`, all with the run plan described under Bench.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| range_low_ghz | 1.56 | 0.98 | 3.07 |
| range_high_ghz | 9.02 | 5.50 | 16.57 |
| band_overlap_pct | 26.2 | 12.0 | 40.3 |
| fine_step_max_pct | 0.0348 | 0.0350 | 0.0338 |
| fine_step_63_64_pct | 0.0348 | 0.0195 | 0.0338 |
| fine_range_min_pct | 1.32 | 1.37 | 1.26 |
| ring_ref_ghz | 3.555 | 2.162 | 6.947 |
| ring_power_mw | 0.47 | 0.29 | 0.89 |
| vbn_mid_v | 0.3890 | 0.3619 | 0.4210 |
| Newton iterations | 95180 | 90296 | 99266 |

With fixed 2 ps steps and segment lengths the same bench took 281032, 288925 and 318659 Newton iterations in the last CI run.

Band table in GHz, fine code 64, at vbp = 0.19, 0.23 and 0.27 V, from the same runs:

| band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 9.020 7.243 5.618 | 5.502 4.545 3.682 | 16.571 13.247 10.207 |
| 1 | 6.918 5.482 4.194 | 4.154 3.393 2.717 | 13.156 10.359 7.852 |
| 2 | 5.458 4.304 3.280 | 3.238 2.636 2.105 | 10.624 8.303 6.253 |
| 3 | 4.519 3.555 2.704 | 2.659 2.162 1.725 | 8.923 6.947 5.215 |
| 4 | 3.793 2.982 2.268 | 2.218 1.804 1.440 | 7.566 5.880 4.409 |
| 5 | 3.304 2.596 1.974 | 1.923 1.564 1.248 | 6.637 5.151 3.858 |
| 6 | 2.910 2.286 1.738 | 1.688 1.373 1.096 | 5.878 4.558 3.413 |
| 7 | 2.610 2.050 1.558 | 1.510 1.228 0.980 | 5.296 4.103 3.071 |

The fine step is largest in band 0, where the total capacitance is smallest, so the bench measures the step from 63 to 64 there. The fine range is measured in every band, codes 0 and 127 against 64 at vctrl 0.23 V, and shrinks in the slower bands in proportion to their capacitance. Fine range in percent of the code-64 frequency, from the same runs:

| band | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0 | 4.15 | 4.44 | 3.62 |
| 1 | 3.37 | 3.59 | 3.05 |
| 2 | 2.70 | 2.85 | 2.50 |
| 3 | 2.25 | 2.36 | 2.11 |
| 4 | 1.90 | 1.98 | 1.79 |
| 5 | 1.66 | 1.73 | 1.57 |
| 6 | 1.46 | 1.52 | 1.39 |
| 7 | 1.32 | 1.37 | 1.26 |

fine_step_max_pct is the larger of the step from 63 to 64 and band 0's mean step (its fine range over 127).

At 50 steps a cycle trap reads a frequency about 0.2% low. Band 0 at 0.19 V and ff_cold, run for 1 ns outside the bench with the bench's deck, gave 16.510, 16.563, 16.585 and 16.591 GHz at steps of 2, 1.2, 0.6 and 0.3 ps, against 16.571 GHz in the bench (1.21 ps). The step from 63 to 64 at ff_cold, run outside the bench with its `sized` and a fixed time step, gave 0.03245% at 38 steps a cycle (the 2 ps of the earlier plan), 0.03385% at 100 and 0.03394% at 200. At tt it gave 0.03480, 0.03508 and 0.03486% at 100 steps a cycle with the step scaled by 1, 0.99 and 0.98.

The crossings below were run with the earlier plan (fixed 2 ps steps and segment lengths) under a header changed to ss at -40 C and 0.665 V (cap_scale 1.2), and ff at 125 C and 0.665 V (cap_scale 0.8), with `python3 benches/ring_bench.py`. They have not been run with the current plan.

| figure | ss, -40 C | ff, 125 C, 0.665 V |
|---|---|---|
| range_low_ghz | 0.64 | 2.36 |
| range_high_ghz | 5.10 | 11.90 |
| band_overlap_pct | 39.3 | 29.3 |
| fine_step_max_pct | 0.066 | 0.032 |
| fine_range_band0_pct | 4.79 | 3.68 |
| ring_ref_ghz | 1.72 | 5.09 |
| ring_power_mw | 0.25 | 0.48 |

## Bench

`measure(folder, corner, data)` derives vbn from the replica, runs the eight bands one after another, fastest first, and then measures the step from 63 to 64 in band 0. Frequencies come from the zero crossings of s1p - s1n, a period spanning every other crossing. Each segment must show s3 a quarter period behind s1, which is the fundamental (the third harmonic puts it three quarters behind), and a swing above 100 mV. `data` receives the band table, the code 0, 64 and 127 frequencies of every band and the replica law, for the blocks bench, the channel figures and the noise bench.

The replica is swept at vbp = 0.17 to 0.29 V in 10 mV steps, which contains the window's points exactly, and at vbn steps of 4 mV. The crossing is interpolated between steps, and the 2 mV steps used before gave vbn within 0.02 mV of it.

Each band is one run of seven segments, in this order:

| segment | vctrl (V) | fine code |
|---|---|---|
| start-up | 0.23 | 0 |
| sweep | 0.19, 0.21, 0.23, 0.25, 0.27 | 64 |
| last | 0.23 | 127 |

Every change within a run only turns bits on, because a bit turned off leaves its switch node charging through the rest resistor for nanoseconds. The start-up segment needs no such wait, since `ic_lines` places every off switch node at its rest level.

Runs are sized in cycles of the ring. The time step is a fiftieth of the fastest segment's period, and every segment settles for 1.5 cycles and is then measured over 4 periods. The frequencies that size a run are guessed: band 0 from a 0.6 ns run at vctrl 0.19 V with a 2.5 ps step, shaped over the window by the replica's stage current over the swing, band 1 as band 0 divided by 1.3, and every later band with 1/f linear in the band code from the two bands before it. A run whose step, settling or measured part falls below nine tenths of the plan at the frequencies it measured is run once more, sized from those frequencies, and fails if it still falls short. A segment whose frequency moves by more than 0.1% from the first half of its measured part to the second has not settled, and the run fails.

The step from 63 to 64 is measured in band 0 at vctrl 0.23 V, where the bank's largest step meets the smallest capacitance. Each code runs from its own start-up at one shared time step and is measured over 12 periods, because the step is a few hundredths of a percent and a bit turned off in the same run would still be settling.

`band_table(folder, corner)` returns the window points, the frequency table, the power table and the code 0, 64 and 127 frequencies, and `sized(...)` runs any set of segments sized from guessed frequencies, as the noise bench does.

## Design failures

### The replica could not reach a low vbp
Cause: with the first sizes (pair 4 fins, tail 6 fins), the pair and tail could not pull the low output below 0.175 V at tt, so no vbn existed for the fast end of the window. Fix: the pair and tail were enlarged with the loads, and the window starts at 0.19 V.

### A 60 mV window left a gap at ss_hot
Cause: with vbp from 0.20 to 0.26 V the ss_hot span was 35%, and the binary bank's first step (a frequency ratio of 1.34) opened a gap between bands 0 and 1 near 4.35 GHz. Fix: the window was widened to 0.19 to 0.27 V and the fixed and coarse capacitors were chosen from a fit of period against capacitance at each corner.

### Off switch nodes drifted and made the fine code non-monotonic
Cause: the node under an off capacitor floated. It swung below ground, the off switch conducted on those peaks, and the bit's load drifted for tens of nanoseconds. At ss_hot code 63 ran 0.06% slower than code 64. Fix: every switch node rests at vdd through 2 Mohm, and the fine capacitors were refitted in transient.

### The fine step depends on the switch node's parasitics
Cause: a fine capacitor of 20 to 300 aF sits in series with about 0.16 fF of wire and junction at its switch node, so its step is close to C^2/(C + Cp) and the small bits are the most sensitive. The step from 63 to 64 is 0.5 to 1.1 LSB at the three corners, but 1.8 LSB (0.066%) at ss, -40 C. A bank whose switch nodes carry capacitors in proportion to the bit weight keeps the ratios, but it adds about 2.4 fF of fixed load to each ring node. Fix: none yet.

### The slow bands gave too few crossings
Cause: fixed segment lengths left fewer than two periods at 1 GHz and below. Fix: segments grow with the band, and with the replica current at the slow end of the window.

### A fine-code change stopped trap at ss_hot
Cause: not found. With the fine codes added to the band runs, band 4 at ss_hot stopped with "timestep too small" on the fine-6 source at a fine-code change, in either order of codes 0 and 127, and at a vctrl step when the segment lengths were rounded to whole picoseconds. The same deck ran to its end with close breakpoints merged. Fix: the ring deck sets minbreak=1e-13, as the beta bench does.

### Two runs shared a .spiceinit
Cause: two ngspice runs started in one folder, and one read the file while the other was writing it, so the OSDI model was not loaded. Fix: each band runs in its own folder.

### ngspice stopped just short of the stop time
Cause: ngspice aborted with "timestep too small" at the stop time when that time was a whole number of print steps. Fix: each run ends 50.3 ps after the last segment, off the step grid.

### A fixed 2 ps step was coarse at ff_cold and wasted elsewhere
Cause: band 0 at ff_cold runs at 16.6 GHz, where 2 ps gave 30 steps a cycle and read the frequency low, while band 7 at tt got 190 steps a cycle and fixed segment lengths gave the fast corners twice the cycles they needed. The ring bench took 281k Newton iterations at tt and 319k at ff_cold. Fix: every run takes 50 steps to its fastest cycle and is sized in cycles, and the bands run one after another so that each is sized from the ones before.

### A bit turned off in the same run kept the 63 to 64 step moving
Cause: after code 64 went to 63 within one run (24 ns at tt with a 2 ps step, outside the bench), code 63 kept slowing for about 10 ns while the switch node of bit 6 charged through its rest resistor, by a fifth of the step. Fix: each code runs from its own start-up. At tt, in two runs of 12 ns outside the bench at a time step of 2.71 ps, the step read in the bench's window (0.03462%) agrees with the one read 8 to 12 ns later (0.03448%).

### The 63 to 64 step moved with the time step
Cause: at 50 steps a cycle, a 1% change of the time step (2.734 ps in the bench against 2.706 ps in the 12 ns runs above, at tt) moved the step from 0.03396 to 0.03462%. Fix: the two runs of the step take 100 steps a cycle, where the same change moves it by less than 1% (see Results).

## Open items

The fine step at ss, -40 C is 0.066%, above the 0.05% budget. Doubling the wire load on the fine switch nodes raises the step from 63 to 64 far more: it was 0.20% at tt and 0.17% at ff_cold with wire_scale = 2 in the last CI run, and 0.206% at ss_hot in `python3 benches/ring_bench.py --corner ss_hot` under a header with wire_scale=2 (92169 Newton iterations), where a 12 ns hold of each code outside the bench gave 0.204 to 0.205% throughout. The ring's noise and impulse sensitivity are estimated by the noise bench (see Ring noise), and β with the pulser by the beta bench (see Pulser). The divider sees the search's first band at the preset vctrl, which at ff_cold is 7.0 GHz for band 3 and 5.9 GHz for band 4.
