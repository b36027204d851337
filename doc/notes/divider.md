# Divider

The divider counts the buffered clock of ring stage 1 and gives one rising edge on `fb` every N clock cycles, N = 14 + nsel. It is a pulse-swallow divider built from true single-phase clock (TSPC) flip-flops: a 2/3 prescaler on a gated copy of `clk` (`pclk`), a seven-state Johnson counter on the prescaler output, and a master-slave flip-flop on `clk` that retimes the counter output. A release latch and clock gate hold every state of the divider while rstb is low and start it again on a clk edge.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| clk | in | CMOS | rising edge counts; load is 12 fins of gate (release latch and the retime flop) plus wire |
| nsel0, nsel1, nsel2 | in | CMOS, static | N - 14 in binary, nsel0 the LSB; codes 5 to 7 give 19 to 21 and are refused by the logic; change only while rstb is low |
| rstb | in | CMOS | low holds the divider in the state that follows an fb edge, with fb low; the release may be asynchronous; 3 fins of gate |
| fb | out | CMOS | rising edge one clk-to-fb delay after a clk rising edge; drives about 2 fF |
| vdd, vss | supply | | |

## Operation

The prescaler flops `xa` and `xb` hold the state (qa, qb) and step 10, 01, then 10 again when `mc` is low (divide by 2) or 00 and 10 when `mc` is high (divide by 3). The AOI21 in front of `xa` computes the next qa from qa, qb and mc as a static gate. `mc` is sampled only in state 01, two clk cycles after qa rises, so the counter and the decode have about two clk periods to settle. The prescaler runs on `pclk`, which follows clk by four gate delays (20.7 ps at tt).

The counter advances on every rising edge of qa (`cclk`). Its seven states, with c0 the first stage, are 0000, 0001, 0011, 0111, 1110, 1100 and 1000 (c3 c2 c1 c0), fed back by c0 = NOR(c2, c3). The flops invert, so odd stages hold the complement. The decode sets `mc` high in the four states with c3 low when nsel2 is set, in the two states with c3 and c2 high when nsel1 is set, and in the one state 1000 when nsel0 is set. Each counter state lasts 2 clk cycles, or 3 with `mc` high, so a full counter cycle is 14 + nsel clk cycles. The Johnson counter returns to its cycle from any illegal state.

`fb` is c1 retimed on `clk`, gated by `armed` as described under Reset. It is high for three counter states and low for four, so both levels last at least 6 clk cycles (0.40 ns at 14.6 GHz). Because `fb` is resampled on `clk`, its rising edge has the same delay after a clk rising edge for every N, the first edge after a release included.

## Reset

While rstb is low the divider rests in the state that follows an fb rising edge: prescaler 01, counter 0011, `armed` low and fb low. The clock reaches the prescaler from the second clk rising edge after the release, so the first fb edge is launched N clk edges after the first clk rising edge after the release, as every later one is launched N edges after the one before. In lock the release comes about 80 ps before the clk edge that lines up with the reference, because the logic's delay from the reference edge to rstb is shorter than the marker's delay to the PFD, so the first fb edge meets the marker of the next reference edge.

Every state is held statically, so rstb can stay low for any time with clk running or stopped at either level. The release latches are cleared at once by rstb low in either clock phase, and the clock gate then holds `pclk` low. With `pclk` low the prescaler flops, and with `cclk` low the counter flops, drive their input and precharge nodes from static gates and leave only their outputs floating. One-fin devices gated by `run` and `held` (buffered copies of `gate`) hold those outputs at an = 1, qb = 1 and o3 o2 o1 o0 = 0 1 1 0. They never fight a flop, because each holds a node that its own stage has released. `divider_retime_reset` holds its master node high and its slave node low in the same way, and its input is low because `armed` and `run` are.

The held state has c1 high, so the retime input is c1 AND `armed` AND `run`. `armed` is a NAND latch that `run` clears and c1 low sets, so fb stays low through the counter's first pass through 0011, 0111 and 1110 and rises at the next 0011, N clk edges after the release. The `run` input of the gate keeps a counter output forced high at the entry into the hold from reaching fb.

The release latch (`rel`) is open while clk is low, and two more latches, open while clk is high and then while clk is low, pass it on to `gate` one clk cycle later. A release while clk is high waits for the next clk falling edge, and a release while clk is low passes at once, so in both cases the first `pclk` edge comes with the second clk rising edge after the release. `gate` changes only while clk is low, half a cycle before the clock edge that it lets pass. A release in a short window before a clk rising edge does not reach the latch in time and waits one whole cycle, so fb then comes one clk cycle later, still on a clk edge and with the same delay. The window was measured by hand, before the two latches that add the cycle were placed after the release latch, with a short script that releases ten copies of the bench's buffer and divider at offsets from one clk edge, with clk as in the counting runs at vctrl = 0.23 V. The added latches load the release latch by one more inverter, and the window was not measured again:

| corner, clk | N | release before the clk edge that still counts | release that waits one cycle | first pclk edge nearest the window, delay after clk (normal) |
|---|---|---|---|---|
| tt, 7.964 GHz | 14, 18 | 19.7 ps, 17.7 ps | 15.7 ps, 17.2 ps | 31.0 ps (20.7 ps) |
| ss_hot, 5.005 GHz | 14, 18 | 25.2 ps, 25.7 ps | 24.7 ps, 21.7 ps | 47.1 ps (29.5 ps) |
| ff_cold, 14.575 GHz | 14, 18 | 12.7 ps, 13.7 ps | 12.2 ps, 11.7 ps | 26.0 ps (16.4 ps) |

The window is therefore the last 12.5 ps (ff_cold), 17.5 ps (tt) or 25 ps (ss_hot) before a clk rising edge, and releases at or after the edge (0.3 and 4.3 ps were run) count normally. Within about 1 ps of the window's start the first `pclk` edge comes up to 18 ps late and its high level is shorter by as much (90 ps of 108 ps at ss_hot, 28 ps of 38 ps at ff_cold), which only delays the prescaler's first step. No release tried, in 0.5 ps steps near the window's start and 4 ps steps elsewhere, gave another count or another fb delay. A release on an exact balance point of the latch can still take longer to resolve, which is a metastability of the usual kind. Where the release keeps one phase to clk, as at a warm entry into injection with the ring locked to the reference, that phase decides once for every entry whether the first fb edge comes N or N + 1 clk edges after the release.

The held state was also checked as an operating point by hand (one divider, rstb at 0 V, clk held at 0 V and at vdd, every N). At tt, at ss_hot and at ff at 125 °C and 0.665 V every node of the divider converged within 10% of a rail in the state above. At ff_cold ngspice did not converge on an operating point of the whole divider, although each flop alone converged, so that corner is covered by the transient runs alone. The divider before this reset did not converge at tt either.

## Retime flip-flop

`divider_retime_reset` (ports `d clk run held q vdd vss`) is a C2MOS master-slave flip-flop with a local clock inverter and a two-inverter output stage, non-inverting, with the two holds of the reset, which add one fin of drain to the slave node. A TSPC flip-flop was not used here because its output dips at each clock edge while it holds a high level, which would put false rising edges on `fb`. The beta bench clocks it with run high and held low as the feedback path that ref_mark stands for, and the pulser's marker copies its transistors.

## Sizes

| part | devices | reason |
|---|---|---|
| prescaler flops xa, xb | 2 fins | count at 14.6 GHz at ff_cold and 5 GHz at ss_hot |
| prescaler AOI21, qa inverter | 1 to 2 fins | static gate in the 2/3 loop |
| counter clock inverter | 3p / 2n fins | drives the sixteen clock gates of the counter |
| counter flops, feedback and decode | 1 fin, 2 fins in PMOS stacks | run at most at a third of clk |
| retime output inverter | 4p / 3n fins | drives fb into the PFD, logic and wire |
| release latch and keeper | 1 to 2 fins | light `gate` node, so that the window stays short |
| clock gate and pclk inverter | 2 fins, 4p / 3n fins | drives the sixteen clock gates of the prescaler |
| holds | 1 fin | hold nodes that no stage drives |
| armed latch and retime input gate | 1 fin, 2 fins in the NMOS stack | counter rate |

## Results

The blocks bench runs the divider after the ring and pump of the same run, because it is benched up to the fastest band that a band search can probe. That is band 0 at the preset vctrl, read from the ring bench's band table at the pump bench's preset, and the bench adds 10% (`divider_probe_ghz`). Five dividers (N = 14 to 18) are clocked through a copy of the buffer from a ring-like differential sine that swings from the preset vctrl to vdd through 2 kΩ. The bench tries the probe frequency first. If any N miscounts there, it checks 3.5 GHz and then halves the gap four times in log frequency, and `divider_max_ghz` is the highest frequency at which every N counted exactly N clock edges a period. Where the probe counts, the bench still counts every N at 3.5 GHz, the bottom of the range, except with wire loads doubled: no wire_scale = 2 row reads that count, so those runs count at the probe alone, and `div_count_low_ghz` prints the lowest frequency at which every N was counted (3.5 GHz, or the probe). One divider at N = 18 and 4.5 GHz gives delay and power (`path_delay`), and it must count 18 there too; the loop bench runs that one alone for its loop delay. `fb` is loaded with 2 fF, and nsel comes from the logic's levels.

Each divider has its own rstb, driven through 1 kΩ with a 20 ps edge, held low for two clk cycles and released in the third. The dividers alternate between releases a quarter and five eighths of a period after a clk rising edge (clk high and clk low), and the 3.5 GHz run swaps them, so each N is released in both phases when both frequencies run. Five eighths keeps the later release clear of the window at ff_cold, where three quarters falls 17 ps before the edge. Each run stops 100 ps after the clk edge that launches the second fb edge of N = 18, one clk cycle later than the intervals alone. It reads, for every N, the clk edges from the first clk edge after the rstb crossing to the first fb edge (`div_first_edge_cycles_nNN`), from there to the next (`div_next_edge_cycles_nNN`) and the phase of the release after the clk edge before it (`div_release_phase_nNN`), and prints them from the highest frequency that counted. `div_first_edge_ok` is 1 only when, in every counting run that counted, both are N at every N and every release came within 0.1 of a period of its aim. The counting itself is the interval between the two fb edges.

The table below is from `python3 benches/divider_bench.py --corner CORNER --dir DIR --probe-ghz F --vctrl 0.23`, with F = 7.964, 5.005 and 14.575 GHz at tt, ss_hot and ff_cold (band 0 at vctrl = 0.23 V with 10% added, which the bench raises by 10% again), run by hand on the divider as committed.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| divider_probe_ghz | 8.760 | 5.505 | 16.03 | GHz |
| divider_max_ghz | 8.760 | 5.505 | 16.03 | GHz |
| div_count_ok (probe and 3.5 GHz) | 1 | 1 | 1 | |
| div_first_edge_ok (probe and 3.5 GHz) | 1 | 1 | 1 | |
| div_first_edge_cycles_nNN, N = 14 to 18 | 14, 15, 16, 17, 18 | 14, 15, 16, 17, 18 | 14, 15, 16, 17, 18 | |
| div_next_edge_cycles_nNN, N = 14 to 18 | 14, 15, 16, 17, 18 | 14, 15, 16, 17, 18 | 14, 15, 16, 17, 18 | |
| release phases at the probe (N = 14, 16, 18 and 15, 17) | 0.241, 0.616 | 0.205, 0.580 | 0.318, 0.693 | period |
| div_clk_to_fb_ps (4.5 GHz) | 30.45 | 45.87 | 21.02 | ps |
| div_in_to_fb_ps (4.5 GHz) | 62.08 | 84.29 | 47.07 | ps |
| div_clk_to_fb_spread_ps (both counting runs, first and second fb edges) | 0.201 | 0.092 | 0.391 | ps |
| div_fb_pulse_min_ns | 0.675 | 1.074 | 0.367 | ns |
| div_power_uw (N = 18, 4.5 GHz) | 15.11 | 14.23 | 17.08 | µW |

Every N counted at the probe frequency at every corner, so no bisection ran, and `divider_max_ghz` is the probe frequency itself, a lower bound of the divider's limit. The search may therefore probe every band at vctrl = 0.23 V. In every counting run the first fb edge had the delay of the second within the spread above. Against the divider before this reset (30.4, 46.0 and 21.0 ps, at its own preset vctrl of 0.2317, 0.2034 and 0.2629 V), the clk-to-fb delay is within 0.2 ps. The clock input now carries the release latches and the gate delay instead of the prescaler flops, and `div_in_to_fb_ps` is 0.1 to 1.3 ps shorter than the 62.8, 84.4 and 48.4 ps before. The divider's power is 5.6 to 7.4 µW higher than before (8.89, 8.67 and 9.64 µW), as it now includes the prescaler's clock, which its own clock gate drives and the buffer drove before, and the gate's inverters, which switch on every clk edge.

The counting runs keep the 3 ps maximum step. Read against the divider before this reset, whose first fb edge came 4 to 5 clk edges after the release and whose runs held rstb for 16 cycles and ran 12 cycles plus one interval after the release, they are shorter in time points, but the reset adds 46 transistors to each of the five dividers and the time of a Newton iteration grows with the device count. The table gives ngspice's counts for the same bench decks, each old deck run beside its new one at the same time on the same machine (the old decks from the bench before this reset with the same probe and vctrl), measured before the two latches that add the release's cycle and 28 transistors a divider:

| run | iterations, before and after | time points, before and after | analysis time, before and after |
|---|---|---|---|
| tt, 7.964 GHz | 7775, 7105 | 1945, 1690 | 72.0 s, 91.1 s |
| tt, 3.5 GHz | 15227, 13642 | 4401, 3761 | 142.3 s, 173.4 s |
| ff_cold, 14.575 GHz | 6489, 5473 | 1097, 962 | 60.0 s, 67.1 s |
| ff_cold, 3.5 GHz | 15782, 14229 | 4411, 3764 | 153.3 s, 183.7 s |

The runs now last about three clk cycles before the release and the first interval and the next after it (36 cycles for N = 18), against 16 and 30 cycles before, so the time points fall by 12 to 15% and the iterations by 9 to 16%. The analysis time rises by 12 to 27%, as an iteration takes 33 to 38% longer with 830 transistors in the deck instead of 600. Half of the old cost is out of reach for these runs at a 3 ps step, because the two intervals of N = 18 alone are 78% of the old run's length.

The crossings were run once by hand with the same bench and a hand-made header in `SIGNOFF_HEADER` (`SIGNOFF_HEADER=HEADER python3 benches/divider_bench.py --corner CORNER --dir DIR --probe-ghz F --vctrl 0.23`): ss at -40 °C and 0.665 V with ss_hot's passive scales and F = 4.5455 GHz, and ff at 125 °C and 0.665 V with ff_cold's passive scales and F = 7.24 GHz. The figures in parentheses are from the divider before this reset, on an older netlist, with top frequencies of 5 and 6 GHz.

| figure | ss, -40 °C | ff, 125 °C, 0.665 V | unit |
|---|---|---|---|
| divider_probe_ghz | 5.000 | 7.964 | GHz |
| div_count_ok (probe and 3.5 GHz) | 1 | 1 | |
| div_first_edge_ok (probe and 3.5 GHz) | 1 | 1 | |
| div_clk_to_fb_ps | 38.82 (39.6) | 26.70 (27.1) | ps |
| div_in_to_fb_ps | 77.50 (78.1) | 56.35 (56.8) | ps |
| div_power_uw | 12.88 | 14.39 | µW |

With an ideal clock of 15 ps edges, a hand run of one divider at N = 15 on the netlist before this reset counted correctly at every frequency tried up to 9 GHz at ss_hot and ff_cold, so the prescaler is not the limit there.

## Design notes

### Logic inside the prescaler flop's input stage miscounted
The first prescaler merged the AOI21 into the input stage of the TSPC flop. It divided by 11 instead of 14 at tt. Cause: while clk was high, qb turned on the series NMOS and the charge on the node between the two series devices lifted the floating input node to 0.3 V, which partly discharged the second stage. qa's own feedback into that stage also raced the second stage's evaluation. Fix: the AOI21 became a separate static gate in front of a plain TSPC flop, which puts two gate delays in the self-feedback.

### Operating point did not converge
The bench's DC operating point failed at some corners, with or without rshunt. Cause: the TSPC nodes float while the clock stands still, and the flop loops have several DC solutions. Fix: the bench starts from rest (`uic`) with the buffer's coupling nodes set to their expected bias. With the present reset the divider converges on its held state at every corner tried except ff_cold (see Reset), but the whole bench deck still starts from rest, and fb is checked low from the end of the first clk cycle to the release.

### Time step collapsed at ff_cold
At ff_cold and 3.5 GHz, with a maximum step of 5.7 ps (50 a cycle), ngspice stopped with "timestep too small" at the same time point whatever the integration method, iteration limit or tolerances. Cause: not found. The run fails just after a buffer edge, and it passes with a maximum step of 3 ps or less. Fix: the counting runs use a 3 ps maximum step at every frequency and the delay run 2.5 ps, and each is repeated at a finer step if ngspice aborts. A later try to save time on the 3.5 GHz count (five dividers, two intervals, by hand through a short script calling `divider_bench.simulate` with one step) with 4.5 and 6 ps steps counted right at tt and ss_hot but moved the clock-to-fb delay by 0.2 to 1.7 ps, and at ff_cold both stopped with "timestep too small" before 0.6 ns, so the 3 ps step stands.

### Reset left the prescaler running
The first reset forced only the counter's feedback low, so the counter flushed to 0000 within 12 clk cycles while the 2/3 prescaler kept running. After a release, which the logic makes on a ref_clk edge asynchronous to clk, the counter restarted from 0000 at whatever phase the prescaler had, and the first fb edge came after two counter states. In the counting runs of that bench at vctrl = 0.23 V (tt at 7.964 and 3.5 GHz, ff_cold at 14.575 GHz) it came 5 clk edges after the release at N = 14 and 18 and 4 at N = 15 to 17, never N, so a warm entry into injection started about a nanosecond off. The flops' nodes also floated while the clock stood still. Cause: the reset acted on one input of the counter instead of on the divider's state. Fix: the release latch and clock gate stop the prescaler's clock, one-fin holds keep every floating output in the state that follows an fb edge, and `armed` keeps fb low through the first high phase of c1, as described under Reset. `div_first_edge_ok` in the bench reads the first edge at every N, and a test of that reading shows that it fails on the first edges above.
