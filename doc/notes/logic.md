# Logic notes

The logic (rtl/lynlock_logic.sv) runs on the rising edge of ref_clk at 250 MHz. It holds the register block, the start-up sequencer with its band search, the lock and loss-of-lock detectors, the feedback counter and the integral path. The divider output fb is counted in its own clock domain by a 10-bit Gray counter (rtl/feedback_counter.sv), which ref_clk reads through a two-flop synchroniser. Early and late pass two-flop synchronisers in the top for the lock detector, and the integral path keeps its own pair. The register block is rtl/register_block.sv.

## Ports

| port | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | logic clock, rising edge |
| rstb | in | 1 | active-low reset, asserted asynchronously, released synchronously inside |
| fb | in | 1 | divider output, its own clock domain |
| early, late | in | 1, 1 | window detector of the PFD, held for a reference cycle |
| reg_write | in | 1 | writes reg_wdata to reg_addr on the next edge |
| reg_addr | in | 3 | register address |
| reg_wdata | in | 8 | write data |
| reg_rdata | out | 8 | read data of reg_addr, combinational |
| band | out | 3 | coarse band, 0 is the fastest |
| fine | out | 7 | fine capacitor code, a higher code is slower |
| nsel | out | 3 | N - 14 for the divider, changed only while div_rstb is low |
| trim | out | 3 | pulse-width trim |
| inj_en | out | 1 | reference-edge injection enabled |
| park | out | 1 | pump parked |
| preset | out | 1 | vctrl forced to the preset voltage |
| div_rstb | out | 1 | divider reset, released on a ref_clk edge |
| lock | out | 1 | lock detected and not lost |
| cal_fail | out | 1 | calibration failure, held until restart or enable low |
| fallback | out | 1 | fallback mode |

## Registers

| address | register | bits | reset | contents |
|---|---|---|---|---|
| 0 | control | 5 | 0 | bit 0 enable, bit 1 pll_only, bit 2 restart (self-clearing, reads 0), bit 3 keep_band, bit 4 warm |
| 1 | divide | 3 | 0 | N - 14, applied at the start of band search |
| 2 | trim | 3 | 0 | pulse-width trim |
| 3 | dead zone | 4 | 7 | threshold of the integral path |
| 4 | status | 8 | 0 | bits 2:0 state, bit 3 lock, bit 4 cal_fail, bit 5 refused, bits 7:6 fallback count |
| 5 | band | 3 | 7 | written band, reads the band in use |
| 6 | fine | 7 | 64 | written fine code, reads the code in use |

A write is refused, and the refused flag set, when divide is above 4, the dead zone is below DEAD_ZONE_MIN (3), band or fine is written with enable high, or the status or the unused address 7 is written. A refused write leaves the register unchanged. The flag stays set until a control write with restart set. A divide write accepted while the logic is running restarts band search, so that the new N is applied with the divider in reset. With keep_band set, the written band and fine are used and band search is skipped. With keep_band and warm both set, enabling the logic enters the tracking state of the mode directly from the preset vctrl, which is injection with the pump parked, or acquisition with the pump on when pll_only is set. The fallback count saturates at 3 and clears at every start.

## States

| state | code | band, fine | inj_en | park | preset | div_rstb | leaves when |
|---|---|---|---|---|---|---|---|
| idle | 0 | written codes | 0 | 1 | 1 | 0 | enable is set |
| bias | 1 | band 7 or written, fine 64 or written | 0 | 1 | 1 | 0 | BIAS_CYCLES have passed |
| search | 2 | probed band, fine 64 | 0 | 1 | 1 | 1 | the band is chosen |
| acquire | 3 | chosen band | 0 | 0 | 0 | 1 | lock and HOLD_CYCLES, timeout, or loss after lock |
| inject | 4 | integral path | 1 | 1 | 0 | 1 | fine near an end, lock lost, or no lock after a warm entry |
| fallback | 5 | stepped to 64 | 0 | 0 | 0 | 1 | lock held at fine 64 for HOLD_CYCLES, or its timeout |
| fail | 6 | held | 0 | 1 | 1 | 1 | restart or enable low |

### Band search

The search holds vctrl at the preset and the fine code at mid-scale, and counts fb edges over 64 reference cycles for each probed band, after 4 settling cycles. A ring at exactly N times the reference gives 64. The first probe is band 7, the slowest. A count of 64 or more puts the band on the fast side of the bracket, a lower count on the slow side, and the next probe is the middle of the bracket.

No probe may be faster than the divider can count, because a divider that drops edges reads slow and would steer the search further toward faster bands. Before each probe the logic therefore walks from the slow side of the bracket toward faster bands, one band a cycle, multiplying the count by the largest band-to-band frequency ratio seen at the preset over the corners. The probe moves to the fastest band whose estimate stays within the count that DIVIDER_LIMIT_MHZ (5 GHz) gives at the applied N (91 at N = 14, 71 at N = 18). When even the next faster band would exceed it, that band's estimate stands in for its count.

The two bands of the final bracket are then compared by the vctrl that each needs. With a relative ring gain K per volt, the band needs ln(count / 64) / K of vctrl from the preset, so the fast band is nearer the window centre when the product of the two counts is below 4096 exp(-2 K (v_preset - v_centre)). For a preset at the centre that limit is BRACKET_PRODUCT, 4096.

The preset is not at the centre. It follows the process, 27 mV below the centre at ss_hot and 33 mV above it at ff_cold, and no fixed limit serves both corners. The logic therefore takes band 7's count at the preset, the first probe, as its measure of the corner. Band 7's frequency there is count × N × f_ref / 64, and the limit is scaled by BRACKET_SPEED_MHZ (2000) over that frequency. The fast band is kept when

count_fast × count_slow × count_7 × N < 4096 × 512

where 512 is BRACKET_SPEED_MHZ expressed as count_7 × N. Band 7 runs at 1.42, 2.03 and 3.25 GHz at the preset at ss_hot, tt and ff_cold, which makes the limit about 5770, 4040 and 2520. Over the three corners and N = 14 to 18, the left side is at most 1.66 million where only the fast band reaches the channel and at least 3.62 million where only the slow band does, and at tt the limit falls between the last case that prefers the fast band (2.01 million) and the first that prefers the slow band (2.30 million). The rule holds only while the preset keeps that relation to the process, and must be checked again when the blocks bench's corner files or a trimmed preset arrive.

When every band reads fast, band 7 is taken, and when band 0 reads slow, band 0 is taken. Acquisition then fails and the part ends in cal_fail, which is how a ring that reaches no band is reported.

### Acquisition, lock and loss

Lock is declared after 32 consecutive cycles with the detector inside its window and 31 to 33 fb edges counted over them. The one-edge tolerance covers the one-cycle difference between the count's synchroniser and the detector's. After lock the PLL runs for HOLD_CYCLES before the pump is parked and injection starts. Acquisition that finds no lock within ACQUIRE_CYCLES retries once in the other band of the bracket, after a new bias phase, and sets cal_fail after the second timeout. With keep_band there is no retry.

Lock is lost after LOSS_CYCLES (64) consecutive decisions outside the window, or when a 64-cycle window counts other than 63 to 65 edges. A loss in acquisition restarts from bias. In injection, a loss or a fine code within 8 steps of either end starts fallback. A second loss of lock within LOSS_CLEAR_CYCLES of injection restarts band search instead. Fine-code saturation is not counted as a loss.

### Fallback

Fallback turns injection off and the pump on, and steps the fine code toward 64 by one code every FALLBACK_STEP_CYCLES while the PLL follows. Injection resumes once lock has held for HOLD_CYCLES with the code at 64. If that does not happen within FALLBACK_CYCLES, band search restarts.

### Parameters

Every count is in reference cycles of 4 ns.

| parameter | value | reason |
|---|---|---|
| BIAS_CYCLES | 75 | the preset settles from the rail in 163 ns at ss_hot, and 0.3 us are allowed |
| SETTLE_CYCLES | 4 | covers the count synchroniser after a band change |
| DIVIDER_LIMIT_MHZ | 5000 | the highest frequency the divider with its buffer is benched to count at every corner |
| BRACKET_PRODUCT | 4096 | preset at the window centre |
| BRACKET_SPEED_MHZ | 2000 | band 7's frequency at a centred preset, between the 1.42 GHz of ss_hot and the 3.25 GHz of ff_cold |
| ACQUIRE_CYCLES | 400 | a slow pole of 200 ns (ss, -40 C) takes 1.16 us to bring a 12% error into the window, plus 32 cycles and 20% margin |
| HOLD_CYCLES | 150 | three slow-pole time constants of lock before the pump is parked |
| FALLBACK_STEP_CYCLES | 16 | keeps the PLL's error on the fine-code ramp near 5 ps |
| FALLBACK_CYCLES | 1536 | 56 steps to mid-scale, a full acquisition and the hold |
| LOSS_CYCLES | 64 | eight times the integral path's step interval at the minimum dead zone |
| LOSS_CLEAR_CYCLES | 4096 | a second loss within 16 us counts as repeated |
| DEAD_ZONE_MIN | 3 | least dead zone without a limit cycle in the model, 3 at β = 0.2 and 0 at β = 0.5 |
| DEAD_ZONE_RESET | 7 | reset value, well above the minimum |

The band ratios used by the search walk are 1.342, 1.291, 1.221, 1.199, 1.153, 1.140 and 1.122 from band 0 over band 1 to band 6 over band 7, the largest of the three corners in the ring's band table at the preset.

DEAD_ZONE_MIN comes from `least_stable_dead_zone` in lynlock/model.py, run on the three provisional corner files at N = 14 and 18 and on the hand-made typical file tests/cases/model_tt.json at N = 18, with a linear pull of β = 0.2 and 0.5 and no droop. The code starts four fine steps off on each side, and a dead zone limit-cycles when the code still moves in the last 600 of 1500 cycles. The logic's sum register adds one cycle to the two synchroniser cycles, so the search runs with three cycles of latency. At β = 0.2 it gives 2 at tt and ss_hot, 1 at ff_cold and 3 on the hand-made file, and at β = 0.5 it gives 0 everywhere. The largest, 3, is used.

### Timing

A register write is applied at the edge that samples reg_write, and the sequencer acts on it at the following edge. The band and fine outputs follow the written registers one and two edges later while the logic is disabled. The outputs inj_en, park, preset, div_rstb and fallback are decoded from the state register, so each changes on a ref_clk edge, and div_rstb is released on the edge that enters search or a warm tracking state. A cold start takes 75 cycles of bias, four or five probes of 68 cycles and their walks, the acquisition and the hold.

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

### Flip-flops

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
| `make -f rtl/Makefile.inc rtl-logic-cosim` | builds build/rtl/lynlock_logic_cosim.vvp for d_cosim |
| `make -f rtl/Makefile.inc rtl-reset-test` or `make -C tests/rtl reset` | builds and runs the Icarus reset test of the whole logic |
| `make -f rtl/Makefile.inc rtl-test` | builds and runs the self-checking Icarus testbench of the integral path |
| `make -f rtl/Makefile.inc rtl-cosim` | builds both d_cosim files |
| `make -f rtl/Makefile.inc rtl-smoke` | builds the integral path's vvp file and runs its ngspice smoke test |
| `python3 benches/logic_bench.py --dir DIR` | the logic bench: the reset test and every cocotb case |
| `python3 benches/cold_start.py PARAMS.json DIR` | the cold start alone at one corner's parameters, N = 14 to 18, with the worst lock time, the time of each N and the N that did not lock in 12 us |

The reset test (tests/rtl/tb_lynlock_logic_reset.sv) checks the outputs in reset without a clock and with one, the idle state after release, refused divide and dead-zone writes and their flag, a warm entry into injection from written codes, a band write refused while enabled, a fallback when no feedback arrives, and a cold start with a silent divider that must end in cal_fail. Every output is tested for x or z at every edge from the assertion of reset onwards. It prints `reset_unknowns = N` and ends with `N passed, N failed`.

The cocotb bench (benches/logic_cases.py, run by benches/logic_bench.py) closes the logic around the plant of lynlock/model.py, one call a reference cycle. The bench drives ref_clk, writes the detector's decision at the falling edge of the cycle it belongs to, so the logic samples it at the next rising edge, and places the plant's fb edges at their times within the period as 100 ps pulses. nsel is fed back to the plant's N, and div_rstb holds the plant's divider in reset, so that fb stays low and the PFD sees no feedback edge. Each case starts from reset. The lock time runs from the cycle after the control write to the first cycle that reads injection with lock in the status register, and must be at most 4 us (1000 cycles). A cold start runs for up to 3000 cycles, so a late lock still records its time while its case fails.

| case | contents | passes when |
|---|---|---|
| cold_start_CORNER_nN | every corner, N = 14 to 18 | lock within 4 us |
| channel_nN_inside/outside_0p5pct, _1p5pct | tt band table scaled so that N = 14 and 18 lie 0.5% and 1.5% inside or outside the range | inside locks within 4 us, outside ends in cal_fail within 3000 cycles |
| no_band_too_fast, no_band_too_slow | tt table scaled by 2.5 at N = 14 and by 0.4 at N = 18 | cal_fail |
| divider_drops_ff_cold_nN | ff_cold at N = 14 and 18 with the plant's divider dropping every other edge above its limit | same band as without drops, and lock |
| inside_hold_constant, inside_hold_random | after a tt cold start at N = 16, the detector held inside for 500 cycles (random both-high or both-low, seed 7) | fine does not move |
| droop_recentres | tt at N = 14 with the droop raised 100 times for 5000 cycles, the drift of 2 ms at the measured rate | at least one fallback, no band search, back in injection |
| drift_exhausts_vctrl | tt at N = 16, the ring slowed by 35% over 100 us | a band search after a fallback, then injection again |
| divide_A_to_B_in_injection, _in_fallback | 14 to 18, 18 to 14 and 16 to 17, fallback forced by an early detector | nsel follows, and lock within 4 us or cal_fail |
| dead_zone_sweep_beta_0p2, _0p5 | every value 0 to 15 written, then a warm entry at tt, N = 16, four fine steps slow, with a linear pull of that β and no droop, the plant started on the null three cycles before the entry | values below 3 refused and flagged, others stored, no state but injection after the entry, lock at the end, and the code still over the last 400 of 1000 cycles |
| band_fine_writes_while_enabled | band and fine written while enabled | both refused and flagged |

The bench prints `failures`, `reset_unknowns`, the failed cases and `logic_cpu_min`. A case missing from the cocotb results counts as failed. The corner parameters come from tests/cases/corners/ when all three files exist, otherwise from tests/cases/provisional_corners/, which holds figures typed from the block notes of the first loop and says so in its source key.

## d_cosim

rtl/lynlock_logic_cosim.sv wraps the whole logic with one input vector and one output vector and a 1 ps timescale. d_cosim maps each vector most significant bit first, so the order below is the order of the pins on the instance line.

| vector | bits, first to last |
|---|---|
| pins_in[16:0] | ref_clk, rstb, fb, early, late, reg_write, ra2, ra1, ra0, wd7 to wd0 |
| pins_out[30:0] | rd7 to rd0, band2, band1, band0, fine6 to fine0, nsel2, nsel1, nsel0, trim2, trim1, trim0, inj_en, park, preset, div_rstb, lock, cal_fail, fallback |

The model line is as for the integral path, with sim_args=["lynlock_logic_cosim.vvp"], and the same points hold. To enter a mode from preset codes, a bench releases rstb, writes band (address 5) and fine (address 6) with enable low, and then writes control with enable, keep_band and warm set (0x19 for injection, 0x1b for PLL acquisition). Each write takes one reference cycle, and the mode starts on the edge after the control write, with div_rstb released on that edge.

The integral path's own wrapper, rtl/integral_path_cosim.sv, is kept for its smoke test.

### Integral path wrapper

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

The figures below come from `python3 benches/logic_bench.py --dir /tmp/lynlock-runs/logic3/run2`, with lynlock/model.py as the plant and the parameters of tests/cases/provisional_corners/, because the blocks bench's corner files are not yet on main. The run had 40 cases, 0 failures and 0 unknown outputs, in 1.10 CPU minutes. Lock times of the cold starts are below, in us, with the band in use at the end in parentheses.

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 14 | 2.64 (3) | 3.25 (1) | 2.47 (7) |
| 15 | 2.46 (3) | 3.13 (1) | 2.44 (6) |
| 16 | 2.55 (2) | 3.12 (0) | 2.43 (6) |
| 17 | 2.42 (2) | 3.08 (0) | 2.16 (5) |
| 18 | 2.48 (2) | 3.09 (0) | 2.12 (5) |

Every cold start now keeps a band that reaches the channel at the first try, so none of them uses the retry. At ss_hot, N = 16 to 18 take band 0 and N = 14 and 15 band 1, and at ff_cold the slow band of each bracket is kept. The slowest is ss_hot N = 14, whose band 1 starts 12% fast and needs the slow pole's full settling. Without the speed scaling, ss_hot N = 17 and 18 kept band 1, whose fastest point is 4.19 GHz, and locked only after the retry in band 0, near 5 us.

A repair by early give-up in acquisition was studied and not built. In the plant, a band that cannot reach the channel does not read as a count error. With vctrl held at the window's end, the pump's proportional path still speeds the ring during its up pulses, so the loop settles at the right count with its phase held outside the window. Only the lock detector tells it from a reachable band still settling, and that takes the slow pole's settling time, which leaves no room for a retry within 4 us.

The two dead-zone sweeps pass. Every value from 0 to 15 gives injection without a fallback and lock at the end, and the code is still over the last 400 cycles.

The Icarus reset test prints `19 passed, 0 failed` and `reset_unknowns = 0`. Yosys (read_slang, synth) builds the logic with no warning into 2413 generic cells, 271 of them flip-flops.

### Integral path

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

### Combinational loop through the fine code
Cause: in fallback the next code was fine plus or minus one, fed to fine_init, and fine shows fine_init directly during the reset hold, so Yosys found a loop. Fix: the next fallback code is a register.

### inside is a keyword
Cause: a net named inside broke the SystemVerilog parse. Fix: it is named in_window.

### Retry lost after a restart
Cause: a band search that followed a loss of lock kept the retry already spent, so its first acquisition timeout ended in cal_fail. The drift case found it. Fix: every band search clears the retry.

### Lock time read before the write acted
Cause: the divide-write cases took the status of the cycle after the write, which still read injection with lock, and reported 4 ns. Fix: the lock time is taken only after the state has left injection and fallback.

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

### PLL settled outside the lock window at ss_hot
Cause: the plant's PFD took its reference at the injection null while its window detector sat at t_off, and at ss_hot t_off (8.3 ps) is larger than δ (7.8 ps). An acquisition in the right band therefore settled 0.5 ps outside the window and never declared lock, and ss_hot N = 14 and 15 failed after their retry. The beta bench measures t_off as the point where fb meets ref_mark, which is the PFD's zero, and the PFD notes put the window's centre on that zero. Fix: the plant's pump starts its up pulse t_off after the null, so a PLL rests at the window's centre.

### Divider reset not seen by the plant
Cause: the bench only hid fb while div_rstb was low, and the plant's divider kept its phase through every bias phase. Fix: the plant takes divider_reset, gives the PFD no edge while it is set, and counts N crossings afresh from the crossing nearest the releasing edge.

### Bracket limit and an off-centre preset
Cause: the bracket's choice assumed a preset at the window centre. At ss_hot the preset sits 27 mV below it, so band 1 was kept for N = 17 and 18 although its fastest point is 4.19 GHz, and the retry in band 0 locked near 5 us. At ff_cold the preset sits 33 mV above the centre, which needs the opposite correction. Fix: the limit on the product of the bracket's counts is scaled by band 7's frequency at the preset, which follows the same process shift as the preset.

### Warm entry on the ring's other crossing
Cause: the dead-zone sweep entered injection with the ring at whatever phase the reset and register writes had left, 75 ps from the null. The injection pulls the nearest crossing of either sign, so the ring settled half a period (125 ps) from the divider's edge, the detector read late at every cycle, and each entry fell back after ACQUIRE_CYCLES. Fix: the sweep starts the plant on the null three cycles before the entry, as the model's limit-cycle search does. A warm entry from an arbitrary phase is not a designed start, and the fallback recovers it.
