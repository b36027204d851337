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

The 13 kohm is set so that fb (the real buffer and divider_retime, clocked by the ring) meets ref_mark
when the ring's stage-1 crossing sits at the injection null. ref_mark rises 117 ps after ref at tt,
170 ps at ss_hot and 83 ps at ff_cold (`mark.py`, pulser alone, code 0). The real buffer's delay follows
the ring's slope, so the offset moves by about 5 ps between the ends of the vctrl window and between
N = 14 and 18, and no replica without a vctrl input can follow that.

## Injection strength

The bench runs the ring with its loop loads (pulser, both buffers, the divider's clock load and the
retime flop) at a band and vctrl that give N times the reference, and fires the pulser every N ring
periods. A free run gives the ring's period and phase first. When the frequency model misses N f_ref
by more than 1.5%, vctrl is moved once along the model's slope and the free run repeated. The phase of
stage 1 before and after each pulse comes from a least-squares grid through its crossings on either
side, so every pulse gives its phase error against the pulse centre and the shift it caused.

Every pulse is planned to land at a target phase from the null, in shares of a ring period. A pulse carries the ring's phase forward by its shift, so the next reference edge is placed from the shift that guessed strengths (0.15 early, 0.35 late) would give, and each pulse's real phase and shift are measured afterwards. The null is where the pull turns from delaying the ring to advancing it, on the line between the two pulses on either side of it. β of a step is the share of its phase error that one pulse removes, taken separately for early and late steps. The hold range of a side is the largest shift that a pulse on that side gave, over N ring periods, which is the relative frequency error that the pulses alone can hold there. The pull reverses about 25 ps before the pulse centre, so no early step goes beyond a 16th of a period, and a pulse whose shift exceeds a quarter period is reported as a slip.

The trim is chosen as at test by `test_trim(folder, corner)`: 25 C, 0.70 V, the corner's own process, N = 16, the band whose point is nearest mid-window, and codes 0, 1, 3 and 7 in one run, from narrow to wide. Each code gets a pulse at the null and steps of a 24th of a period on both sides. A code is judged by its weaker side, β is interpolated between the codes, and the code nearest 0.3 is kept among the codes up to the first that reaches 0.3, because β flattens and can fall again for the widest codes. When no code reaches 0.3 the strongest is kept. Every run computes its own trim.

`measure(folder, corner, data)` then runs N = 14 and 18 at the corner's own temperature and supply, in the bands that put vctrl nearest each end of the window. Each case has a pulse at the null and targets of a 48th, a 24th and a 16th of a period on each side. β_early and β_late of a case are the smallest over its 24th and 16th steps, `beta_min` and `beta_max` the extremes over both sides and every case, and `hold_early_min_pct` and `hold_late_min_pct` the smallest hold ranges. `data` receives every case's pull curve (phase from the null against shift), its β, hold ranges and marker line for the blocks bench.

Each column is `python3 benches/corner_parameters.py --corner CORNER`, which runs this bench with the final ring and pulser.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim code | 7 | 7 | 7 |
| β at test, early and late, codes 0, 1, 3, 7 | 0.12, 0.14, 0.17, 0.22 and 0.40, 0.36, 0.42, 0.46 | 0.15, 0.16, 0.18, 0.20 and 0.45, 0.38, 0.41, 0.39 | 0.09, 0.11, 0.14, 0.18 and 0.29, 0.31, 0.38, 0.45 |
| cases (N, band, vctrl in V) | 14: 4 at 0.201, 2 at 0.260; 18: 2 at 0.221, 1 at 0.258 | 14: 1 at 0.221; 18: 0 at 0.227 | 14: 7 at 0.251, 6 at 0.266; 18: 7 at 0.216, 4 at 0.266 |
| β_early, least and greatest | 0.118, 0.258 | 0.099, 0.230 | 0.050, 0.157 |
| β_late, least and greatest | 0.398, 0.558 | 0.437, 0.482 | 0.350, 0.492 |
| hold range early, least (%) | 0.052 | 0.039 | 0.033 |
| hold range late, least (%) | 0.138 | 0.115 | 0.118 |
| pulse width in the ring (ps) | 28.9 | 49.4 | 16.9 |
| null from pulse centre, mean (ps) | -1.7 | -6.7 | -0.2 |
| ref to ref_mark (ps) | 117.6 | 171.0 | 82.8 |
| marker meeting point minus null, mean and largest (`t_off_ps`, `t_off_max_ps`) | 1.8, 7.5 | 13.2, 20.0 | -1.9, 4.8 |
| pulser power (µW) | 5.3 | 5.0 | 6.1 |

The early side is the weak one at every corner. Its β is 0.05 to 0.26 and its hold range 0.03 to 0.08%, about one to two fine steps, so β_min misses the specification's 0.2 everywhere. The late side reaches 0.56 at tt (N = 18, band 1, high end of the window, a 16th-of-a-period step), above 0.5. No trim code meets both limits at every case. Code 7 has the strongest early side at the test conditions (0.22 at tt, 0.20 at ss and 0.18 at ff), and it is kept at every corner.

The trim used to sit at code 0 at tt and ss_hot, chosen by a secant through both sides of the pull (0.21 to 0.39 at tt). Judged by the weaker side, the widest code is kept instead, and the loop bench's presets take the same code through `test_trim`.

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

## What the loop must know

- β is not symmetric. A ring that runs fast by more than the early hold range (0.03 to 0.05%, 1 to 2 ps a
  reference cycle) is not held by the pulses and slips, so the fine-code path must correct a fast ring early.
- fb moves only about half as fast as the ring's phase near the null, so the window detector sees a
  phase error at about half its size, and the window's centre sits t_off away from the null
  (`t_off_ps`, mean over the corner's cases, with `t_off_max_ps` the largest).
- The bench reports the marker offset as `pulser_window_offset_ps`, because `window_offset_ps` belongs
  to the PFD bench and the block bench set refuses a figure name used twice.
- ref_mark rises 117 ps (tt), 170 ps (ss_hot) and 83 ps (ff_cold) after ref.
