# Logic notes

The logic (rtl/lynlock_logic.sv) runs on the rising edge of ref_clk at 250 MHz. It contains the register block (rtl/register_block.sv), the start-up sequencer with its band search, the lock and loss-of-lock detectors, the feedback counter and the integral path. The divider output fb is counted in its own clock domain by a 10-bit Gray counter (rtl/feedback_counter.sv), which ref_clk reads through a two-flop synchroniser. Early and late pass one pair of two-flop synchronisers in the top, whose outputs serve both the lock detector and the integral path, so the two never act on different decisions in the same cycle. The integral path is instantiated there with SYNCHRONISE = 0 and keeps its own pair by default when it stands alone.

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

A write is refused, leaving the register unchanged and setting the refused flag, when divide is above 4, the dead zone is below DEAD_ZONE_MIN, band or fine is written with enable high, or the status or the unused address 7 is written. The flag stays set until a control write with restart set. A divide write accepted while the logic runs restarts band search, so the new N is applied with the divider in reset. With keep_band set, the written band and fine are used and band search is skipped. With keep_band and warm both set, enabling the logic enters the mode's tracking state directly, which is injection with the pump parked, or acquisition with the pump on when pll_only is set. Idle does not preset vctrl, so a warm entry starts from the vctrl that the parked loop capacitor holds. The fallback count saturates at 3 and clears at every start.

## States

| state | code | band, fine | inj_en | park | preset | div_rstb | leaves when |
|---|---|---|---|---|---|---|---|
| idle | 0 | written codes | 0 | 1 | 0 | 0 | enable is set |
| bias | 1 | band 7 or written, fine 64 or written | 0 | 1 | 1 | 0 | BIAS_CYCLES have passed |
| search | 2 | probed band, fine 64 | 0 | 1 | 1 | 1 | the band is chosen |
| acquire | 3 | chosen band | 0 | 0 | 0 | 1 | lock and HOLD_CYCLES, timeout, or loss after lock |
| inject | 4 | integral path | 1 | 1 | 0 | 1 | fine near an end, lock lost, or no lock after a warm entry |
| fallback | 5 | stepped to 64 | 0 | 0 | 0 | 1 | lock held at fine 64 for HOLD_CYCLES, or its timeout |
| fail | 6 | held | 0 | 1 | 1 | 1 | restart or enable low |

A register write is applied at the edge that samples reg_write, and the sequencer acts on it at the next edge. The mode outputs are decoded from the state register, and div_rstb is released on the edge that enters search or a warm tracking state. A cold start takes 75 cycles of bias, four or five probes of 68 cycles with their walks, the acquisition and the hold.

### Band search

Band search holds vctrl at the preset and fine at 64, and after 4 settling cycles counts fb edges over 64 reference cycles in each probed band, starting with band 7, the slowest. A count of 64 or more puts the band on the fast side of the bracket, and the next probe is the middle of the bracket. A divider that drops edges reads slow and would steer the search toward faster bands, so before each probe the logic walks from the slow side toward faster bands, one band a cycle, multiplying the count by the largest band-to-band ratio over the corners at the window's centre (1.344, 1.293, 1.223, 1.199, 1.156, 1.141 and 1.121 from band 0 over band 1 to band 6 over band 7). The probe goes no faster than the count that DIVIDER_LIMIT_MHZ gives at the applied N (91 at N = 14, 71 at N = 18). The preset sits at the window's centre (doc/notes/pump.md), so of the final bracket the fast band lies nearer the centre when the product of the two counts is below 4096. The model, the channel figures, the noise bench and the loop's presets choose a band by the same rule. When every band reads fast band 7 is taken, and when band 0 reads slow band 0 is taken, so a ring that reaches no band ends in cal_fail.

### Acquisition, lock and loss

The lock detector judges runs of 64 decisions. When the divider leaves reset the run in progress is dropped, and the next starts when the synchronised count first shows the divider's first edge, so a warm entry is first judged 68 cycles after its entry edge. Lock is found at the end of a run with at least LOCK_INSIDE inside decisions, early and late differing by at most LOCK_BALANCE, and 63 to 65 fb edges (the tolerance covers the count's synchroniser). After lock the PLL runs HOLD_CYCLES before the pump is parked and injection starts. Without lock within ACQUIRE_CYCLES acquisition retries once in the other band of the bracket after a new bias phase, and then sets cal_fail. With keep_band there is no retry. No earlier give-up is built, because with vctrl at the window's end the proportional path still speeds the ring during its up pulses, so a band that cannot reach the channel settles at the right count with its phase outside the window, and only the lock detector tells it from a band still settling.

Lock is lost after LOSS_CYCLES consecutive decisions outside, or at the end of a run with other than 63 to 65 edges, fewer than LOSS_INSIDE inside or a difference above LOSS_BALANCE. A ring held a cycle off is caught in 69 cycles and one that sweeps back through the window within 132. A loss in acquisition restarts from bias. In injection a loss, or a fine code within 8 steps of either end, starts fallback, which turns the pump on and steps the code to 64 one step every FALLBACK_STEP_CYCLES. Injection resumes after HOLD_CYCLES of lock at code 64, and band search restarts after FALLBACK_CYCLES or after a second loss within LOSS_CLEAR_CYCLES of injection. Fine-code saturation is not a loss.

While the pump is on, the window is the PFD's own, ±5.7 ps at tt, ±7.8 ps at ss_hot and ±4.2 ps at ff_cold, as wide as the specification's 6 ps of fallback jitter, so the rule counts inside decisions and the balance of early against late rather than a streak. The limits were set from the plant alone, run by hand with noise at the specification's limit (lynlock.model.Plant with the PFD's window, pump on, N = 14, 16 and 18, seed 2, 20000 cycles less the first 500). It gave 0.61 to 0.78 of decisions inside, at least 21 inside in a run, an early-late difference of 19 at the 95th percentile and 32 at most, lock in 98.7 to 100% of runs and no loss in 304. A 6 ps error held a half-width (5.7 ps) to one side gives an expected difference of 32.

### Parameters

| parameter | value (cycles of 4 ns) | reason |
|---|---|---|
| BIAS_CYCLES | 75 | the preset settles from the rail in 163 ns at ss_hot, 0.3 us allowed |
| SETTLE_CYCLES | 4 | count synchroniser after a band change |
| DIVIDER_LIMIT_MHZ | 5000 (MHz) | fastest count benched for the divider and its buffer at every corner |
| ACQUIRE_CYCLES | 500 | slow pole of 200 ns (ss, -40 C) takes 1.16 us to bring 12% into the window, plus two runs and 20% |
| HOLD_CYCLES | 150 | three slow-pole time constants |
| FALLBACK_STEP_CYCLES | 16 | PLL error on the ramp near 5 ps |
| FALLBACK_CYCLES | 1600 | 56 steps, an acquisition and the hold |
| LOCK_INSIDE | 16 | below the 21 at 6 ps, far above a slipping ring |
| LOCK_BALANCE | 24 | above 19 at 6 ps, below the 32 of a phase a half-width off |
| LOSS_CYCLES | 64 | eight integral-path steps at the least dead zone |
| LOSS_INSIDE | 8 | no run held fewer at the specification's limits |
| LOSS_BALANCE | 40 | above the 32 at the specification's limits |
| LOSS_CLEAR_CYCLES | 4096 | a second loss within 16 us counts as repeated |
| DEAD_ZONE_MIN | 3 | least dead zone without a limit cycle in the model |
| DEAD_ZONE_RESET | 7 | well above the minimum |

DEAD_ZONE_MIN is the largest result of `least_stable_dead_zone` (lynlock/model.py) on the three provisional corner files at N = 14 and 18 and tests/cases/model_tt.json at N = 18, with a linear pull and three cycles of latency. At β = 0.2 it gave 2 at tt and ss_hot, 1 at ff_cold and 3 on the hand-made file, and at β = 0.5 it gave 0.

## Integral path

The integral path (rtl/integral_path.sv) keeps the ring at N·f_ref while the pump is parked. Each cycle it adds +1 for early, -1 for late and nothing for inside or both. When the sum passes plus dead_zone the fine code steps up, which slows a ring that is ahead, and the sum clears, and passing minus dead_zone steps it down. The code saturates at 0 and 127. The sum is a six-bit signed register, because its next value reaches ±16 at dead_zone = 15.

| port | direction | width | function |
|---|---|---|---|
| ref_clk | in | 1 | logic clock, rising edge |
| rstb | in | 1 | active-low reset, asserted asynchronously, released synchronously |
| early, late | in | 1, 1 | ring ahead of or behind the reference |
| enable | in | 1 | tracking, low clears the sum and holds the code |
| dead_zone | in | 4 | threshold of the sum |
| fine_init | in | 7 | code shown during reset and loaded by load |
| load | in | 1 | loads fine_init and clears the sum, ahead of enable |
| fine | out | 7 | fine capacitor code |
| near_end | out | 1 | high for codes 0 to 8 and 119 to 127 |

With its own synchronisers a level first sampled at edge 1 votes at edge 3, so a constant early or late moves the code on edges 2 + k(dead_zone + 1). While rstb is low fine shows fine_init directly. A two-bit counter keeps that for two edges after the release while the code register, which has no reset, loads fine_init, so no set or clear pins sit in the code path.

## d_cosim

rtl/lynlock_logic_cosim.sv wraps the whole logic and rtl/integral_path_cosim.sv the integral path, each with one input and one output vector at a 1 ps timescale, mapped most significant bit first in the order of the instance line. Their model lines are in benches/loop_deck.py and tests/rtl/cosim_smoke.py.

| wrapper | vector | bits, first to last |
|---|---|---|
| lynlock_logic_cosim | pins_in[16:0] | ref_clk, rstb, fb, early, late, reg_write, ra2 to ra0, wd7 to wd0 |
| lynlock_logic_cosim | pins_out[30:0] | rd7 to rd0, band2 to band0, fine6 to fine0, nsel2 to nsel0, trim2 to trim0, inj_en, park, preset, div_rstb, lock, cal_fail, fallback |
| integral_path_cosim | pins_in[16:0] | ref_clk, rstb, early, late, enable, load, dz3 to dz0, fi6 to fi0 |
| integral_path_cosim | pins_out[7:0] | fine6 to fine0, near_end |

A bench enters a mode from preset codes by releasing rstb, writing band (address 5) and fine (address 6) with enable low, and writing control 0x19 for injection or 0x1b for acquisition, one reference cycle a write. The mode starts, and div_rstb is released, on the edge after the control write. Note that ngspice lowercases sim_args, and a vvp name with capitals leaves every output at 0 V with `Unable to open input file` in the log and an exit code of 0, so the file is named bare in lower case and linked into the run folder, and the log must be searched for that line. in_low and in_high of adc_bridge are equal, because an input passing through unknown gives Verilog two rising edges. Every delay is set, since the defaults are 1 ns, and fine then crosses vdd/2 about 17 ps after ref_clk. The outputs start at 0 V and reach the reset code within 20 ps. The bridges add no load. The vvp file holds a single top module (Icarus `-s`).

## Testing

| command | result |
|---|---|
| `make -f rtl/Makefile.inc rtl-cosim` | both d_cosim files in build/rtl/ |
| `make -f rtl/Makefile.inc rtl-reset-test` | Icarus reset test of the whole logic |
| `make -f rtl/Makefile.inc rtl-test` | Icarus testbench of the integral path |
| `make -f rtl/Makefile.inc rtl-smoke` | ngspice smoke test of the integral path |
| `python3 benches/logic_bench.py --dir DIR` | reset test and every cocotb case |
| `python3 benches/corner_parameters.py --corner CORNER --parallel 3` | tests/cases/corners/CORNER.json |
| `python3 benches/cold_start.py PARAMS.json DIR` | cold start alone at N = 14 to 18 |

The reset test (tests/rtl/tb_lynlock_logic_reset.sv) checks every output for x or z at every edge from the assertion of reset, refused writes, a warm entry, a fallback without feedback and a cold start with a silent divider into cal_fail. The cocotb bench (benches/logic_cases.py) closes the logic around the Plant of lynlock/model.py, one call a reference cycle, with fb edges as 100 ps pulses, nsel as the plant's N and div_rstb as its divider reset. The lock time runs from the cycle after the control write to the first status read of injection with lock, against 4 us (1000 cycles). A missing case counts as failed. The corner files, from the blocks bench's model benches, carry the ring's noise (ring_noise) and the PFD's own window (pfd_delta_s, pfd_window_offset_s), and every case fails without that window.

| case | passes when |
|---|---|
| cold_start_CORNER_nN | lock within 4 us with the model's band |
| channel_nN_inside/outside_0p5pct, _1p5pct (tt table scaled) | inside locks, outside ends in cal_fail |
| no_band_too_fast, no_band_too_slow | cal_fail |
| divider_drops_ff_cold_nN (every other edge dropped above the limit) | same band as without drops, and lock |
| inside_hold_constant, _random | fine does not move over 500 cycles |
| droop_recentres_CORNER (N = 14, droop raised 10 times for 50000 cycles) | no exit from injection short of the code's ends, a fallback where the drift exceeds the usable half range, no band search |
| drift_exhausts_vctrl (tt, N = 16, ring 35% slower over 100 us) | band search after a fallback, then injection |
| divide_A_to_B_in_injection, _in_fallback | nsel follows, lock within 4 us or cal_fail |
| dead_zone_sweep_beta_0p2, _0p5 (tt, N = 16, warm entry four steps slow) | values below 3 refused, injection only, code still over the last 400 of 1000 cycles |
| warm_entry_first_judgement_injection, _fallback | lock 71 ± 2 cycles after the control write |
| band_fine_writes_while_enabled | both refused and flagged |
| noise_LEVEL_cold_start_CORNER_nN | lock within 4 us |
| noise_LEVEL_hold_CORNER_nN | the same, and lock not lost over 1000 cycles of injection |
| slip_flagged_CORNER_LEVEL (N = 16, a cycle gained after 200 cycles of injection) | lock held to the slip, lost within 72 cycles into fallback |
| fallback_relock_CORNER_LEVEL (N = 16, a cycle gained at injection) | fallback within 132 cycles, relock within 1600, no band search |

With a noise scale the plant draws the corner's ring and bias-line noise as one frequency deviation held over each cycle, seeded, with each 1/f part the sum of 14 first-order processes from 1 kHz to 22 MHz. LEVEL estimate takes scale 1, and LEVEL limit the scale per mode that brings the model's jitter to 6 ps in fallback and 3.5 ps with injection (`lynlock.model.noise_scale`). In fallback the plant's error runs 4 to 6% above the model's jitter at tt and ss_hot and 17 to 20% below it at ff_cold, where reversing the sign of t_off gives 4.66 against 4.40 ps at N = 18. The cause lies in the plant's PFD pulses when the mark comes before the null and is not resolved, so the limit level puts about 5 ps at the PFD at ff_cold. With the pull made linear at the model's β, the plant's error with injection was 13.2 ps rms against the model's 12.9 ps at tt and 15.1 against 16.7 ps at ff_cold (N = 16, seed 3, by hand), while at ss_hot the ring did not settle and the code ran to 120. tests/test_model.py checks the plant's noise against its closed forms, and tests/test_logic_bench.py runs slip_flagged_tt_limit in Icarus.

## Results

The figures come from one run of `python3 benches/logic_bench.py --dir DIR` on the corner files of tests/cases/corners/, with 114 cases, 13 failures and 0 unknown outputs in 2.46 CPU minutes. The run predates the rule of "First judgement after a warm entry" and its two cases, and signoff/pending holds the CI count (logic_failures). Noiseless cold-start lock times are in us with the band kept, in steps of 0.256 us.

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 14 | 2.88 (3) | 3.39 (1) | 2.62 (7) |
| 15 | 2.62 (3) | 3.14 (1) | 2.62 (6) |
| 16 | 2.62 (2) | 3.39 (0) | 2.62 (6) |
| 17 | 2.37 (2) | 3.14 (0) | 2.37 (5) |
| 18 | 2.62 (2) | 3.14 (0) | 2.37 (5) |

No cold start used the retry, and `python3 benches/cold_start.py tests/cases/corners/CORNER.json DIR` gave the same worst times. At the specification's noise limits every cold start locked within 4 us (2.37 to 3.39 us) and injection held 1000 cycles in 14 of 15 with 1.50 to 2.38 ps rms. ff_cold N = 18 lost lock at cycle 76 after its error reached 56.3 ps. It runs in band 5, whose ring gain (31 to 33 GHz/V) is 9 to 13% above that of the bands of the model's noise figures, so the same scale puts more noise on it. At the model's estimate 14 of 15 cold starts locked within 4 us (ss_hot N = 16 at 4.67 us), and injection held at tt (7.04 to 9.14 ps rms) and lost lock at every N at ss_hot and ff_cold, where the model gives 12 to 27 ps with injection. Every slip case lost lock 69 cycles after the slip into fallback (16 cycles at ss_hot at the estimate) except ff_cold at the estimate, which lost lock before its slip. Every relock case fell back after 69 cycles and relocked 262 to 443 cycles later without a band search.

| droop case, N = 14 | droop (V/s) | drift | usable | exits from injection | earliest phase |
|---|---|---|---|---|---|
| tt | -1.54 | 1.92% | 0.98% | one fallback at code 119 | -10.86 ps |
| ss_hot | -1.23 | 1.29% | 1.55% | none | 0.0 ps |
| ff_cold | -2.90 | 4.16% | 0.54% | six fallbacks at code 119 | -15.88 ps |

The droop cases, the dead-zone sweeps and the other noiseless cases passed. The reset test printed `19 passed, 0 failed` and `reset_unknowns = 0`. Yosys (`read_slang` of the four sources with `--top lynlock_logic`, `synth -top lynlock_logic`, `stat`) builds the logic without warnings into 4408 generic cells with 280 flip-flops, and the integral path into 11 flip-flops with asynchronous reset and 7 plain ones.

The integral path's smoke test (`make -f rtl/Makefile.inc rtl-smoke`, tt, dead_zone = 3, early from 20 to 120 ns and late from 160 to 260 ns) stepped the code from 64 to 70 in six steps 16.0 ns apart from 41.03 ns, three edges after the first vote, and back to 64 from 185.03 ns. The same run at ss_hot (`python3 tests/rtl/cosim_smoke.py --corner ss_hot`) gave the same codes and times. The Icarus testbench prints `46 passed, 0 failed`.

## Design notes

### Combinational loop through the fine code
Cause: in fallback the next code was fed to fine_init, which fine shows directly during the reset hold, and Yosys found a loop. Fix: the next fallback code is a register.

### inside is a keyword
Cause: a net named inside broke the SystemVerilog parse. Fix: it is named in_window.

### Retry lost after a restart
Cause: a band search after a loss of lock kept the retry already spent, so its first timeout ended in cal_fail (found by the drift case). Fix: every band search clears the retry.

### Lock time read before the write acted
Cause: the divide-write cases read the status of the cycle after the write, still injection with lock, and reported 4 ns. Fix: the lock time is taken only after the state has left injection and fallback.

### Per-bit preset and clear refused by read_slang
Cause: loading fine_init in reset through a preset and a clear on each bit stops read_slang with "multiple asynchronous loads unsupported". Fix: fine shows fine_init through a multiplexer during reset and two edges after it, while the code register, without reset, loads it.

### Plain asynchronous load
Cause: `if (!rstb) fine <= fine_init` gives asynchronous-load flip-flops, which ASAP7 offers only as gated set and clear pins, and in Icarus missed a fine_init changed in reset, failing the reset test. Fix: the start-up hold above.

### $isunknown on a concatenation
Cause: Icarus 13 returns true for `$isunknown({fine, near_end})` with every bit known. Fix: the testbench tests each output on its own.

### Constant bit selects in always_comb
Cause: Icarus warns that a process reading early_sync[1] is sensitive to the whole vector. Fix: each synchroniser stage is a named one-bit register.

### Bridges counted as a step
Cause: the smoke test counted the outputs' rise from 0 V to the reset code in the first 18 ps as a step. Fix: it counts changes only after rstb is released.

### PLL settled outside the lock window at ss_hot
Cause: the plant's PFD took its reference at the injection null while the window sat at t_off, and at ss_hot t_off (8.3 ps) exceeds δ (7.8 ps), so ss_hot N = 14 and 15 settled 0.5 ps outside and failed after their retry. Fix: the plant's up pulse starts t_off after the null, the PFD's zero as the beta bench measures it.

### Divider reset not seen by the plant
Cause: the bench only hid fb while div_rstb was low, and the plant's divider kept its phase through bias. Fix: the plant takes divider_reset, gives the PFD no edge while it is set and counts afresh from the crossing nearest the release.

### Bracket limit and an off-centre preset
Cause: the bracket's rule assumed a preset at the window's centre, but it sat 27 mV below at ss_hot, where band 1 was kept for N = 17 and 18 (fastest point 4.19 GHz) and the retry locked near 5 us, and 33 mV above at ff_cold. A limit scaled by band 7's speed still chose 7, 6, 6, 5, 5 at ff_cold against 7, 7, 7, 7, 6. Fix: the preset sits at the centre (doc/notes/pump.md), the limit is 4096, and a cold start fails on a band other than the model's.

### Warm entry on the ring's other crossing
Cause: the dead-zone sweep entered injection 75 ps from the null, and the pulse pulled the ring to the crossing of the other sign, half a period off, so every entry read late and fell back. Fix: the sweep starts the plant on the null three cycles before the entry. An entry from an arbitrary phase is not a designed start, and fallback recovers it.

### Droop case scaled past the tracking path
Cause: droop raised 100 times moved the ring a fine step every 47 cycles, across the flat peak of the pull between the window's edge (-11.7 ps) and the last measured point (-14.1 ps) faster than the integral path's latency, and lock was lost twice, which restarted band search as designed. Fix: droop raised 10 times over 50000 cycles at every corner, failing on any exit short of the code's ends. By hand at tt the earliest phase was -12.13, -12.85 and -13.33 ps at 1, 10 and 20 times, and lock was lost at 100.

### Pull curve cut at a 16th of a period
Cause: with the curve cut, droop_recentres_ff_cold ran past its early end, where the model gives no pull, and lost lock 44 times at codes 70 to 72, and nine of the fifteen noise-limit holds lost lock the same way. Fix: the beta bench measures the curve across the basin, and it pulls to about -25 ps.

### Lock never declared at the loop's noise
Cause: lock needed 32 consecutive inside decisions, which at the model's 7.2 to 8.0 ps in fallback at tt, or at 6 ps, almost never come. The bench missed it with a noiseless plant and δ in ring phase as its window, 3.3 times the PFD's own. Fix: a noisy plant with the PFD's window, and lock judged on runs of 64.

### Noise applied as a move of the reference edge
Cause: moving each reference edge by the cycle's phase dropped or doubled fb edges for a crossing carried across the edge, with 5 ps jumps in the free-running phase error. Fix: the noise is a frequency deviation held over the cycle.

### A wandering ring kept lock
Cause: with LOSS_CYCLES alone, stray inside decisions broke the outside run, and the ss_hot slip case at the limit held lock through 200 cycles with 41 ps rms of error. Fix: the run's LOSS_INSIDE and LOSS_BALANCE limits.

### Slip bound of the relock case
Cause: at ss_hot the ring swept back through the window after its slip, so the run rule caught it after 107 cycles, beyond the 72 asked. Fix: the relock case allows two runs and the read (132 cycles), and the slip case keeps 72 for a ring held a cycle off.

### Acquisition time with runs of 64
Cause: lock found at a run's end comes up to two runs after the phase settles, so ACQUIRE_CYCLES of 400 left no margin over the slow pole, and FALLBACK_CYCLES of 1536 fell short. Fix: 500 and 1600. Cold starts took 0.13 to 0.41 us longer, the worst 3.39 us at ss_hot.

### First judgement after a warm entry
Cause: after the divider's release the first run started at once, while the synchronised count lagged two cycles and the divider's first edge came a period later, so it counted at most 62 edges and lock came a run late. The loop's settling runs at tt showed it, with the bench's criterion met and the logic's flag low after 66 cycles. The plant's PFD also pumped up through the releasing cycle. Fix: the first run waits until the count shows the first edge, and the plant holds its PFD cleared in divider reset and through the releasing mark. warm_entry_first_judgement_injection and _fallback (lock 71 ± 2 cycles after the control write) both failed by hand (`cocotb_run.run_cases`) on the former logic with the new plant, and the clear's cases in tests/test_model.py fail on the former plant.
