# Pulser

The pulser shorts the ring's stage-1 outputs for a trimmed time on every rising edge of ref_clk and
gives the PFD its reference edge, ref_mark. It is spice/pulser.sp. Its injection strength, trim code and
marker alignment are measured on the ring by benches/beta_bench.py.

## Ports

| port | direction | level | load or drive |
|---|---|---|---|
| ref | in | CMOS, 250 MHz | one inverter, 2 n and 3 p fins |
| en | in | CMOS | one gate of the pulse NAND, 2 n and 4 p fins |
| trim0..2 | in | CMOS, static | one 1-fin inverter and one switch gate each |
| injp, injn | analog | ring common mode | PMOS switch, nfin=4 l=21n, gate at vdd when off |
| ref_mark | out | CMOS | copy of the retime flop's output stage, 4 p and 3 n fins |

## Pulse

The reference edge runs down two identical lines. Each has a 1-fin inverter loaded by three switched
capacitors (0.15, 0.26 and 0.435 fF). The start line is loaded by the complement of the trim code and the
stop line by the code, so a higher code starts the pulse earlier and ends it later by the same amount.
The stop line has one more slow stage (a 1-fin inverter into 0.95 fF), which sets the narrowest width.
A NAND3 of start, stop and en, and two inverters, drive the switch gate low. The switch is a PMOS,
nfin=4 l=21n, so the ring's dummy switches match it. When en is low the gate stays at vdd.

A higher trim code is a wider pulse. Widths at the gate's half-supply crossings, pulser alone with its
switch into 2.5 and 2.7 kohm from the ring's common mode (`python3 pw.py pulser.sp` in
/tmp/lynlock-runs/pulser2/mark, development deck):

| code | tt | ss_hot | ff_cold | ss, 25 C, 0.70 V | ff, 25 C, 0.70 V |
|---|---|---|---|---|---|
| 0 | 14.1 ps | 23.2 ps | 8.5 ps | 20.1 ps | 9.6 ps |
| 3 | 21.0 ps | 35.9 ps | 12.4 ps | 30.3 ps | 14.3 ps |
| 7 | 28.9 ps | 49.4 ps | 16.9 ps | 42.5 ps | 19.3 ps |

Every code gives a full gate swing at every corner. In the ring the widths come out about 0.4 ps
wider at tt. The pulse centre is 51 ps after ref crosses half supply at tt, 77 ps at ss_hot and 35 ps at
ff_cold (`python3 mark.py pulser.sp tt ss_hot ff_cold`, same folder).

Switch resistance at the stage's common mode (vdd + vctrl)/2 with its gate at 0 V:

| condition | vctrl 0.15 V | vctrl 0.4 V |
|---|---|---|
| tt | 3.6 kohm | 2.4 kohm |
| ss, -40 C, 0.665 V | 4.6 kohm | 2.7 kohm |
| ss_hot | 5.4 kohm | 3.7 kohm |
| ff_cold | 2.3 kohm | 1.6 kohm |

An NMOS of the same size with its gate at vdd measured 22 kohm at ss, -40 C, vctrl 0.15 V, which is why
the switch is a PMOS.

## Marker

ref_mark is a copy of the gate path without trim loads, followed by a pair of ring-like edges (a 1-fin
inverter through 13 kohm into 1.2 fF, for each side), a DC-coupled copy of the buffer with the divider's
clock load, and a copy of the retime flop whose master is held transparent. Its rising edge therefore
comes one buffer and one flop delay after the pulse centre. The falling edge follows the falling
reference edge through the transparent slave, so ref_mark is high for about 2 ns and low for about
2 ns, and it runs with en low.

The 13 kohm is set so that fb (the real buffer and the divider's retime flop, clocked by the ring) meets ref_mark
when the ring's stage-1 crossing sits at the injection null. ref_mark rises 117 ps after ref at tt,
170 ps at ss_hot and 83 ps at ff_cold (`mark.py`, pulser alone, code 0). The real buffer's delay follows
the ring's slope, so the offset moves by about 5 ps between the ends of the vctrl window and between
N = 14 and 18, and no replica without a vctrl input can follow that.

## Injection strength

The bench runs the ring with its loop loads (pulser, both buffers, the divider's clock load and the
retime flop) at a band and vctrl that give N times the reference. A free run of 1.1 ns gives the ring's
period and phase first. When the frequency model misses N f_ref by more than 1.5%, vctrl is moved once
along the model's slope and the free run repeated. The injection run then repeats the free run's deck
with the reference edges added. The phase of stage 1 before and after each pulse comes from a
least-squares grid through its crossings on either side, so every pulse gives its phase error against
the pulse centre and the shift it caused. Before the first pulse the free run's own grid is used, and the
run fails if its crossings there are more than 0.05 ps off that grid (0.009 ps was seen at tt).

The pulses come every 4 ring periods instead of every N. The ring's phase is back on a straight line
within 0.05 ps some 100 ps after a pulse ends, so each gap holds the pulse, 100 ps of settling, a fit over
at least 3.1 periods and a 50 ps guard before the next pulse. The reference is high for half of each gap,
so ref falls and the retime flop is reset between pulses. The hold range still counts N ring periods a
pulse, so it is the frequency error that a pulse every reference period can hold.

Every pulse is planned to land at a target phase from the null, in shares of a ring period. A pulse carries the ring's phase forward by its shift, so the next reference edge is placed from the shift that guessed strengths (0.15 early, 0.35 late) would give, and each pulse's real phase and shift are measured afterwards. The null is where the pull turns from delaying the ring to advancing it, on the line between the two pulses on either side of it. β of a step is the share of its phase error that one pulse removes, taken separately for early and late steps. The hold range of a side is the largest shift that a pulse on that side gave, over N ring periods, which is the relative frequency error that the pulses alone can hold there. The pull reverses about 25 ps before the pulse centre, so no early step goes beyond a 16th of a period, and a pulse whose shift exceeds a quarter period is reported as a slip.

The trim is chosen as at test by `test_trim(folder, corner)`: 25 C, 0.70 V, the corner's own process, N = 16 and the band whose point is nearest mid-window. A code is judged by its weaker side, which was the early side for every code at every corner of the CI run before this plan. In that run the early side's β rose with the code everywhere:

| corner | β at test, early side, codes 0, 1, 3 and 7 |
|---|---|
| tt | 0.12, 0.14, 0.17, 0.22 |
| tt, wire_scale = 2 | 0.19, 0.19, 0.21, 0.25 |
| ss_hot | 0.15, 0.16, 0.18, 0.20 |
| ff_cold | 0.09, 0.11, 0.14, 0.18 |
| ff_cold, wire_scale = 2 | 0.09, 0.11, 0.13, 0.16 |

The ss_hot run with wire_scale = 2 stopped at the marker fit of its trim run and gave no β. Code 7 is therefore measured first, and when it misses 0.3 it is kept. Otherwise a bisection over codes 0 to 6 finds the first code that reaches 0.3, and it or the code below is kept, whichever is nearer 0.3. Each code measured gets two runs after one shared free run. A probe run puts two pulses at the pulse centre and a 48th of a period early of it, and the line through their shifts places the null. The code's own run then puts a pulse at that null and steps of a 24th of a period on both sides. Every run computes its own trim.

`measure(folder, corner, data)` then runs N = 14 and 18 at the corner's own temperature and supply, in the bands that put vctrl nearest each end of the window, with the pulses placed from the null found at test. Each case has a pulse at the null, steps of a 24th and a 16th of a period on each side and one a 48th late of the null. The late side is close to a line through the null, and the first pulse tends to land early of the null, so the point a 48th late of it is the one that places the null. When the measured null lies more than a 64th of a period from the null the case was placed from, its steps have landed that far from their targets, and the case runs again placed from the measured null. When the two pulses on either side of the null are then more than a 32nd of a period apart, the case gets one more run with two pulses a 96th of a period either side of the null found, and the null and pull curve are taken from both runs. Every run of a case follows its one free run. β_early and β_late of a case are the smallest over its 24th and 16th steps, `beta_min` and `beta_max` the extremes over both sides and every case, and `hold_early_min_pct` and `hold_late_min_pct` the smallest hold ranges. `data` receives every case's pull curve (phase from the null against shift), its β, hold ranges and marker line for the blocks bench.

`channel_case(folder, corner, n, band, vctrl, trim)` measures one such case at the band, vctrl and trim code given, at the corner's own temperature and supply, for the loop bench's model. It runs its own bias law at that vctrl, a centre run, a free run, a probe run for the null and the case run (with the refinement run when the null needs it), and returns the same dictionary as one case of `measure`.

### Pull across the basin

The case that the model takes its pull curve from, and the loop bench's own case, carry a further run of seven pulses
placed from the case's null: at the null, a twelfth and five 48ths of a period early, and an eighth, five 32nds,
three 16ths and seven 32nds late (`BASIN_TARGETS`). The early side turns about 25 ps before the null and pushes the
ring away beyond it, which ends the early basin, while the late side still pulls 5 to 16 ps a pulse at 40 ps. A
pulse planned past a quarter period lands on the other crossing and is kept as an early point. The runs below are
`beta_bench.channel_case(FOLDER, CORNER, 18, BAND, VCTRL, 7, basin=beta_bench.BASIN_TARGETS)` by hand, at the loop's
injection channel of the last CI run (tt band 2 at 0.2208 V, ss_hot band 0 at 0.2280 V, ff_cold band 6 at
0.2311 V), each taking about 1.5 CPU minutes with the case.

| corner | early pulses, phase (ps) and shift (ps) | late pulses, phase (ps) and shift (ps) |
|---|---|---|
| tt | −18.7, +1.22; −25.1, −0.17 | 22.2, −10.26; 28.4, −12.14; 35.2, −12.54; 43.9, −10.38 |
| ss_hot | −18.9, +0.18; −26.3, −2.61 | 18.6, −7.49; 27.7, −11.04; 35.7, −13.70; 43.5, −15.64 |
| ff_cold | −18.9, +0.58; −25.9, −0.13; −54.0, −2.59 | 21.4, −7.68; 30.3, −7.90; 41.3, −5.44 |

Phases are from each case's null, positive for a ring late of it. A positive shift delays the ring.

### Run plan and cost

The counts are Newton iterations, summed over the ngspice logs of each group of runs. Before this plan they come from the last CI run of main, after it from the runs named below the next table.

| run | before, tt | after, tt | before, ff_cold | after, ff_cold |
|---|---|---|---|---|
| bias law at test (9 vbp points, vbn in 10 mV steps) | 7.3k | 1.9k | 7.4k | 2.0k |
| pulse centre at test, pulser alone, 2 edges 0.4 ns apart | 10.0k | 2.3k | 10.0k | 2.3k |
| frequency model at test, bands 0 and 4 | 19.8k | 10.1k | 23.5k | 11.9k |
| free runs of the trim, with the tuned one | 13.6k | 3.4k | 16.4k | 4.2k |
| trim injection (4 codes in one run before, code 7 with its probe after) | 82.1k | 11.3k | 87.2k | 12.3k |
| trim procedure | 132.8k | 28.9k | 144.4k | 32.6k |
| corner's bias law, centre and frequency model | 10.0k | 0 | 45.9k | 19.0k |
| four cases, each a free run, a tuned one where needed, the case run and a refinement where needed | 240.4k | 66.2k | 244.9k | 66.7k |
| whole bench | 383.2k | 95.1k | 435.2k | 118.3k |

At ss_hot the bench took 101.5k against 269.8k, of which 38.0k for the trim procedure with the frequency model's second try at band 4, and the N = 18 case ran twice.

At tt the corner's temperature and supply are those of the test, so the law, the model and the pulse centre of code 7 come from the trim procedure. At ff_cold they are run again at -40 C and 0.735 V.

Each figure column below comes from `blocks.run_benches` and `blocks.combine` with `--only beta_bench`, with one ngspice run at a time (run folders /tmp/lynlock-runs/betacost/tt5, ss4 and ff4).

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim code | 7 | 7 | 7 |
| β at test of code 7, early and late | 0.223 and 0.472 | 0.211 and 0.402 | 0.181 and 0.447 |
| cases (N, band, vctrl in V) | 14: 4 at 0.201, 2 at 0.260; 18: 2 at 0.221, 1 at 0.258 | 14: 1 at 0.221; 18: 0 at 0.227 | 14: 7 at 0.251, 6 at 0.266; 18: 7 at 0.216, 4 at 0.266 |
| β_early, least and greatest | 0.122, 0.258 | 0.076, 0.257 | 0.048, 0.160 |
| β_late, least and greatest | 0.380, 0.548 | 0.359, 0.447 | 0.337, 0.479 |
| hold range early, least (%) | 0.052 | 0.040 | 0.034 |
| hold range late, least (%) | 0.147 | 0.124 | 0.118 |
| pulse width in the ring (ps) | 29.0 | 49.5 | 16.9 |
| null from pulse centre, mean (ps) | -2.2 | -8.0 | -0.5 |
| ref to ref_mark (ps) | 117.6 | 171.1 | 82.8 |
| marker meeting point minus null, mean and largest (`t_off_ps`, `t_off_max_ps`) | 3.5, 8.8 | 16.6, 22.3 | -1.3, 4.3 |

The early side is the weak one at every corner. Its β is 0.05 to 0.26 and its hold range 0.03 to 0.09%, about one to two fine steps, so β_min misses the specification's 0.2 everywhere. The late side reaches 0.55 at tt (N = 18, band 1, high end of the window, a 16th-of-a-period step), above 0.5. No trim code meets both limits at every case. Code 7 has the strongest early side at the test conditions, and it is kept at every corner.

Against the CI run before this plan, β_late is 0.012 to 0.034 lower at tt and 0.003 to 0.032 lower at ff_cold, and the nulls are 0.4 to 0.7 ps (tt) and up to 0.4 ps (ff_cold) earlier. β_early moved by at most 0.007, the hold ranges by at most 6.1%, and the pull curve that the model takes agrees within 0.31 ps at equal phase from the null at both corners. The difference is the start-up drift described under the design failures, which biased the shift of the first pulse of every case, the one that places the null. The CI run's own case decks, rerun with only the divider buffer's two initial conditions changed and measured by the CI run's code, move the same way: β_late 0.484 for N = 14 band 2 at tt (CI run 0.530, this plan 0.496), 0.418 for N = 18 band 2 at tt (0.466, 0.454) and 0.445 for N = 18 band 4 at ff_cold (0.476, 0.444), with the nulls 0.6 to 0.95 ps earlier. At ss_hot the effect is larger. The reruns give nulls of -5.7 and -10.0 ps and β_late 0.417 and 0.359 for N = 14 and 18 (this plan -5.7 and -10.4 ps, 0.430 and 0.359, the CI run -4.6 and -8.7 ps, 0.480 and 0.437), so this plan's ss_hot figures differ from the CI run's by up to 0.08 in β_late and 15% in the late hold range. What remains between those reruns and this plan comes from where the pulses land against the null, most on the flat early side, where β_early of N = 14 at ss_hot is 0.193 here and 0.149 in the rerun. The marker figures moved by up to 1.1 ps at tt and ff_cold and 2.5 ps at ss_hot for the same reason, since the divider buffer's bias was settling during the CI runs.

`channel_case` at tt for N = 18, band 2, vctrl 0.2211 V and code 7 took 20.2k iterations (run folder /tmp/lynlock-runs/betacost/chan_tt) and gave β 0.146 early and 0.437 late and hold ranges of 0.053% and 0.146%, against 0.152, 0.454, 0.052% and 0.147% for the same case in `measure`. At ff_cold for N = 18, band 4, vctrl 0.2657 V and code 7 it took 26.0k iterations (chan_ff) and gave 0.081, 0.443, 0.038% and 0.148%, against 0.079, 0.444, 0.039% and 0.148%. Its pulses are placed from its own probe run rather than from the null at test.

The trim used to sit at code 0 at tt and ss_hot, chosen by a secant through both sides of the pull (0.21 to 0.39 at tt). Judged by the weaker side, the widest code is kept instead, and the loop bench's presets take the same code through `test_trim`.

The bench no longer reports the pulser's power. With a pulse every 4 ring periods the pulser's supply current does not return to its quiet level between pulses, and scaled to one pulse a reference period it read 10% high at tt and 31% high at ff_cold. The loop run's power includes the pulser.

## Design failures

### Singular-matrix warnings in the operating point
Cause: the models always need gmin stepping here, and it printed singular-matrix warnings at MOS
capacitors with source and drain tied, at the injection switch with equal voltages on both sides, and
at other idle devices, which the runner treats as a failure. Fix: the pulser has no MOS capacitors
(ideal capacitors and driven dummy inverters instead), and the bench starts from initial conditions
with uic, setting the ring's nodes as the ring bench does and the buffers' self-biased inputs to vdd/2.

### Dummy clock load drew 65 uA
Cause: the dummy for the held master devices was one inverter with its two gates on ck and ckb, so both
devices conducted while ref was low. Fix: the dummy inverter is driven by ckb alone.

### Timestep too small at a trim change
Cause: breakpoints of the trim and reference sources landed within a rounding error of a time point.
Fix: the bench sets minbreak=1e-13.

### Timestep too small on s1n between pulses
Cause: trap stalled on s1n at ring edges, with 4 ps steps at tt (N = 18) and with 2 and 2.5 ps steps
in the frequency model runs at ff_cold. Fix: steps of at most 2.5 ps, trtol=1, reltol=1e-4 and a
100 Mohm shunt on every node. The runs also got about twice as fast, because trap stopped rejecting
steps. The shunts slow the ring by 0.03%, which the free run takes in, while 4 ps steps had moved the
crossings by up to 20 ps over 16 ns against 2.5 ps steps.

### Timestep too small at ff_cold
Cause: at ff_cold three of the four cases (N = 14 band 7, N = 18 bands 4 and 7) still stalled on s1n,
some before any pulse, most after singular-matrix warnings at the internal nodes of the ring's dummy
MOS capacitors (xring.nmloadn4n, xring.nmloadp2p, the buffer input loads on stages 2 and 4, whose
drain, source and bulk are tied). Steps of 2 and 1.5 ps, gmin=1e-10, abstol=1e-10 and xmu=0.4 each
failed on at least one of the stalled decks. The same decks, with only those eight devices turned into
inverters with a floating output, all ran (/tmp/lynlock-runs/pulser2/ffrep4 and ffrep5, inv.sp).
Fix: the ring's buffer-input dummies became copies of the buffer's input stage (capacitor, bias resistor and
self-biased inverter), which removed the warnings, and the stall that remained is the next entry.

### Timestep too small at ff_cold with the dummies changed
Cause: with the ring's dummy loads turned into buffer inputs, the band 0 frequency model run at ff_cold
still stalled 2.42 ns in, named on s1n, with no source edge or breakpoint near. The bench's two divider
flops, which stand for the divider's clock load, had bare outputs qa and qb. A q that floats high
between clock edges then has only junction capacitance, clock feedthrough lifted it to 0.98 V against
a 0.735 V supply, and trap stalled at the next clock edge. The same deck ran to its end with the flops
removed, and with 0.15 fF on each q both at trtol=1 and at the default trtol, where the bare deck had
stalled at 0.82 ns (/tmp/lynlock-runs/betaff/repro). Fix: qa and qb carry their wire load as in the divider. ff_cold now
runs to the end (`python3 benches/beta_bench.py --corner ff_cold --dir /tmp/lynlock-runs/betaff/run1`,
β 0.19 to 0.28, trim code 1, 4.2 CPU minutes).

### Binary trim capacitors gave unequal steps
Cause: an off capacitor still couples through its switch node, more for the small bits, so 0.23, 0.46
and 0.92 fF gave steps of 1.5, 3.8 and 9 ps. Fix: capacitors fitted on the measured steps.

### Code 0 gave a runt pulse
Cause: with 0.3, 0.52 and 0.87 fF and 1.4 fF on the slow stop stage, code 0 was 6 ps wide at tt and the
gate fell only to 87% of the supply at tt and 52% at ff, 25 C. At ff it did not cross half supply and
the bench found no pulse. Codes 3 to 7 also gave nearly the same β (0.47 at tt), so the top of the range
was wasted. Fix: half the trim capacitors (0.15, 0.26 and 0.435 fF) and 0.95 fF on the slow stage.
Widths now run 14 to 29 ps at tt in steps of about 2 ps, and 8.5 ps at ff_cold is still a full swing.

### Marker followed the pulse centre when the widths moved
Cause: the smaller stop-line load moved the pulse centre 7 ps earlier at tt (13 ps at ss_hot, 3 ps at
ff_cold), while the marker copy has no trim loads and stayed. Fix: the marker's RC went from 16 to
13 kohm, which restores the marker against the centre within 3 ps at all three corners.

### The injection response is one-sided
Cause: the null sits 2 to 3 ps before the pulse centre. For crossings later than the null the pull is
steep, but for earlier crossings it is flat at 1 to 2 ps a cycle and reverses about 25 ps before the
centre, and a wider pulse moves the null earlier. Fix in the bench: the trim run goes from narrow to
wide codes so that every code finds the ring on its steep side, the reference runs 3 ps a cycle ahead,
and β is a secant through all pulses of a group.

### Null window dropped the steep pulse
Cause: the line fit kept only the pulses within a twelfth of a period of its running null estimate.
The secant across the one-sided response put the estimate early, the pulse on the steep side fell out,
and two pulses were left. Fix: the line goes through every pulse of the group, and the bench raises if
any of them is more than an eighth of a period from the null.

### First pulse landed 11 ps off
Cause: the schedule placed the reference source's ramps, but the pulse-centre delay it used was counted
from ref's half-supply crossing, which comes 11 ps after the ramp starts (half the 20 ps edge and the
source's RC). Fix: the centre delay is counted from the source ramp.

### fb follows the phase at half rate
Cause: the divider is clocked by the injected stage, and the short holds that stage's crossing, so fb
moves only 0.4 to 0.7 ps for each ps of phase error at tt and hardly at all with wide pulses at
ss_hot. The first fb edge of a run also comes from an arbitrary flop state. Fix: the offset at the null
comes from a line through fb minus ref_mark against phase, without the first pulse, and the bench raises
if that line's slope is not between 0.1 and 2.

### A start-up drift read as a shift
Cause: the divider buffer's inputs started at half supply while stage 1 starts at the top of its
swing, so the coupling capacitors set them about 0.17 V off and they settled through the 1 Mohm bias
resistors for some 5 ns. The ring's period moved by 0.1% meanwhile (222.87 to 222.67 ps at tt, N = 18,
band 2). In the free run of that case, with no pulse at all, the fits on either side of the first
pulse's place read a shift of +0.26 ps. The first pulse is the one at the null, so the null came out
about 0.5 ps late and β_late 0.01 to 0.04 high. Fix: the divider buffer's inputs start by 0.9 of stage
1's swing, as the ring's dummy buffer inputs do. The same free run then moves 0.014 ps in period over
3.5 ns and reads +0.015 ps (the CI run's deck with only those two initial conditions changed, in
/tmp/lynlock-runs/betacost/exp).

### Frequency model segment too short for band 4
Cause: with 0.75 ns segments, band 4 at 0.27 V (444 ps at tt) left 3 crossings after the step had
settled, and the fit needs 4. Fix: each segment lasts 0.75 ns plus 0.15 ns a band code. At the ss test
conditions band 4 at 0.27 V runs at 672 ps and again left 3 crossings. Segments long enough for that
everywhere would take the ff_cold bench past its budget, so a band whose fit fails runs once more with
every segment twice as long.

### Pulser power read high with pulses a few periods apart
Cause: the pulser's supply current does not return to its quiet level within a 4-period gap, so the
quiet current taken from the run was too high. Scaled to one pulse a reference period, the power read
5.75 against 5.26 uW at tt and 8.04 against 6.13 uW at ff_cold. Fix: the bench no longer reports it.

### Null placed across the bend of the pull
Cause: with six pulses a case, the first pulse landed 4.7 ps late of the null at ss_hot (N = 18,
band 0), because the null at the corner is 2 to 3 ps earlier than at test, from where the pulses are
placed. The null then lay between that pulse and the 24th early step, 10.6 ps apart, and the line
between them crosses the flat early side and the steep late side. It put the null 2.7 ps early, and
β_late came out 0.10 low and β_early 0.05 high against the CI run. The same happened at tt for N = 18,
band 1 with a 9.5 ps gap. Fix: a case whose null lies between pulses more than a 32nd of a period
apart gets two more pulses a 96th of a period either side of it, in a second run after the same
free run. At ff_cold the gaps were 3.7 to 3.8 ps and no case needs it.

The refined null at ss_hot (N = 18, band 0) was -10.4 ps from the pulse centre, where the CI run's
deck rerun with the divider buffer's start fixed gives -10.0 ps and the CI run -8.7 ps. The steps had
still landed 3.7 ps late of their targets, so the 16th early step sat at -11.5 ps instead of -13.9 ps
and gave β_early 0.136, where the fixed deck gave 0.072. Fix: a case whose measured null lies more than
a 64th of a period from the null it was placed from runs again from the measured null.

## What the loop must know

- β is not symmetric. A ring that runs fast by more than the early hold range (0.03 to 0.05%, 1 to 2 ps a
  reference cycle) is not held by the pulses and slips, so the fine-code path must correct a fast ring early.
- fb moves only about half as fast as the ring's phase near the null, so the window detector sees a
  phase error at about half its size, and the window's centre sits t_off away from the null
  (`t_off_ps`, mean over the corner's cases, with `t_off_max_ps` the largest).
- The loop bench's own case at N = 18 (`loop_params.measure`) puts the detector's window at these places in ring
  phase, which set where its spur run rests (doc/loop_bench.md, "Spur run"):

  | corner | marker slope | δ (ps) | t_off (ps) | slow edge (ps) |
  |---|---|---|---|---|
  | tt | 0.482 | 11.9 | 7.3 | 19.2 |
  | ss_hot | 0.525 | 14.8 | 19.0 | 33.7 |
  | ff_cold | 0.650 | 6.5 | 0.6 | 7.0 |

  Each row is from `python3 benches/loop.py --corner C` by hand.
- The bench reports the marker offset as `pulser_window_offset_ps`, because `window_offset_ps` belongs
  to the PFD bench and the block bench set refuses a figure name used twice.
- ref_mark rises 117 ps (tt), 170 ps (ss_hot) and 83 ps (ff_cold) after ref.
