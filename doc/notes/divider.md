# Divider

The divider counts the buffered clock of ring stage 1 and gives one rising edge on `fb` every N clock cycles, N = 14 + nsel. It is a pulse-swallow divider of true single-phase clock (TSPC) flip-flops: a 2/3 prescaler on a gated copy of `clk` (`pclk`), a seven-state Johnson counter on the prescaler output, and a master-slave flip-flop on `clk` that retimes the counter output. A release latch and clock gate hold every state of the divider while rstb is low and start it again on a clk edge.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| clk | in | CMOS | rising edge counts; load is 12 fins of gate (release latch and the retime flop) plus wire |
| nsel0, nsel1, nsel2 | in | CMOS, static | N - 14 in binary, nsel0 the LSB; codes 5 to 7 give 19 to 21 and are refused by the logic; change only while rstb is low |
| rstb | in | CMOS | low holds the divider in the state that follows an fb edge, with fb low; the release may be asynchronous; 3 fins of gate |
| fb | out | CMOS | rising edge one clk-to-fb delay after a clk rising edge; drives about 2 fF |
| vdd, vss | supply | | |

## Operation

The prescaler flops `xa` and `xb` hold (qa, qb) and step 10, 01, then 10 again when `mc` is low (divide by 2) or 00 and 10 when `mc` is high (divide by 3). A static AOI21 in front of `xa` computes the next qa. `mc` is sampled only in state 01, two clk cycles after qa rises, so the counter and the decode have about two clk periods to settle. `pclk` follows clk by four gate delays (20.7 ps at tt).

The counter advances on every rising edge of qa (`cclk`). Its seven states (c3 c2 c1 c0) are 0000, 0001, 0011, 0111, 1110, 1100 and 1000, fed back by c0 = NOR(c2, c3), and it returns to its cycle from any illegal state. The flops invert, so odd stages hold the complement. The decode sets `mc` high in the four states with c3 low when nsel2 is set, in the two with c3 and c2 high when nsel1 is set, and in 1000 when nsel0 is set. A counter state lasts 2 clk cycles, or 3 with `mc` high, so a counter cycle is 14 + nsel clk cycles.

`fb` is c1 retimed on `clk` and gated by `armed`. It is high for three counter states and low for four, so both levels last at least 6 clk cycles (0.40 ns at 14.6 GHz). Because `fb` is resampled on `clk`, its rising edge has the same delay after a clk edge for every N, the first edge after a release included.

## Reset

While rstb is low the divider rests in the state that follows an fb rising edge: prescaler 01, counter 0011, `armed` low and fb low. The clock reaches the prescaler from the second clk rising edge after the release, so the first fb edge is launched N clk edges after the first clk rising edge after the release, as every later one is N edges after the one before. In lock the release comes about 80 ps before the clk edge that lines up with the reference, because the logic's delay from the reference edge to rstb is shorter than the marker's delay to the PFD, so the first fb edge meets the marker of the next reference edge.

Every state is held statically, so rstb can stay low for any time with clk running or stopped. rstb low clears the release latches at once and the clock gate holds `pclk` low. The stopped flops leave only their outputs floating, and one-fin devices gated by `run` and `held` (buffered copies of `gate`) hold those at an = 1, qb = 1 and o3 o2 o1 o0 = 0 1 1 0, each on a node that its own stage has released. `divider_retime_reset` holds its master node high and its slave node low. The retime input is c1 AND `armed` AND `run`, where `armed` is a NAND latch that `run` clears and c1 low sets, so fb stays low through the counter's first pass and rises at the next 0011.

The release latch (`rel`) is open while clk is low, and two more latches pass it to `gate` one clk cycle later, so the first `pclk` edge comes with the second clk rising edge after the release in either phase. A release in a short window before a clk rising edge waits one whole cycle, so fb comes one clk cycle later, still on a clk edge with the same delay. Where the release keeps one phase to clk, as at a warm entry into injection, that phase decides once for every entry whether the first fb edge comes N or N + 1 clk edges after the release.

The window was measured by hand with a short script that releases ten copies of the bench's buffer and divider at offsets from one clk edge (clk as in the counting runs at vctrl = 0.23 V). That was before the two latches that add the cycle, which load the release latch by one more inverter, and the window was not measured again.

| corner, clk | N | release before the edge that still counts | release that waits one cycle | first pclk edge nearest the window, delay after clk (normal) |
|---|---|---|---|---|
| tt, 7.964 GHz | 14, 18 | 19.7 ps, 17.7 ps | 15.7 ps, 17.2 ps | 31.0 ps (20.7 ps) |
| ss_hot, 5.005 GHz | 14, 18 | 25.2 ps, 25.7 ps | 24.7 ps, 21.7 ps | 47.1 ps (29.5 ps) |
| ff_cold, 14.575 GHz | 14, 18 | 12.7 ps, 13.7 ps | 12.2 ps, 11.7 ps | 26.0 ps (16.4 ps) |

The window is the last 12.5 ps (ff_cold), 17.5 ps (tt) or 25 ps (ss_hot) before a clk rising edge. Near its start the first `pclk` edge comes up to 18 ps late and shorter by as much, which only delays the prescaler's first step. No release tried gave another count or fb delay.

The held state was also run by hand as an operating point (one divider, rstb at 0 V, clk held at 0 V and at vdd, every N). At tt, ss_hot and ff at 125 °C and 0.665 V every node converged within 10% of a rail in the state above. At ff_cold the whole divider did not converge, although each flop alone did, so that corner is covered by the transient runs alone.

## Retime flip-flop

`divider_retime_reset` (ports `d clk run held q vdd vss`) is a non-inverting C2MOS master-slave flip-flop with a local clock inverter, a two-inverter output stage and the two holds of the reset, which add one fin of drain to the slave node. A TSPC flop's output dips at each clock edge while it holds a high level, which would put false rising edges on `fb`. The beta bench clocks this flop with run high and held low as the feedback path that ref_mark stands for, and the pulser's marker copies its transistors.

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

The blocks bench benches the divider up to the fastest band a search can probe, band 0 at the preset vctrl from the ring bench's band table plus 10% (`divider_probe_ghz`). Five dividers (N = 14 to 18) are clocked through a copy of the buffer from a differential sine that swings from the preset vctrl to vdd through 2 kΩ, with `fb` loaded by 2 fF. If any N miscounts at the probe, the bench checks 3.5 GHz and halves the gap four times in log frequency, and `divider_max_ghz` is the highest frequency at which every N counted exactly N. Every N is also counted at 3.5 GHz, except with wire loads doubled, where no row reads that count and the runs count at the probe alone (`div_count_low_ghz`). One divider at N = 18 and 4.5 GHz gives delay and power (`path_delay`) and must count 18, and the loop bench runs it alone for its loop delay.

Each divider's rstb (1 kΩ, 20 ps edge) is released in the third clk cycle, a quarter or five eighths of a period after a clk rising edge in turn, swapped at 3.5 GHz so that each N is released with clk high and low. Each run counts over the one interval between the first two fb edges. `div_first_edge_ok` is 1 only when, in every run that counted, the first edge (`div_first_edge_cycles_nNN`) and the next (`div_next_edge_cycles_nNN`) came N clk edges apart at every N and every release came within 0.1 of a period of its aim.

The table is from `python3 benches/divider_bench.py --corner CORNER --dir DIR --probe-ghz F --vctrl 0.23`, with F = 7.964, 5.005 and 14.575 GHz at tt, ss_hot and ff_cold (band 0 at 0.23 V with 10% added, which the bench raises by 10% again), run by hand on the divider as committed.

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

Every N counted at the probe at every corner, so no bisection ran and `divider_max_ghz` is a lower bound of the divider's limit, and the search may probe every band at vctrl = 0.23 V. With an ideal clock of 15 ps edges, a hand run of one divider at N = 15 on the netlist before the present reset counted at every frequency tried up to 9 GHz at ss_hot and ff_cold, so the prescaler is not the limit there. Against that divider, the clk-to-fb delay is within 0.2 ps, `div_in_to_fb_ps` is 0.1 to 1.3 ps shorter, and the power is 5.6 to 7.4 µW higher, because it now includes the prescaler's clock, which the clock gate drives, and the gate's inverters.

The crossings were run once by hand with a hand-made header (`SIGNOFF_HEADER=HEADER python3 benches/divider_bench.py --corner CORNER --dir DIR --probe-ghz F --vctrl 0.23`): ss at -40 °C and 0.665 V with ss_hot's passives and F = 4.5455 GHz, and ff at 125 °C and 0.665 V with ff_cold's passives and F = 7.24 GHz.

| figure | ss, -40 °C | ff, 125 °C, 0.665 V | unit |
|---|---|---|---|
| divider_probe_ghz | 5.000 | 7.964 | GHz |
| div_count_ok, div_first_edge_ok (probe and 3.5 GHz) | 1, 1 | 1, 1 | |
| div_clk_to_fb_ps | 38.82 | 26.70 | ps |
| div_in_to_fb_ps | 77.50 | 56.35 | ps |
| div_power_uw | 12.88 | 14.39 | µW |

The counting runs last 36 clk cycles at N = 18, against 16 cycles of reset and 30 after the release before the present reset. Decks of the bench before and after it, run side by side by hand at tt and ff_cold before the two latches were added, took 9 to 16% fewer iterations but 12 to 27% more analysis time, because an iteration takes 33 to 38% longer with 830 transistors in the deck against 600.

## Design notes

### Logic inside the prescaler flop's input stage miscounted
The first prescaler merged the AOI21 into the TSPC flop's input stage and divided by 11 instead of 14 at tt. Cause: while clk was high the charge between the series NMOS lifted the floating input node to 0.3 V and partly discharged the second stage, and qa's own feedback raced the second stage's evaluation. Fix: the AOI21 is a separate static gate in front of a plain TSPC flop, which puts two gate delays in the self-feedback.

### Operating point did not converge
Cause: the TSPC nodes float while the clock stands still, and the flop loops have several DC solutions. Fix: the bench starts from rest (`uic`) with the buffer's coupling nodes at their expected bias, and fb is checked low from the end of the first clk cycle to the release. The held state now converges at every corner tried except ff_cold (Reset).

### Time step collapsed at ff_cold
At ff_cold and 3.5 GHz with a 5.7 ps step (50 a cycle) ngspice stopped with "timestep too small" just after a buffer edge, whatever the method, iteration limit or tolerances. Cause: not found. Fix: a 3 ps count step and a 2.5 ps delay step, each repeated finer if ngspice aborts. Steps of 4.5 and 6 ps on the 3.5 GHz count (a short script calling `divider_bench.simulate`) moved the clock-to-fb delay by 0.2 to 1.7 ps at tt and ss_hot and aborted before 0.6 ns at ff_cold, so the 3 ps step stands.

### Reset left the prescaler running
Cause: the first reset forced only the counter's feedback low, so the counter flushed to 0000 while the prescaler ran, and after a release asynchronous to clk the first fb edge came after two counter states: 5 clk edges at N = 14 and 18 and 4 at N = 15 to 17 in the bench's counting runs at vctrl = 0.23 V, so a warm entry started about a nanosecond off. The flops' nodes also floated while the clock stood still. Fix: the release latch and clock gate, the one-fin holds and `armed` (Reset). `div_first_edge_ok` reads the first edge at every N, and a test of that reading fails on the first edges above.
