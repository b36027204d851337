# Logic notes

## Integral path

The integral path (rtl/integral_path.sv) keeps the ring's free-running frequency at N times the reference while the pump is parked. It runs on the rising edge of ref_clk. Each cycle it adds +1 when the window detector reports early, -1 when it reports late, and nothing when the phase is inside. Both asserted together cannot happen and is treated as inside. When the sum passes plus dead_zone, the fine code steps up by one and the sum clears. Early means the ring is ahead, and a higher fine code adds capacitance and slows it. When the sum passes minus dead_zone, the code steps down by one and the sum clears. The code saturates at 0 and 127 and never wraps.

| port | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | logic clock, 250 MHz, rising edge |
| rstb | in | 1 | active-low reset, asserted asynchronously, released synchronously |
| early | in | 1 | ring ahead of the reference, from the PFD's window detector |
| late | in | 1 | ring behind the reference |
| enable | in | 1 | injection tracking active; low clears the sum and holds the code |
| dead_zone | in | 4 | threshold of the sum, 0 to 15 |
| fine_init | in | 7 | code shown during reset and loaded when load is high |
| load | in | 1 | loads fine_init on the next edge and clears the sum; takes priority over enable |
| fine | out | 7 | fine capacitor code, fine[0] is the LSB |
| near_end | out | 1 | high for codes 0 to 8 and 119 to 127 |

### Timing

Early and late each pass a two-flop synchroniser, so a level must be valid at the rising ref_clk edge that samples it. Counting the first edge that samples a new level as edge 1, its first vote is counted at edge 3. Under a constant early or late from a cleared sum, the code therefore moves on edges 2 + k(dead_zone + 1), once every dead_zone + 1 cycles. After the detector returns inside, two more votes arrive from the synchroniser.

The sum stays within plus or minus dead_zone, and its next value reaches plus or minus 16 at dead_zone = 15, so the accumulator is a six-bit signed register.

### Reset

While rstb is low, fine equals fine_init directly, with or without a clock, and follows it if it changes. A small counter, cleared by rstb, keeps that state for two edges after the release while the code register loads fine_init, and then hands fine over to the register with both values equal. The code register itself has no reset, which keeps set and clear pins out of the code path. Tracking starts at the third edge after the release, when the synchronisers have filled.

### Registers

| register | bits | reset | contents |
|---|---|---|---|
| early_meta, early_sync | 1, 1 | 0 | early synchroniser |
| late_meta, late_sync | 1, 1 | 0 | late synchroniser |
| sum | 6 | 0 | signed vote sum |
| start | 2 | 0 | start-up hold after reset |
| code | 7 | none | fine code, shown on fine once the hold ends |

## Building and testing

Every target runs from the project root and writes into build/rtl/, which is not committed.

| command | result |
|---|---|
| `make -f rtl/Makefile.inc rtl-test` | builds and runs the self-checking Icarus testbench |
| `make -f rtl/Makefile.inc rtl-cosim` | builds build/rtl/integral_path_cosim.vvp for d_cosim |
| `make -f rtl/Makefile.inc rtl-smoke` | builds the vvp file and runs the ngspice smoke test |
| `make -C tests/rtl` or `make -C tests/rtl smoke` | the same from the test folder |

The testbench (tests/rtl/tb_integral_path.sv) checks the reset value without a clock, fine_init followed during reset, a reset during operation, constant early and late at dead zones 0, 1, 3 and 15 (step timing, single steps and count), inside, both and random inside holding still, enable low holding the code and clearing the sum, saturation at both ends, the near_end boundaries, and 20000 cycles of random traffic against a cycle-level reference. An unknown value on fine or near_end at any edge after reset fails. It ends with the line `N passed, N failed` and, run as `vvp -N`, exits with 1 on any failure. Mutations of the comparison, saturation, near_end bounds, vote, enable clear, synchroniser depth and reset hold each made it fail.

## d_cosim

rtl/integral_path_cosim.sv wraps the module with one input vector and one output vector and a 1 ps timescale. d_cosim maps each vector most significant bit first, so the order below is the order of the pins on the instance line.

| vector | bits, first to last |
|---|---|
| pins_in[16:0] | ref_clk, rstb, early, late, enable, load, dz3, dz2, dz1, dz0, fi6, fi5, fi4, fi3, fi2, fi1, fi0 |
| pins_out[7:0] | fine6, fine5, fine4, fine3, fine2, fine1, fine0, near_end |

The loop bench uses these lines as they stand. The analog nets are ref_clk, rstb, early, late, enable, load, dz0 to dz3 and fi0 to fi6 in, and fine0 to fine6 and near_end out, the fine nets being the ring's ports of the same names. The header must define vdd.

```
* integral path in d_cosim
alynlock_adc [ref_clk rstb early late enable load dz3 dz2 dz1 dz0 fi6 fi5 fi4 fi3 fi2 fi1 fi0]
+ [d_ref_clk d_rstb d_early d_late d_enable d_load d_dz3 d_dz2 d_dz1 d_dz0
+ d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0] lynlock_adc
alynlock_logic [d_ref_clk d_rstb d_early d_late d_enable d_load d_dz3 d_dz2 d_dz1 d_dz0
+ d_fi6 d_fi5 d_fi4 d_fi3 d_fi2 d_fi1 d_fi0]
+ [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_near_end] lynlock_integral
alynlock_dac [d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_near_end]
+ [fine6 fine5 fine4 fine3 fine2 fine1 fine0 near_end] lynlock_dac
.model lynlock_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model lynlock_integral d_cosim simulation="ivlng" sim_args=["integral_path_cosim.vvp"] delay=1p
.model lynlock_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f
+ t_rise=20p t_fall=20p
```

The following points are easy to get wrong.

- The vvp file is named bare in sim_args and opened from the run folder, so a bench links build/rtl/integral_path_cosim.vvp into its own folder before it runs ngspice (tests/rtl/cosim_smoke.py does so). Under signoff, $ROOT also reaches the project's build folder.
- ngspice lowercases the strings in sim_args. A name with capitals is not found, vvp prints `Unable to open input file`, and ngspice carries on with every output at 0 V and exits with 0. The project runner does not catch that line, so a bench must search its log for it. Keep every path in sim_args in lower case.
- in_low and in_high of adc_bridge are equal to avoid an unknown band. An input passing through unknown would give Verilog two rising edges on one clock edge (0 to x, then x to 1).
- The d_cosim default delay and the bridge defaults are 1 ns, so every delay is set. With these values fine crosses vdd/2 about 17 ps after ref_clk does, 10 ps of it from the 20 ps ramp of dac_bridge.
- The outputs start at 0 V and reach the reset code within 20 ps of time zero, so a ring started from .ic values sees code 0 for those first picoseconds.
- The bridges add no load. A bench that needs the logic's clock pin on ref_clk adds it as a capacitor, and dac_bridge drives the ring's fine gates as an ideal source.
- The vvp file must hold a single top module. Icarus is given `-s integral_path_cosim`.

## Results

The smoke test (`make -f rtl/Makefile.inc rtl-smoke`, corner tt, run folder /tmp/lynlock-runs/rtl/cosim_smoke) drives a 250 MHz clock through 50 ohm with 20 ps edges, releases rstb at 12 ns, holds early from 20 to 120 ns and late from 160 to 260 ns, with dead_zone = 3 and fine_init = 64. It takes about 1 s of CPU time.

| figure | value |
|---|---|
| code before early | 64 |
| first step up | 41.03 ns |
| steps up, spacing | 6, 16.0 ns |
| code between early and late | 70 |
| first step down | 185.03 ns |
| steps down | 6 |
| code at the end | 64 |
| near_end | 0 V throughout |

The first step comes at the edge of 41 ns, which is three edges after the 29 ns edge that counts the first vote, as expected for dead_zone = 3. The same run at ss_hot (`python3 tests/rtl/cosim_smoke.py --corner ss_hot --dir /tmp/lynlock-runs/rtl/cosim_smoke_ss`) gave the same codes and times.

The Icarus testbench (`make -f rtl/Makefile.inc rtl-test`) prints `46 passed, 0 failed`. Yosys (read_slang, synth) maps the module to 11 flip-flops with asynchronous reset and 7 plain ones.

## Design notes

### Per-bit preset and clear refused by read_slang
Cause: the first version loaded fine_init during reset through a preset and a clear on each code bit, and Yosys's read_slang stops with "multiple asynchronous loads unsupported". Fix: fine shows fine_init through a multiplexer during reset and for two edges after it, while the code register, which has no reset, loads it.

### Plain asynchronous load
Cause: a single `if (!rstb) fine <= fine_init` passes read_slang and the smoke test, but Yosys makes asynchronous-load flip-flops of it, which ASAP7 offers only as set and clear pins gated from fine_init. In Icarus it also missed a fine_init changed while rstb was low, and the testbench's reset test failed. Fix: the start-up hold above.

### $isunknown on a concatenation
Cause: Icarus 13 returns true for `$isunknown({fine, near_end})` although every bit is known. Fix: the testbench tests each output on its own.

### Constant bit selects in always_comb
Cause: Icarus warns that a process reading early_sync[1] is sensitive to the whole vector. Fix: each synchroniser stage is a named one-bit register.

### Bridges counted as a step
Cause: the smoke test counted the first 18 ps, when the outputs rise from 0 V to the reset code, as a step up. Fix: it counts changes only after rstb is released.
