# Buffer

The buffer turns the differential swing of a ring stage into a full-swing CMOS clock. It is used twice, from ring stage 1 to the divider's clock and from ring stage 3 to clk_out. The ring nodes swing from about vctrl up to vdd, so their common mode, (vdd + vctrl)/2, moves by 0.1 V across the pump window. An amplifier that works on that common mode shifts its threshold with vctrl and skews the duty, so the buffer works on the AC part only.

Each input is coupled through 5 fF into a 2-fin inverter that a 1 MΩ feedback resistor holds at its own trip point. The inverter then switches where its input crosses its own mean, whatever the ring's common mode and whatever the inverter's threshold. The two input inverters (oa from inp, ob from inn) are cross-coupled by a pair of 1-fin inverters. A trip point that is not exactly at vdd/2 shifts the edges of oa and ob in opposite directions relative to the differential crossing, and the cross-coupling averages them. ob drives a 2-fin inverter and then the output inverter (8 PMOS and 6 NMOS fins). oa carries an identical 2-fin inverter as a matching load. `out` is in phase with inp (it rises when inp - inn crosses zero upwards).

## Ports

| port | direction | notes |
|---|---|---|
| inp, inn | in | ring stage nodes; each sees one nmos_lvt nfin=2 gate and one pmos_lvt nfin=2 gate behind a 5 fF series capacitor |
| out | out | full CMOS swing; sized for 10 fF with about 15 ps edges |
| vdd, vss | supply | |

The input inverter is biased at its trip point, where its gain multiplies its gate-drain capacitance. Measured with a 4 GHz sine at tt (vctrl = 0.3 V), each input draws the current of 0.37 fF, against 0.25 fF for a bare 2/2-fin inverter driven the same way. A dummy load that matches a buffer input exactly is the same coupling capacitor, resistor and inverter, or a whole buffer with `out` unloaded. The coupling settles with a time constant of about 0.5 ns after power-up.

## Sizes

| device | fins | reason |
|---|---|---|
| input inverters nmp1, nmn1, nmp2, nmn2 | 2 / 2 | the largest load the ring allows on its nodes |
| coupling capacitors ccp, ccn | 5 fF | ten times the gate load, so the ring's swing reaches the gate almost whole |
| feedback resistors rfp, rfn | 1 MΩ | keeps the high-pass corner near 0.3 GHz with the inverter's Miller gain |
| cross-coupling inverters nmp3, nmn3, nmp4, nmn4 | 1 / 1 | half the input inverters, so they average the two edges without latching |
| stage1 and its matching load | 2 / 2 | fan-out of about four into the output inverter |
| output inverter nmp7, nmn7 | 8 / 6 | 10 fF in about 15 ps |

## Results

Each figure comes from `python3 benches/buffer_bench.py --corner CORNER --dir DIR` on the schematic. The bench drives inp and inn with antiphase sines from vctrl to vdd through 2 kΩ at vctrl = 0.2 and 0.4 V and at 3.5 and 4.5 GHz, with 10 fF on `out`. Delay is taken from the differential zero crossing to `out` at vdd/2. The mismatch rows use 20 seeded copies with a 10 mV sigma threshold offset on every device, at 4.5 GHz and both vctrl values.

| figure | tt | ss_hot | ff_cold | unit |
|---|---|---|---|---|
| buf_delay_ps (rising, mean of the four cases) | 51.2 | 69.6 | 38.2 | ps |
| buf_delay_min_ps, buf_delay_max_ps | 44.5, 58.7 | 61.4, 78.9 | 33.0, 44.0 | ps |
| buf_fall_delay_ps | 52.0 | 70.7 | 38.2 | ps |
| buf_duty_pct (mean) | 50.3 | 50.5 | 50.1 | % |
| buf_duty_min_pct, buf_duty_max_pct | 50.1, 50.6 | 50.2, 50.7 | 49.9, 50.2 | % |
| buf_duty_mismatch_min_pct, buf_duty_mismatch_max_pct | 49.7, 51.5 | 49.3, 52.2 | 49.6, 50.7 | % |
| buf_power_uw (worst case, 10 fF load) | 36.9 | 36.9 | 37.7 | µW |

Both runs take a 2 ps maximum step and are repeated at 1 ps if ngspice aborts. The table was made at 1 ps. At tt and ff_cold the 2 ps runs (`python3 benches/blocks.py --corner CORNER --only buffer_bench`) move no figure by more than 0.05 ps or 0.02 points of duty, and take 9.1k and 9.3k Newton iterations against 17.1k and 17.4k at 1 ps.

The delay is longer at vctrl = 0.4 V, where the swing is smaller, by about 14 ps at tt. The crossings were run once with the same bench and a hand-made header.

| figure | ss, -40 °C | ff, 125 °C, 0.665 V | unit |
|---|---|---|---|
| buf_delay_ps | 67.3 | 45.6 | ps |
| buf_duty_min_pct, buf_duty_max_pct | 50.3, 51.1 | 50.0, 50.4 | % |
| buf_duty_mismatch_min_pct, buf_duty_mismatch_max_pct | 49.3, 52.8 | 49.5, 51.1 | % |

## Design notes

### A complementary self-biased amplifier skewed the duty
The first buffer was a complementary self-biased differential amplifier followed by three inverters. At vctrl = 0.4 V (common mode 0.55 V at tt) its duty was 75 to 81%. Cause: at that common mode the input PMOS devices are below threshold, the self-bias drops the tail into weak inversion, and the amplifier output swings only from 0.11 to 0.48 V around 0.25 V, below the next inverter's threshold. Fix: AC coupling into self-biased inverters, which no longer see the common mode.

### Gate-only dummy load gave a singular matrix
A matching load on oa built from two devices with drain, source and bulk on one rail made the operating point report a singular matrix in the mismatch run. Fix: the matching load is an inverter with its own output node.

### Buffer bench passed an output that skipped a cycle
Cause: duty and delay were taken from whatever output edges followed the input edges, so a skipped cycle gave a doubled period and no error. Fix: the bench now requires one output cycle for every input cycle and raises otherwise.
