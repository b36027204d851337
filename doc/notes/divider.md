# Divider

The divider counts the buffered clock of ring stage 1 and gives one rising edge on `fb` every N clock cycles, N = 14 + nsel. It is a pulse-swallow divider built from true single-phase clock (TSPC) flip-flops: a 2/3 prescaler on `clk`, a seven-state Johnson counter on the prescaler output, and a master-slave flip-flop on `clk` that retimes the counter output.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| clk | in | CMOS | rising edge counts; load is 23 fins of gate (two prescaler flops and divider_retime) plus wire |
| nsel0, nsel1, nsel2 | in | CMOS, static | N - 14 in binary, nsel0 the LSB; codes 5 to 7 give 19 to 21 and are refused by the logic |
| rstb | in | CMOS | low holds the counter at its start state, release may be asynchronous |
| fb | out | CMOS | rising edge one clk-to-fb delay after a clk rising edge; drives about 2 fF |
| vdd, vss | supply | | |

## Operation

The prescaler flops `xa` and `xb` hold the state (qa, qb) and step 10, 01, then 10 again when `mc` is low (divide by 2) or 00 and 10 when `mc` is high (divide by 3). The AOI21 in front of `xa` computes the next qa from qa, qb and mc as a static gate. `mc` is sampled only in state 01, two clk cycles after qa rises, so the counter and the decode have about two clk periods to settle.

The counter advances on every rising edge of qa (`cclk`). Its seven states, with c0 the first stage, are 0000, 0001, 0011, 0111, 1110, 1100 and 1000 (c3 c2 c1 c0), fed back by c0 = NOR(c2, c3). The flops invert, so odd stages hold the complement. The decode sets `mc` high in the four states with c3 low when nsel2 is set, in the two states with c3 and c2 high when nsel1 is set, and in the one state 1000 when nsel0 is set. Each counter state lasts 2 clk cycles, or 3 with `mc` high, so a full counter cycle is 14 + nsel clk cycles.

`fb` is c1 retimed on `clk`. It is high for three counter states and low for four, so both levels last at least 6 clk cycles (1.0 ns at 6 GHz). Because `fb` is resampled on `clk`, its rising edge has the same delay after a clk rising edge for every N.

## Reset

With rstb low the counter feedback is forced low, so zeros shift in and the counter reaches 0000 within four prescaler cycles (12 clk cycles). The prescaler keeps running. `fb` is low from then on. Only the feedback input sees rstb, so an asynchronous release costs at most one prescaler cycle and cannot leave an illegal state. The Johnson counter also returns to its cycle from any illegal state. nsel should change only while rstb is low.

## Retime flip-flop

`divider_retime` (ports `d clk q vdd vss`) is a C2MOS master-slave flip-flop with a local clock inverter and a two-inverter output stage, non-inverting. A TSPC flip-flop was not used here because its output dips at each clock edge while it holds a high level, which would put false rising edges on `fb`. The pulser can copy this subckt to build the replica delay of ref_mark.

## Sizes

| part | devices | reason |
|---|---|---|
| prescaler flops xa, xb | 2 fins | count at 6 GHz at ff_cold and 5 GHz at ss_hot |
| prescaler AOI21, qa inverter | 1 to 2 fins | static gate in the 2/3 loop |
| counter clock inverter | 3p / 2n fins | drives the sixteen clock gates of the counter |
| counter flops, feedback and decode | 1 fin, 2 fins in PMOS stacks | run at most at a third of clk |
| retime output inverter | 4p / 3n fins | drives fb into the PFD, logic and wire |

## Results

The blocks bench runs the divider after the ring and pump of the same run, because it is benched up to the fastest band that a band search can probe. That is band 0 at the preset vctrl, read from the ring bench's band table at the pump bench's preset, and the bench adds 10% (`divider_probe_ghz`). Five dividers (N = 14 to 18) are clocked through a copy of the buffer from a ring-like differential sine that swings from the preset vctrl to vdd through 2 kΩ. The bench tries the probe frequency first. If any N miscounts there, it checks 3.5 GHz and then halves the gap four times in log frequency, and `divider_max_ghz` is the highest frequency at which every N counted exactly N clock edges a period. Where the probe counts, the bench still counts every N at 3.5 GHz, the bottom of the range, except with wire loads doubled: no wire_scale = 2 row reads that count, so those runs count at the probe alone, and `div_count_low_ghz` prints the lowest frequency at which every N was counted (3.5 GHz, or the probe). One divider at N = 18 and 4.5 GHz gives delay and power (`path_delay`), and it must count 18 there too; the loop bench runs that one alone for its loop delay. `fb` is loaded with 2 fF, and rstb and nsel come from the logic's levels, rstb through 1 kΩ. By hand the bench runs as `python3 benches/divider_bench.py --corner CORNER --dir DIR --probe-ghz F --vctrl V`.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| band 0 at the preset vctrl (ring and pump benches of the run) | 7.17 | 5.17 | 10.72 | GHz |
| divider_probe_ghz | 7.89 | 5.69 | 11.79 | GHz |
| divider_max_ghz | 7.89 | 5.69 | 11.79 | GHz |
| div_count_ok | 1 | 1 | 1 | |
| clock swing, preset vctrl to vdd | 0.232 | 0.203 | 0.263 | V |
| div_clk_to_fb_ps (4.5 GHz) | 30.4 | 46.0 | 21.0 | ps |
| div_in_to_fb_ps (4.5 GHz) | 62.8 | 84.4 | 48.4 | ps |

Each column is `python3 benches/corner_parameters.py --corner CORNER`. Every N counted at the probe frequency at every corner, so no bisection ran, and `divider_max_ghz` is the probe frequency itself, a lower bound of the divider's limit. The search may therefore probe every band at the preset vctrl. The ring's fastest band at the top of the window (0.19 V) is faster still (9.0, 5.5 and 16.5 GHz), so a search that moves vctrl before counting must stay below `divider_max_ghz`.

The counting runs take a 3 ps maximum step and the delay and power run 2.5 ps, where the table above was made at 2.5 and 1 ps. Each run is repeated at the next finer step (2.5 and 2 ps) if ngspice aborts. Run by hand with the probe and vctrl of the table (`python3 benches/divider_bench.py --corner tt --dir DIR --probe-ghz 7.1725 --vctrl 0.2317`, and at ff_cold with 10.7203 and 0.2629), the bench gives the figures below. The counts and the probe are unchanged, the shortest fb level is unchanged, and the spread of the clock-to-fb delay over the counting runs grows from 0.09 to 0.15 ps at tt and from 0.16 to 0.33 ps at ff_cold, which is the interpolation of the coarser step and not the divider.

| figure | tt | ff_cold | unit |
|---|---|---|---|
| div_clk_to_fb_ps | 30.57 | 21.32 | ps |
| div_in_to_fb_ps | 63.08 | 48.81 | ps |
| div_power_uw | 8.89 | 9.64 | µW |
| Newton iterations (81k and 77k before) | 52.2k | 51.7k | |

### One interval a count

Each count run held rstb low for 20 clk cycles and ran two whole fb intervals after the first fb edge, and the delay run did the same. The divider is a state machine that is back in one state at every fb edge once the first edge after the release has passed, so in a noiseless run one whole interval shows its count, its delay and its power. The runs now hold rstb low for 16 cycles (fb is checked low from cycle 12, when the counter has flushed), and stop 12 clk cycles plus one interval of the largest N after the release; the first fb edge came 4 to 7.2 cycles after the release in every count run of the tt blocks bench. Run by hand through a short script calling `divider_bench.measure` with each corner's probe and vctrl from the CI run of 4671afc (probe frequencies 7.1726, 5.1687 and 10.7382 GHz before the 10% margin, vctrl 0.2317, 0.2034 and 0.2629 V), every N counted at the probe and at 3.5 GHz at tt, ss_hot and ff_cold, and:

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| div_in_to_fb_ps, before (CI run of 4671afc) | 63.08 | 84.64 | 48.81 | ps |
| div_in_to_fb_ps, one interval | 62.98 | 84.45 | 48.77 | ps |
| div_power_uw, before and now | 8.89, 8.89 | 8.67, 8.67 | 9.64, 9.64 | µW |
| div_clk_to_fb_spread_ps, before and now | 0.155, 0.138 | 0.093, 0.092 | 0.346, 0.230 | ps |
| ngspice analysis time of the bench at tt, before and now (delay run still at two intervals) | 284, 198 | | | s |

The delay and power rows above are from the delay run alone at one interval (`path_delay`), which takes 22 to 24 s of analysis time at each corner, against 27 s at two intervals.

The table below is from the earlier bench, which clocked the dividers at a fixed top frequency with vctrl at 0.2 V.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| top test frequency | 5.0 | 5.0 | 6.0 | GHz |
| div_count_ok (every N, top and 3.5 GHz) | 1 | 1 | 1 | |
| div_clk_to_fb_ps (clk rising to fb rising, 4.5 GHz) | 30.4 | 46.0 | 21.0 | ps |
| div_clk_to_fb_spread_ps (over N and edges, each frequency) | 0.07 | 0.05 | 0.16 | ps |
| div_in_to_fb_ps (buffer input crossing to fb rising) | 61.9 | 84.3 | 46.8 | ps |
| div_fb_pulse_min_ns | 1.19 | 1.18 | 0.99 | ns |
| div_power_uw (N = 18, 4.5 GHz, divider alone) | 8.9 | 8.7 | 9.6 | µW |

The crossings were run once with the same bench and a hand-made header, on the netlist before the last wire-load cleanup (which removed a doubled 0.15 fF on six flop outputs and moved the tt delay by 0.4 ps): ss at -40 °C and 0.665 V (top frequency 5 GHz) and ff at 125 °C and 0.665 V (top frequency 6 GHz).

| figure | ss, -40 °C | ff, 125 °C, 0.665 V | unit |
|---|---|---|---|
| div_count_ok | 1 | 1 | |
| div_clk_to_fb_ps | 39.6 | 27.1 | ps |
| div_in_to_fb_ps | 78.1 | 56.8 | ps |

With an ideal clock of 15 ps edges, a hand run of one divider at N = 15 counted correctly at every frequency tried up to 9 GHz at ss_hot and ff_cold, so the prescaler is not the limit.

## Design notes

### Logic inside the prescaler flop's input stage miscounted
The first prescaler merged the AOI21 into the input stage of the TSPC flop. It divided by 11 instead of 14 at tt. Cause: while clk was high, qb turned on the series NMOS and the charge on the node between the two series devices lifted the floating input node to 0.3 V, which partly discharged the second stage. qa's own feedback into that stage also raced the second stage's evaluation. Fix: the AOI21 became a separate static gate in front of a plain TSPC flop, which puts two gate delays in the self-feedback.

### Operating point did not converge
The bench's DC operating point failed at some corners, with or without rshunt. Cause: the TSPC nodes float while the clock stands still, and the flop loops have several DC solutions. Fix: the bench starts from rest (`uic`) with the buffer's coupling nodes set to their expected bias, and holds rstb low for 16 clk cycles (20 before the one-interval count runs). The first 12 are not checked, as the counter is still flushing its start-up state.

### Time step collapsed at ff_cold
At ff_cold and 3.5 GHz, with a maximum step of 5.7 ps (50 a cycle), ngspice stopped with "timestep too small" at the same time point whatever the integration method, iteration limit or tolerances. Cause: not found. The run fails just after a buffer edge, and it passes with a maximum step of 3 ps or less. Fix: the counting runs use a 3 ps maximum step at every frequency and the delay run 2.5 ps, and each is repeated at a finer step if ngspice aborts. A later try to save time on the 3.5 GHz count (five dividers, two intervals, by hand through a short script calling `divider_bench.simulate` with one step) with 4.5 and 6 ps steps counted right at tt and ss_hot but moved the clock-to-fb delay by 0.2 to 1.7 ps, and at ff_cold both stopped with "timestep too small" before 0.6 ns, so the 3 ps step stands.
