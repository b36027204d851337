# Ring

The ring has four differential stages in a loop, with the wires crossed once where stage 4 feeds stage 1. Each stage has an NMOS pair, an NMOS tail biased by vbn, and a symmetric load on each output made of a diode-connected PMOS in parallel with a PMOS biased by vbp. With vbn set by the replica, each output swings from vdd down to vbp, so vbp (which follows vctrl) sets both the swing and the load conductance, and a lower vbp gives a faster ring. Every one of the eight outputs carries the same bank of a fixed capacitor, a 3-bit binary coarse bank and a 7-bit fine bank. A set bit connects its capacitor, so a higher code is slower.

## Ports

| port | direction | level or load |
|---|---|---|
| vbp | input | 0.19 to 0.27 V window, 8 PMOS gates of 10 fins at l = 42 nm |
| vbn | input | replica law below, 4 NMOS gates of 30 fins at l = 42 nm |
| band0..2, fine0..6 | input | CMOS, each line drives 8 switch gates |
| s1p, s1n | output | stage 1, which takes the pulser's PMOS switch (nfin = 4) and the divider buffer |
| s3p, s3n | output | stage 3, which takes the output buffer |
| vdd, vss | supply | `ring_power_mw` under Results, plus 0.35 uA a set bit on each node through the rest resistors |

Stages 2, 3 and 4 carry a dummy off PMOS switch like the pulser's (nfin = 4, l = 21 nm, gate at vdd). Stages 2 and 4 carry a copy of the buffer's input on each output (coupling capacitor, bias resistor and a self-biased inverter of 2 fins), so each buffer may load s1 and s3 with at most that much.

## Sizes

| device | size | reason |
|---|---|---|
| pair | nfin = 20, l = 21 nm | pulls the low side down to vbp at the fast end of the window at ff_cold |
| tail | nfin = 30, l = 42 nm | 80 to 390 uA a stage over the window and corners, long for flicker noise |
| each load device | nfin = 10, l = 42 nm | sets the stage current, long for flicker noise |
| fixed capacitor | 4.75 fF | places band 0 at 5.5 GHz at ss_hot and band 7 at 3.1 GHz at ff_cold |
| coarse bits | 3.14, 6.28, 12.56 fF, switches of 4, 8, 16 fins | binary steps, sized from the corner speed ratio |
| fine bits | 21.8, 31.9, 47.0, 70.5, 108.0, 171.6, 285.3 aF, one fin each | binary effective steps of about 0.03% in band 0 |
| rest resistors | 2 Mohm from every switch node to vdd | holds off switch nodes (see the design failures) |

Every capacitor and resistor is scaled by cap_scale or res_scale, and every net carries the usual 0.15 fF wire load.

## Bias law

The pump must give vbn so that a replica stage pulls its low output to exactly vbp. The bench's replica is the ring's own stage (ring_stage) with one input at vdd and the other at vss, and a replica scaled to one tenth (pair 2, tail 3 and each load device 1 fin, same lengths) gives the same vbn at a tenth of the current. The law (`bias_law` in benches/ring_bench.py):

| vbp (V) | vbn tt (V) | vbn ss_hot (V) | vbn ff_cold (V) | stage current tt (uA) |
|---|---|---|---|---|
| 0.19 | 0.441 | 0.407 | 0.517 | 218 |
| 0.21 | 0.410 | 0.381 | 0.451 | 191 |
| 0.23 | 0.389 | 0.362 | 0.421 | 165 |
| 0.25 | 0.372 | 0.346 | 0.400 | 140 |
| 0.27 | 0.357 | 0.332 | 0.383 | 117 |

The replica loses control below vbp = 0.18 V at ff_cold, where vbn rises past 0.6 V, so the window's fast end has about 10 mV of margin there.

## Window and band spans

The vctrl window is 0.19 to 0.27 V with the preset at its centre, 0.23 V. The corner speed ratio, ff_cold over ss_hot at band 3, fine 64 and vbp = 0.23 V, is 6.98 / 2.17 = 3.21, for which the review's formula asks a span of 28% a band. The binary bank's first step, from band 0 to band 1, is a frequency ratio of about 1.3, which falls inside the range at ss_hot, where the span is smallest, and it sets the window. At mid window the gain of the bands that reach 3.5 to 4.5 GHz is 19 to 34 GHz/V at tt, 18 to 23 GHz/V at ss_hot and 28 to 35 GHz/V at ff_cold (`kvco_bandN_ghz_per_v`).

## Span and relative gain

A band's span is f(0.19 V)/f(0.27 V) - 1 (`bandN_span_pct`), and its relative gain is the gain at 0.23 V, from the points at 0.21 and 0.25 V, over the frequency at 0.23 V (`bandN_relative_gain_per_v`, positive when the ring slows as vctrl rises). The bench also prints the least and greatest of each over the eight bands. The pump's own window is wider (0.185 to 0.405 V over the corners, see Pump), so the channel figures use the band table's window at every corner, and its centre is the preset. Each column is `python3 benches/blocks.py --corner CORNER --only beta_bench,ring_bench --dir RUN`:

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

Bands 2 to 7 lie within 3% of band 7 at every corner and band 1 within 6%, so the coarse bank scales a band without changing its shape and cannot lower the ring's relative gain. Band 0 is 7 to 12% below band 7. 1/f is close to linear in the band code. Fitted over the eight bands in the same runs, its slope per code, which the bank sets, tunes at 6.6, 5.5 and 7.1 per volt at tt, ss_hot and ff_cold over the whole window, while its part at code 0 (the fixed capacitor and the stage's own capacitance and intrinsic delay) tunes at 6.1, 5.2 and 6.2 per volt and weighs most in band 0.

The relative gain also rises across the window, in band 3 from 6.0 per volt over the lower half to 6.8 over the upper half at tt (5.2 to 5.6 at ss_hot, 6.3 to 7.2 at ff_cold), so a figure taken at another vctrl or over the whole window differs from the centre figure by several percent. Taken as ln(f(0.19 V)/f(0.27 V))/0.08 V, band 3 reads 6.42, 5.41 and 6.71 per volt. Finding 30 of the Design review of the architecture gives about 6.4, 5.0 and 7.0 per volt in every band. The centre figure is 1% below it at tt, 5.0 at ss_hot holds only for band 0 (bands 1 to 7 read 5.24 to 5.34), and 7.0 at ff_cold is reached only over the window's upper half.

## Results

The tt column is `python3 benches/ring_bench.py --corner tt` and the ss_hot and ff_cold columns `python3 benches/blocks.py --corner CORNER --only ring_bench,pump_bench,noise_bench`, all with the run plan under Bench.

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

Band table in GHz at fine code 64 and vbp = 0.19, 0.23 and 0.27 V, and fine range (codes 0 and 127 against 64 at 0.23 V, in percent of the code-64 frequency), from the same runs:

| band | tt (GHz) | ss_hot (GHz) | ff_cold (GHz) | fine range tt, ss_hot, ff_cold (%) |
|---|---|---|---|---|
| 0 | 9.020 7.243 5.618 | 5.502 4.545 3.682 | 16.571 13.247 10.207 | 4.15, 4.44, 3.62 |
| 1 | 6.918 5.482 4.194 | 4.154 3.393 2.717 | 13.156 10.359 7.852 | 3.37, 3.59, 3.05 |
| 2 | 5.458 4.304 3.280 | 3.238 2.636 2.105 | 10.624 8.303 6.253 | 2.70, 2.85, 2.50 |
| 3 | 4.519 3.555 2.704 | 2.659 2.162 1.725 | 8.923 6.947 5.215 | 2.25, 2.36, 2.11 |
| 4 | 3.793 2.982 2.268 | 2.218 1.804 1.440 | 7.566 5.880 4.409 | 1.90, 1.98, 1.79 |
| 5 | 3.304 2.596 1.974 | 1.923 1.564 1.248 | 6.637 5.151 3.858 | 1.66, 1.73, 1.57 |
| 6 | 2.910 2.286 1.738 | 1.688 1.373 1.096 | 5.878 4.558 3.413 | 1.46, 1.52, 1.39 |
| 7 | 2.610 2.050 1.558 | 1.510 1.228 0.980 | 5.296 4.103 3.071 | 1.32, 1.37, 1.26 |

The fine range shrinks in the slower bands in proportion to their capacitance. The fine step is largest in band 0, where the capacitance is smallest, so the step from 63 to 64 is measured there, and `fine_step_max_pct` is the larger of that step and band 0's mean step (its fine range over 127).

At 50 steps a cycle trap reads a frequency about 0.2% low (band 0 at 0.19 V and ff_cold gave 16.571 GHz in the bench and 16.591 GHz at 0.3 ps steps). Outside the bench the step from 63 to 64 at ff_cold read 0.03245%, 0.03385% and 0.03394% at 38, 100 and 200 steps a cycle, and at tt 0.03480 to 0.03508% at 100 steps a cycle with the step scaled by 0.98 to 1.

The crossings were run with the earlier plan (fixed 2 ps steps and segment lengths, `python3 benches/ring_bench.py`) under a header changed to ss at -40 C and 0.665 V (cap_scale 1.2) and to ff at 125 C and 0.665 V (cap_scale 0.8), and not with the current plan:

| figure | ss, -40 C | ff, 125 C, 0.665 V |
|---|---|---|
| range_low_ghz | 0.64 | 2.36 |
| range_high_ghz | 5.10 | 11.90 |
| band_overlap_pct | 39.3 | 29.3 |
| fine_step_max_pct | 0.066 | 0.032 |
| fine_range_band0_pct | 4.79 | 3.68 |
| ring_ref_ghz | 1.72 | 5.09 |
| ring_power_mw | 0.25 | 0.48 |

The fine step at ss, -40 C is 0.066%, above the 0.05% budget. With wire_scale = 2 the step from 63 to 64 was 0.20% at tt and 0.17% at ff_cold in the last CI run, and 0.206% at ss_hot (`python3 benches/ring_bench.py --corner ss_hot` under a header with wire_scale=2, 92169 Newton iterations), where a 12 ns hold of each code outside the bench gave 0.204 to 0.205% throughout. The divider sees the search's first band at the preset vctrl, which at ff_cold is 7.0 GHz for band 3 and 5.9 GHz for band 4. The ring's noise is estimated by the noise bench (see Ring noise) and its β with the pulser by the beta bench (see Pulser).

## Bench

`measure(folder, corner, data)` derives vbn from the replica (vbp from 0.17 to 0.29 V in 10 mV steps, vbn in 4 mV steps, interpolated), runs the eight bands fastest first, and then measures the step from 63 to 64 in band 0 at 0.23 V. Frequencies come from the zero crossings of s1p - s1n, and each segment must show s3 a quarter period behind s1 (the fundamental) and a swing above 100 mV. `data` passes the band table, the code 0, 64 and 127 frequencies and the replica law to the blocks bench, the channel figures and the noise bench.

Each band is one run of a start-up segment at 0.23 V and fine code 0, the five window points at code 64 and a last segment at 0.23 V and code 127, so every change only turns bits on. Runs are sized in cycles, at 50 steps to the fastest cycle, and every segment settles for 1.5 cycles and is measured over 4 periods. The sizing frequencies are guessed from a 0.6 ns probe of band 0 and, for each later band, from the bands before it. A run short of nine tenths of its plan at the measured frequencies runs once more, and a segment whose frequency moves by more than 0.1% within its measured part fails. Each code of the 63 to 64 step runs from its own start-up at 100 steps a cycle over 12 periods. `band_table(folder, corner)` and `sized(...)` serve the noise bench.

## Design failures

### The replica could not reach a low vbp
Cause: with the first sizes (pair 4 fins, tail 6 fins) the replica could not pull the low output below 0.175 V at tt, so no vbn existed for the fast end of the window. Fix: the pair and tail were enlarged with the loads, and the window starts at 0.19 V.

### A 60 mV window left a gap at ss_hot
Cause: with vbp from 0.20 to 0.26 V the ss_hot span was 35%, and the binary bank's first step (a frequency ratio of 1.34) opened a gap between bands 0 and 1 near 4.35 GHz. Fix: the window was widened to 0.19 to 0.27 V, and the fixed and coarse capacitors were chosen from a fit of period against capacitance at each corner.

### Off switch nodes drifted and made the fine code non-monotonic
Cause: the node under an off capacitor floated and swung below ground, the off switch conducted on those peaks, and the bit's load drifted for tens of nanoseconds, so at ss_hot code 63 ran 0.06% slower than code 64. Fix: every switch node rests at vdd through 2 Mohm, and the fine capacitors were refitted in transient.

### The fine step depends on the switch node's parasitics
Cause: a fine capacitor of 20 to 300 aF sits in series with about 0.16 fF of wire and junction at its switch node, so its step is close to C^2/(C + Cp) and the small bits are the most sensitive. The step from 63 to 64 is 0.5 to 1.1 LSB at the three corners but 1.8 LSB (0.066%) at ss, -40 C. Switch-node capacitors in proportion to the bit weight would keep the ratios but add about 2.4 fF of fixed load to each ring node. Fix: none yet.

### The slow bands gave too few crossings
Cause: fixed segment lengths left fewer than two periods at 1 GHz and below. Fix: segments grow with the band and with the replica current at the slow end of the window.

### A fine-code change stopped trap at ss_hot
Cause: not found. Band 4 at ss_hot stopped with "timestep too small" on the fine-6 source at a fine-code change, in either order of codes 0 and 127, and at a vctrl step when the segment lengths were rounded to whole picoseconds, and the same deck ran with close breakpoints merged. Fix: the ring deck sets minbreak=1e-13, as the beta bench does.

### Two runs shared a .spiceinit
Cause: two ngspice runs started in one folder, and one read the file while the other was writing it, so the OSDI model was not loaded. Fix: each band runs in its own folder.

### ngspice stopped just short of the stop time
Cause: ngspice aborted with "timestep too small" at a stop time that was a whole number of print steps. Fix: each run ends 50.3 ps after the last segment, off the step grid.

### A fixed 2 ps step was coarse at ff_cold and wasted elsewhere
Cause: band 0 at ff_cold got 30 steps a cycle and read low, while band 7 at tt got 190, and fixed segment lengths gave the fast corners twice the cycles they needed, so the bench took 281032, 288925 and 318659 Newton iterations at tt, ss_hot and ff_cold. Fix: every run takes 50 steps to its fastest cycle and is sized in cycles, and the bands run one after another so that each is sized from the ones before.

### A bit turned off in the same run kept the 63 to 64 step moving
Cause: after code 64 went to 63 within one run, code 63 kept slowing for about 10 ns, by a fifth of the step, while bit 6's switch node charged through its rest resistor. Fix: each code runs from its own start-up. In two 12 ns runs at tt the step read in the bench's window (0.03462%) agrees with the one read 8 to 12 ns later (0.03448%).

### The 63 to 64 step moved with the time step
Cause: at 50 steps a cycle a 1% change of the time step (2.734 against 2.706 ps at tt) moved the step from 0.03396 to 0.03462%. Fix: the two runs of the step take 100 steps a cycle, where the same change moves it by less than 1%.
