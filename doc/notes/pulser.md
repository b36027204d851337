# Pulser

The pulser (spice/pulser.sp) shorts the ring's stage-1 outputs for a trimmed time on every rising edge of ref_clk and gives the PFD its reference edge, ref_mark. Its injection strength, trim code and marker alignment are measured on the ring by benches/beta_bench.py.

## Ports

| port | direction | level | load or drive |
|---|---|---|---|
| ref | in | CMOS, 250 MHz | one inverter, 2 n and 3 p fins |
| en | in | CMOS | one gate of the pulse NAND, 4 n and 2 p fins |
| trim0..2 | in | CMOS, static | one 1-fin inverter and one switch gate each |
| injp, injn | analog | ring common mode | PMOS switch, nfin = 4, l = 21 nm, gate at vdd when off |
| ref_mark | out | CMOS | copy of the retime flop's output stage, 4 p and 3 n fins |

## Pulse

The reference edge runs down two identical lines, each a 1-fin inverter loaded by three switched capacitors (0.15, 0.26 and 0.435 fF). The start line is loaded by the complement of the trim code and the stop line by the code, so a higher code starts the pulse earlier and ends it later by the same amount. The stop line has one more slow stage (a 1-fin inverter into 0.95 fF), which sets the narrowest width. A NAND3 of start, stop and en and two inverters drive the switch gate low, and with en low the gate stays at vdd. The switch is a PMOS so that it conducts at the ring's common mode at the cold slow corner, and the ring's dummy switches match it.

Widths at the gate's half-supply crossings, pulser alone with its switch into 2.5 and 2.7 kohm from the ring's common mode (`python3 pw.py pulser.sp`, development deck):

| code | tt | ss_hot | ff_cold | ss, 25 C, 0.70 V | ff, 25 C, 0.70 V |
|---|---|---|---|---|---|
| 0 | 14.1 ps | 23.2 ps | 8.5 ps | 20.1 ps | 9.6 ps |
| 3 | 21.0 ps | 35.9 ps | 12.4 ps | 30.3 ps | 14.3 ps |
| 7 | 28.9 ps | 49.4 ps | 16.9 ps | 42.5 ps | 19.3 ps |

Every code gives a full gate swing at every corner, and in the ring the widths are about 0.4 ps wider at tt. The pulse centre is 51, 77 and 35 ps after ref crosses half supply at tt, ss_hot and ff_cold (`python3 mark.py pulser.sp tt ss_hot ff_cold`).

Switch resistance at the stage's common mode (vdd + vctrl)/2, gate at 0 V:

| condition | vctrl 0.15 V | vctrl 0.4 V |
|---|---|---|
| tt | 3.6 kohm | 2.4 kohm |
| ss, -40 C, 0.665 V | 4.6 kohm | 2.7 kohm |
| ss_hot | 5.4 kohm | 3.7 kohm |
| ff_cold | 2.3 kohm | 1.6 kohm |

An NMOS of the same size with its gate at vdd measured 22 kohm at ss, -40 C, vctrl 0.15 V.

## Marker

ref_mark comes from a copy of the gate path without trim loads, a pair of ring-like edges (a 1-fin inverter through 13 kohm into 1.2 fF on each side), a DC-coupled copy of the buffer with the divider's clock load, and a copy of the retime flop whose master is held transparent. It therefore rises one buffer and one flop delay after the pulse centre and falls with the falling reference edge, about 2 ns high and 2 ns low, and it runs with en low. The 13 kohm makes fb (the real buffer and the divider's retime flop, clocked by the ring) meet ref_mark when the stage-1 crossing sits at the injection null. ref_mark rises 117, 170 and 83 ps after ref at tt, ss_hot and ff_cold (`mark.py`, pulser alone, code 0). The real buffer's delay follows the ring's slope, so the offset moves by about 5 ps across the vctrl window and between N = 14 and 18, which no replica without a vctrl input can follow.

## Injection strength

The bench runs the ring with its loop loads at a band and vctrl that give N·f_ref, with vctrl moved once along the frequency model's slope when a 1.1 ns free run misses by more than 1.5%. The injection run repeats that deck with a pulse every 4 ring periods, because the phase is back on a line within 0.05 ps some 100 ps after a pulse, and a grid through the stage-1 crossings either side of each pulse gives its phase error and its shift. Each pulse is planned from guessed strengths (0.15 early, 0.35 late) to land at a target phase from the null, where the pull turns from delaying the ring to advancing it. β of a step is the share of its phase error that one pulse removes, for early and late steps apart. The hold range of a side is its largest shift over N ring periods, the frequency error that a pulse every reference period can hold. The pull reverses about 25 ps before the pulse centre, so no early step goes beyond a 16th of a period.

The trim is chosen as at test by `test_trim(folder, corner)` at 25 C, 0.70 V, N = 16 and the band nearest mid-window, and a code is judged by its weaker side. In the CI run before the present run plan that was the early side for every code at every corner, and its β rose with the code (0.12 to 0.22 over codes 0 to 7 at tt, 0.15 to 0.20 at ss_hot and 0.09 to 0.18 at ff_cold). Code 7 is therefore measured first and kept when it misses 0.3. Otherwise a bisection over codes 0 to 6 finds the first code that reaches 0.3, and that code or the one below, whichever is nearer 0.3, is kept. Every run chooses its own trim.

`measure(folder, corner, data)` then runs N = 14 and 18 at the corner's temperature and supply, in the bands that put vctrl nearest each end of the window. Each case has a pulse at the null, steps of a 24th and a 16th of a period on each side, and one a 48th late that places the null. β_early and β_late of a case are the least over its steps, and `beta_min` and `beta_max` the extremes over every case. A fast ring drifts early and rests where the pulse delays it, so `hold_fast_min_pct` is the early side's least hold range and `hold_slow_min_pct` the late side's. `channel_case(folder, corner, n, band, vctrl, trim)` measures one such case for the loop bench's model.

### Pull across the basin

The case with the least fast-side hold range, whose pull curve the model takes, and the loop bench's own case carry a further run of pulses out to a quarter period each side of the null (`BASIN_TARGETS`). The early side turns about 25 ps before the null and pushes the ring away beyond it, which ends the early basin, while the late side still pulls 5 to 16 ps a pulse at 40 ps. The runs below are `beta_bench.channel_case(FOLDER, CORNER, 18, BAND, VCTRL, 7, basin=beta_bench.BASIN_TARGETS)` by hand, with the seven basin targets of that time, at the loop's injection channel of the CI run of af2f8cb (tt band 2 at 0.2208 V, ss_hot band 0 at 0.2280 V, ff_cold band 6 at 0.2311 V). Phases are from the null, positive for a late ring, and a positive shift delays the ring.

| corner | early pulses, phase and shift (ps) | late pulses, phase and shift (ps) |
|---|---|---|
| tt | −18.7, +1.22; −25.1, −0.17 | 22.2, −10.26; 28.4, −12.14; 35.2, −12.54; 43.9, −10.38 |
| ss_hot | −18.9, +0.18; −26.3, −2.61 | 18.6, −7.49; 27.7, −11.04; 35.7, −13.70; 43.5, −15.64 |
| ff_cold | −18.9, +0.58; −25.9, −0.13; −54.0, −2.59 | 21.4, −7.68; 30.3, −7.90; 41.3, −5.44 |

### Odd and even parts of the pull

About its null the pull splits into an odd part (s(φ) - s(-φ))/2, which pulls the ring back toward the null when negative, and an even part (s(φ) + s(-φ))/2, which advances it on both sides when negative. s is interpolated off the basin case's whole curve. `measure` prints both at a 16th and an 8th of a period (`pull_odd_16th_ps`, `pull_even_8th_ps` and so on), the curve's reach each side and the widest pulse pair each reading spans, with no simulation of its own. Each column is `python3 benches/blocks.py --corner CORNER --only beta_bench,ring_bench --dir RUN` (216302, 215167 and 254732 Newton iterations for both benches):

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| basin case (N, band) | 18, 2 | 18, 0 | 18, 7 |
| odd part at a 16th and an 8th (ps) | -4.16, -5.44 | -3.31, -3.58 | -3.01, -3.34 |
| even part at a 16th and an 8th (ps) | -2.15, -6.18 | -2.07, -6.97 | -1.81, -3.42 |
| reach, early and late (ps) | 40.4, 55.5 | 44.1, 65.0 | 54.0, 41.4 |
| widest pair spanned at a 16th and an 8th (ps) | 12.1, 10.3 | 4.5, 21.6 | 11.5, 15.3 |
| `hold_fast_min_pct` | 0.052 | 0.040 | 0.034 |
| `hold_slow_min_pct` | 0.148 | 0.124 | 0.117 |

Read as -a·(1 - cos 4πφ/T), the even part at an 8th gives a of 6.2, 7.0 and 3.4 ps at tt, ss_hot and ff_cold, which predicts 1.8, 2.0 and 1.0 ps at a 16th against 2.2, 2.1 and 1.8 ps read. On the early side the two parts subtract. A pulse a 16th early still delays the ring by 1.2 to 2.0 ps, but one an 8th early advances it away from the null by 0.7 ps at tt and 3.4 ps at ss_hot, and by less than 0.1 ps at ff_cold. Finding 32 of the Design review of the architecture puts this down to the switch, which is no stronger than the stage load, so the short can hurry a stage about to cross but cannot hold one that has crossed.

## Results

Each column comes from `blocks.run_benches` and `blocks.combine` with `--only beta_bench`, one ngspice run at a time. The hold ranges are given with the later runs above.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim code | 7 | 7 | 7 |
| β at test of code 7, early and late | 0.223, 0.472 | 0.211, 0.402 | 0.181, 0.447 |
| cases (N: band at vctrl in V) | 14: 4 at 0.201, 2 at 0.260; 18: 2 at 0.221, 1 at 0.258 | 14: 1 at 0.221; 18: 0 at 0.227 | 14: 7 at 0.251, 6 at 0.266; 18: 7 at 0.216, 4 at 0.266 |
| β_early, least and greatest | 0.122, 0.258 | 0.076, 0.257 | 0.048, 0.160 |
| β_late, least and greatest | 0.380, 0.548 | 0.359, 0.447 | 0.337, 0.479 |
| pulse width in the ring (ps) | 29.0 | 49.5 | 16.9 |
| null from pulse centre, mean (ps) | -2.2 | -8.0 | -0.5 |
| ref to ref_mark (ps) | 117.6 | 171.1 | 82.8 |
| marker meeting point minus null, mean and largest (`t_off_ps`, `t_off_max_ps`) | 3.5, 8.8 | 16.6, 22.3 | -1.3, 4.3 |
| Newton iterations of the bench | 95.1k | 101.5k | 118.3k |

The early side is the weak one, with β of 0.05 to 0.26 and a hold range of 0.03 to 0.09%, about one to two fine steps, so β_min misses the specification's 0.2 at every corner. The late side reaches 0.55 at tt (N = 18, band 1, high end of the window, a 16th step), above 0.5. No code meets both limits in every case, and code 7, the strongest early side at test, is kept at every corner and taken by the loop bench's presets. `channel_case` for N = 18 and code 7 gave β 0.146 and 0.437 at tt (band 2, 0.2211 V, 20.2k iterations) and 0.081 and 0.443 at ff_cold (band 4, 0.2657 V, 26.0k), against 0.152 and 0.454 and 0.079 and 0.444 for the same cases in `measure`.

For the loop, a ring that runs fast by more than the early hold range (1 to 2 ps a reference cycle) is not held and slips, so the fine-code path must correct a fast ring early. Near the null fb moves about half as fast as the ring's phase, so the window detector sees about half the phase error, and the window's centre sits t_off from the null. The marker offset is printed as `pulser_window_offset_ps`, because `window_offset_ps` belongs to the PFD bench and the block bench set refuses a figure name used twice.

The loop bench's own case at N = 18 (`loop_params.measure`) puts the detector's window at these places in ring phase, which set where its spur run rests (doc/loop_bench.md, "Spur run"). The tt and ss_hot rows are from `python3 benches/loop.py --corner C`, the ff_cold row from `python3 benches/loop.py --corner ff_cold --spur-only`, each by hand with the PFD bench's earlier 3 ps plan.

| corner | marker slope | δ (ps) | t_off (ps) | slow edge (ps) |
|---|---|---|---|---|
| tt | 0.482 | 11.9 | 7.3 | 19.2 |
| ss_hot | 0.525 | 14.8 | 19.0 | 33.7 |
| ff_cold | 0.650 | 6.5 | 0.6 | 7.0 |

## Design failures

### Singular-matrix warnings in the operating point
Cause: gmin stepping, which these models always need, printed singular-matrix warnings at MOS capacitors with source and drain tied, at the switch and at other idle devices, and the runner fails on them. Fix: the pulser has no MOS capacitors, and the bench starts with uic from the ring bench's initial conditions, the buffers' self-biased inputs at vdd/2.

### Dummy clock load drew 65 uA
Cause: the dummy for the held master devices was one inverter with its gates on ck and ckb, so both devices conducted while ref was low. Fix: the dummy inverter is driven by ckb alone.

### Timestep too small at a trim change
Cause: breakpoints of the trim and reference sources landed within a rounding error of a time point. Fix: the bench sets minbreak=1e-13.

### Timestep too small on s1n between pulses
Cause: trap stalled on s1n at ring edges with 4 ps steps at tt and with 2 and 2.5 ps steps in the ff_cold frequency model runs. Fix: steps of at most 2.5 ps, trtol=1, reltol=1e-4 and a 100 Mohm shunt on every node, which also halved the run time. The shunts slow the ring by 0.03%, which the free run takes in, while 4 ps steps had moved the crossings by up to 20 ps over 16 ns.

### Timestep too small at ff_cold
Cause: three of the four ff_cold cases still stalled on s1n, most after singular-matrix warnings at the internal nodes of the ring's dummy MOS capacitors. Smaller steps, gmin, abstol and xmu each failed somewhere, while the decks ran with those devices made into inverters. Fix: the ring's buffer-input dummies became copies of the buffer's input stage (capacitor, bias resistor and self-biased inverter).

### Timestep too small at ff_cold with the dummies changed
Cause: the band 0 frequency model run at ff_cold still stalled on s1n. The bench's two flops standing for the divider's clock load had bare outputs, clock feedthrough lifted a floating q to 0.98 V against a 0.735 V supply, and trap stalled at the next clock edge. Fix: qa and qb carry their wire load as in the divider, and ff_cold runs to the end (`python3 benches/beta_bench.py --corner ff_cold`).

### Binary trim capacitors gave unequal steps
Cause: an off capacitor still couples through its switch node, more for the small bits, so 0.23, 0.46 and 0.92 fF gave steps of 1.5, 3.8 and 9 ps. Fix: capacitors fitted on the measured steps.

### Code 0 gave a runt pulse
Cause: with 0.3, 0.52 and 0.87 fF and 1.4 fF on the slow stop stage, code 0 was 6 ps wide at tt and at ff, 25 C the gate fell only to 52% of the supply, so the bench found no pulse, while codes 3 to 7 gave nearly the same β. Fix: half the trim capacitors and 0.95 fF on the slow stage, which give 14 to 29 ps at tt in steps of about 2 ps and a full swing at ff_cold.

### Marker followed the pulse centre when the widths moved
Cause: the smaller stop-line load moved the pulse centre 7 ps earlier at tt (13 ps at ss_hot, 3 ps at ff_cold), while the marker copy has no trim loads. Fix: the marker's RC went from 16 to 13 kohm, which restores it against the centre within 3 ps at all three corners.

### The injection response is one-sided
Cause: the null sits 2 to 3 ps before the pulse centre. Later crossings see a steep pull, earlier ones a flat 1 to 2 ps a cycle that reverses about 25 ps before the centre, and a wider pulse moves the null earlier. Fix in the bench: the reference runs 3 ps a cycle ahead, the trim run went from narrow to wide codes so that every code found the ring on its steep side, and β was a secant through all pulses of a group.

### Null window dropped the steep pulse
Cause: the line fit kept only pulses within a twelfth of a period of its running null estimate, which the secant put early, so the steep-side pulse fell out. Fix: the line goes through every pulse of the group, and the bench raises if any lies more than an eighth of a period from the null.

### First pulse landed 11 ps off
Cause: the schedule placed the reference source's ramps, but the pulse-centre delay was counted from ref's half-supply crossing, 11 ps later. Fix: the centre delay is counted from the source ramp.

### fb follows the phase at half rate
Cause: the divider is clocked by the injected stage, whose crossing the short holds, so fb moves only 0.4 to 0.7 ps for each ps of phase error at tt and hardly at all with wide pulses at ss_hot, and a run's first fb edge comes from an arbitrary flop state. Fix: the offset at the null comes from a line through fb minus ref_mark against phase without the first pulse, and the bench raises if its slope is outside 0.1 to 2.

### A start-up drift read as a shift
Cause: the divider buffer's inputs started at half supply while stage 1 starts at the top of its swing, and they settled through 1 Mohm for some 5 ns, moving the ring's period by 0.1%. A free run read +0.26 ps of shift at the first pulse, which put the null about 0.5 ps late and β_late 0.01 to 0.04 high. Fix: the inputs start by 0.9 of stage 1's swing, and the free run then reads +0.015 ps. The CI run's decks rerun with only this change gave β_late 0.484 and 0.418 at tt (0.530 and 0.466), 0.445 at ff_cold (0.476) and 0.417 and 0.359 at ss_hot (0.480 and 0.437).

### Frequency model segment too short for band 4
Cause: with 0.75 ns segments, band 4 at 0.27 V left 3 settled crossings at tt and at the ss test conditions, and the fit needs 4. Fix: a segment lasts 0.75 ns plus 0.15 ns a band code, and a band whose fit fails runs once more with segments twice as long, because longer segments everywhere would take the ff_cold bench past its budget.

### Basin pulses land far from their targets
Cause: past the reversal an early pulse pushes the ring further early (11 ps from 44 ps early at ss_hot), so every later pulse misses its target by as much or more, and at ss_hot the parts at an 8th are read across a 21.6 ps gap. Fix: none yet. Two more pulses would cost about 4k Newton iterations in each blocks and loop run, more than the CI budget has left, so the bench prints the widest pair spanned.

### Pulser power read high with pulses a few periods apart
Cause: the supply current does not return to its quiet level within a 4-period gap, so scaled to one pulse a reference period the power read 5.75 against 5.26 uW at tt and 8.04 against 6.13 uW at ff_cold. Fix: the bench no longer reports it, and the loop run's power includes the pulser.

### Null placed across the bend of the pull
Cause: at ss_hot (N = 18, band 0) the first pulse landed 4.7 ps late of the null, which is 2 to 3 ps earlier there than at test. The line across the 10.6 ps gap to the next pulse crossed both sides of the bend, put the null 2.7 ps early and gave β_late 0.10 low and β_early 0.05 high (likewise at tt, N = 18, band 1, with a 9.5 ps gap). Fix: a null between pulses more than a 32nd of a period apart gets two more pulses a 96th either side of it.

Cause: the refined null still had the steps landing 3.7 ps late of their targets, so the 16th early step gave β_early 0.136 where the deck with the fixed start gave 0.072. Fix: a case whose null lies more than a 64th of a period from where it was placed runs again from it.
