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

Each group of pulses is one pulse at the expected rest point and then reference steps of plus and minus
a 24th of a period. β is minus the slope of a line through the group's shift against phase, and the
null is where that line crosses zero. The response is one-sided, so this line is a secant across the
steep and the flat side of the null. The reference runs 3 ps a cycle ahead of the ring, so that the
ring rests on the steep side.

The trim is chosen as at test by `test_trim(folder, corner)`: 25 C, 0.70 V, the corner's own process,
N = 16, the band whose point is nearest mid-window, and codes 0, 1, 3 and 7 in one run, from narrow to
wide. β is interpolated between them, and the code nearest 0.3 is kept among the codes up to the first
that reaches 0.3, because β flattens and can fall again for the widest codes. The result is kept in
the folder as trim.json and reused by `measure` while the header, the netlist and the bench are
unchanged. `measure(folder, corner)` then takes β at N = 14 and 18 at the corner's own temperature and
supply, in the bands that put vctrl nearest each end of the window.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| trim code | 0 | 0 | 1 |
| β at test (N = 16, mid-window, 25 C, 0.70 V) | 0.32 | 0.36 | 0.29 |
| β at test, codes 0, 1, 3, 7 | 0.32, 0.36, 0.42, 0.46 | 0.36, 0.38, 0.41, 0.41 | 0.25, 0.29, 0.36, 0.44 |
| β over N = 14, 18 and the window ends | 0.210 to 0.386 | 0.346 to 0.404 | 0.186 to 0.278 |
| pulse width in the ring | 14.5 ps | 23.9 ps | 10.2 ps |
| null from pulse centre | -2.4 ps | -2.2 ps | -3.0 ps |
| ref to ref_mark | 117.6 ps | 171.0 ps | 82.7 ps |
| fb minus ref_mark at the null, N = 16 mid-window at test | -0.1 ps | -2.2 ps | +1.4 ps |
| fb minus ref_mark at the null, mean and spread of the cases | -1.0 ps, 5.4 ps | -1.4 ps, 6.4 ps | -0.4 ps, 3.5 ps |
| window centre minus null (`t_off_ps`, largest) | 2.0 ps (6.1 ps) | 8.3 ps (22.4 ps) | 0.6 ps (3.3 ps) |
| pulser power | 5.3 uW | 5.0 uW | 6.1 uW |

Every column comes from `python3 benches/blocks.py --corner CORNER`, which runs this bench with the
final ring and pulser. At tt β ranges from 0.21 (N = 14, low end of the window) to 0.39 (N = 18, high
end), so the low end of the window at N = 14 sits just above the specification's minimum. At ff_cold the
low end of the window in band 7 gives 0.186 at N = 18 and 0.193 at N = 14, below the minimum. At ss_hot only one band reaches
each channel inside the vctrl window, so there is one case per N. The 100 Mohm shunts of the bench add
about 0.5 uW to the pulser power. With 1 Gohm shunts the same tt run gave 4.8 uW.

The trim sits at code 0 at tt and ss_hot, so the trim range only widens the pulse from there. A
shorter narrowest pulse would bring runts back at ff (see below).

The figures of the previous state (β of 0.27 to 0.38 at tt and 0.05 to 0.20 at ss_hot) are not
comparable. That bench placed its first pulse 11 ps off (see below), ran 4 ps steps that moved the
crossings by up to 20 ps, and fitted only the pulses within a twelfth of a period of its null guess.
The ss_hot β now clears 0.2 at N = 18 mostly because of the bench, not the design.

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

- β is not symmetric. A ring that runs fast by more than 1 to 2 ps a reference cycle is not held by the
  pulses and slips, so the fine-code path must correct a fast ring early.
- fb moves only about half as fast as the ring's phase near the null, so the window detector sees a
  phase error at about half its size, and the window's centre sits t_off away from the null
  (`t_off_ps`, mean over the corner's cases, with `t_off_max_ps` the largest).
- The bench reports the marker offset as `pulser_window_offset_ps`, because `window_offset_ps` belongs
  to the PFD bench and the block bench set refuses a figure name used twice.
- ref_mark rises 117 ps (tt), 170 ps (ss_hot) and 83 ps (ff_cold) after ref.
