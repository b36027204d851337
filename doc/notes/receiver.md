# Reference receiver

`ref_in` is AC-coupled through a 500 fF capacitor onto the input of an inverter that is biased at its own switching threshold by a 200 kΩ feedback resistor. A second inverter of the same size and ratio follows, so it switches at the same bias point and the duty cycle stays close to the input's. Both use 42 nm devices for gain. An eight-fin and a 32-fin inverter then drive `ref_clk` to full swing.

With the input stage's gain the feedback resistor appears several times smaller at the input, so the high-pass corner is still far below 250 MHz with the 500 fF capacitor. A full-swing clock passes the capacitor almost unchanged and swings the first inverter's input about its bias point.

## Ports and loads

| port | direction | load or drive |
|---|---|---|
| `ref_in` | in | 500 fF coupling capacitor (scaled by cap_scale) |
| `ref_clk` | out | 32-fin inverter, 15 fF route in the block to the pulser and the logic's clock root |

The bench adds the gates at the end of that route: the pulser's input as a four-fin inverter and the logic's clock root as a 32-fin inverter, about 4.3 fF, so `ref_clk` carries about 20 fF in all. `ref_clk` is in phase with `ref_in`.

## Results

Each input is a 250 MHz source behind 50 Ω: a 200 mVpp sine (the slowest edge an AC-coupled clock gives) and a rail-to-rail clock with 100 ps edges. The bench fails unless `ref_clk` gives exactly one full-swing edge each way a cycle at the input's period. Figures come from `python3 benches/receiver_bench.py --corner CORNER`, which runs ten cycles and measures the last four. The row figures are the worse of the two inputs, and the delay runs from the input's mid-level crossing at `ref_in` to `ref_clk` at half supply.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| delay, 200 mVpp sine (ps) | 72.6 | 108 | 26.6 |
| delay, full swing (ps) | 38.1 | 51.3 | 28.6 |
| duty, worse input (%) | 50.3 | 49.9 | 51.0 |
| edge, 10 to 90% (ps) | 16.5 | 27.7 | 10.4 |
| power, worse input, route and gate load included (µW) | 7.8 | 7.8 | 9.4 |
| CPU (s) | 7 | 7 | 7 |

At the crossings (ss, -40 °C, 0.665 V and ff, 125 °C, 0.665 V, both with passives at the opposite extreme) both inputs work, with duty 50.2% and edges of 16 ps (ss) and 18 ps (ff). The sine's delay is 79 ps (ss) and 80 ps (ff). At ss_hot the sine still gave a clean clock at 100 and 50 mVpp, in a run made before the output driver was enlarged, which does not change the input stages.

The run limits the step to 10 ps and sets trtol to 0.1, so the truncation-error control puts steps well under 1 ps on the edges and long steps between them. If ngspice aborts, the run is repeated at a 1 ps maximum step and the default trtol, the plan with which the table above was made. The two plans agree within 0.7 ps or 1.2% at tt, ss_hot and ff_cold, the full-swing delay being the largest difference at each. A 0.5 ps run at ff_cold agrees with the 1 ps plan within 0.07 ps, so that difference is the present plan's error. The present plan takes 12.9k to 13.8k Newton iterations a corner against 83k to 84k (`python3 benches/blocks.py --corner CORNER --only receiver_bench`).

### The sine's figures are not settled

The figures of the 200 mVpp sine still drift at the end of the ten cycles. With 60 cycles (`python3 benches/receiver_bench.py --corner CORNER --cycles 60`) they settle after about 40 cycles, and the last four give the following, against the ten-cycle figures in brackets.

| figure | tt | ff_cold |
|---|---|---|
| delay, 200 mVpp sine (ps) | 55.2 (72.6) | 11.1 (26.6) |
| duty, 200 mVpp sine (%) | 51.12 (50.31) | 51.67 (50.98) |
| delay, full swing (ps) | 35.6 (38.1) | 26.1 (28.6) |
| duty, full swing (%) | 50.10 (49.99) | 50.11 (50.00) |

The large swing moves the mean of the first inverter's input away from its operating point, and the 500 fF coupling capacitor follows with a time constant of about 35 ns. The ten-cycle figures therefore overstate the delay and understate the duty error by 0.7 to 0.8 points. The bench still measures cycles 7 to 10.

## Design notes

### The operating point failed at ff_cold
Cause: from an all-zero guess the self-biased chain did not converge at ff, -40 °C, and every node came back as NaN. Fix: the bench sets `ref_clk` to half supply with `.nodeset`, which is enough for the operating point to converge.
