# Logic notes

The logic (rtl/lynlock_logic.sv) runs on the rising edge of ref_clk at 250 MHz. It holds the register block, the start-up sequencer with its band search, the lock and loss-of-lock detectors, the feedback counter and the integral path. The divider output fb is counted in its own clock domain by a 10-bit Gray counter (rtl/feedback_counter.sv), which ref_clk reads through a two-flop synchroniser. Early and late pass one pair of two-flop synchronisers in the top, whose outputs serve both the lock detector and the integral path, so that the two never act on different decisions in the same cycle. The integral path is instantiated with SYNCHRONISE = 0 there, and keeps its own pair by default when it stands alone (as in its own testbench and the integral-path d_cosim wrapper). The register block is rtl/register_block.sv.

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

A write is refused, and the refused flag set, when divide is above 4, the dead zone is below DEAD_ZONE_MIN (3), band or fine is written with enable high, or the status or the unused address 7 is written. A refused write leaves the register unchanged. The flag stays set until a control write with restart set. A divide write accepted while the logic is running restarts band search, so that the new N is applied with the divider in reset. With keep_band set, the written band and fine are used and band search is skipped. With keep_band and warm both set, enabling the logic enters the tracking state of the mode directly, which is injection with the pump parked, or acquisition with the pump on when pll_only is set. Idle does not preset vctrl, so a warm entry starts from the vctrl that the parked loop capacitor holds from the last run. The fallback count saturates at 3 and clears at every start.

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

### Band search

The search holds vctrl at the preset and the fine code at mid-scale, and counts fb edges over 64 reference cycles for each probed band, after 4 settling cycles. A ring at exactly N times the reference gives 64. The first probe is band 7, the slowest. A count of 64 or more puts the band on the fast side of the bracket, a lower count on the slow side, and the next probe is the middle of the bracket.

No probe may be faster than the divider can count, because a divider that drops edges reads slow and would steer the search further toward faster bands. Before each probe the logic therefore walks from the slow side of the bracket toward faster bands, one band a cycle, multiplying the count by the largest band-to-band frequency ratio seen at the preset over the corners. The probe moves to the fastest band whose estimate stays within the count that DIVIDER_LIMIT_MHZ (5 GHz) gives at the applied N (91 at N = 14, 71 at N = 18). When even the next faster band would exceed it, that band's estimate stands in for its count.

The two bands of the final bracket are then compared by the vctrl that each needs. The preset sits at the window's centre at every corner (doc/notes/pump.md), and with a relative ring gain K per volt a band needs ln(count / 64) / K of vctrl from it. The fast band is therefore nearer the centre when the product of the two counts is below 4096, the square of the target count. This is the rule by which the model, the channel figures, the noise bench and the loop's presets choose a channel's band (the band whose needed vctrl lies nearest the window's centre), and the logic bench compares the two for every N at every corner.

When every band reads fast, band 7 is taken, and when band 0 reads slow, band 0 is taken. Acquisition then fails and the part ends in cal_fail, which is how a ring that reaches no band is reported.

### Acquisition, lock and loss

The lock detector judges runs of 64 decisions. The runs follow one another from reset. When the divider leaves reset the run in progress is dropped, and the next run starts on the cycle in which the synchronised count first shows the divider's first edge, three cycles after that edge, because a run that spans the cycles before the first edge can never hold the right edge count. Each run is judged at its last cycle, so a warm entry is first judged 68 cycles after its entry edge. Lock is found when a run holds at least LOCK_INSIDE (16) decisions inside the window, its early and late decisions differ in number by at most LOCK_BALANCE (24), and 63 to 65 fb edges were counted over it. The one-edge tolerance covers the one-cycle difference between the count's synchroniser and the detector's. After lock the PLL runs for HOLD_CYCLES before the pump is parked and injection starts. Acquisition that finds no lock within ACQUIRE_CYCLES retries once in the other band of the bracket, after a new bias phase, and sets cal_fail after the second timeout. With keep_band there is no retry.

Lock is lost after LOSS_CYCLES (64) consecutive decisions outside the window, or at the end of a run that counted other than 63 to 65 edges, held fewer than LOSS_INSIDE (8) inside decisions, or whose early and late decisions differ in number by more than LOSS_BALANCE (40). A loss in acquisition restarts from bias. In injection, a loss or a fine code within 8 steps of either end starts fallback. A second loss of lock within LOSS_CLEAR_CYCLES of injection restarts band search instead. Fine-code saturation is not counted as a loss.

While the pump is on, the window is the PFD's own, ±5.7 ps at tt, ±7.8 ps at ss_hot and ±4.2 ps at ff_cold. At the specification's 6 ps in fallback the phase error at the PFD is as wide as that window, so only 61 to 78% of the decisions fall inside, and 32 inside decisions in a row almost never come. The rule therefore counts inside decisions over a run and adds the balance of early against late, which noise keeps small and a phase held to one side of the window does not. A ring that is still slipping sweeps through the window in a few cycles and reads inside far less than a quarter of the time, and one that gains or loses an edge fails the count. The limits were set from the plant alone (lynlock.model.Plant with the PFD's window, pump on, at the model's band and vctrl of N = 14, 16 and 18, seed 2, 20000 cycles with the first 500 left out, the rule applied to consecutive runs of 64), run by hand:

| figure, per corner, over N = 14, 16 and 18 | tt | ss_hot | ff_cold |
|---|---|---|---|
| rms phase error at the PFD, noise at the limit (ps) | 6.38 to 6.41 | 6.32 to 6.38 | 4.98 to 5.09 |
| share of decisions inside | 0.61 to 0.62 | 0.77 to 0.78 | 0.63 to 0.64 |
| fewest inside decisions in a run | 21 | 26 | 24 |
| early-late difference, 95th percentile and largest | 19, 32 | 19, 28 | 15, 21 |
| runs that find lock | 99.0% | 98.7 to 99.7% | 100% |
| runs that lose lock, of 304 | 0 | 0 | 0 |
| rms phase error at the PFD, noise at the estimate (ps) | 7.57 to 8.38 | 15.1 to 17.2 | 3.53 to 4.28 |
| runs that find lock at the estimate | 97.7 to 98.4% | 72 to 84% | 100% |

A normal phase error of 6 ps rms whose mean lies one window half-width (5.7 ps) to one side gives an expected early-late difference of 32 in a run, which LOCK_BALANCE refuses. The loss limits lie beyond everything that noise at the limits gave. LOSS_CYCLES alone no longer suffices under noise, because an inside decision now and then breaks the outside run of a ring that has wandered off its null (see the design notes). With LOSS_INSIDE and LOSS_BALANCE a ring that sweeps back through the window is caught at the end of the first whole run after it left, within 132 cycles. A ring held a whole cycle off is caught by LOSS_CYCLES in 69.

### Fallback

Fallback turns injection off and the pump on, and steps the fine code toward 64 by one code every FALLBACK_STEP_CYCLES while the PLL follows. Injection resumes once lock has held for HOLD_CYCLES with the code at 64. If that does not happen within FALLBACK_CYCLES, band search restarts.

### Parameters

Every count is in reference cycles of 4 ns.

| parameter | value | reason |
|---|---|---|
| BIAS_CYCLES | 75 | the preset settles from the rail in 163 ns at ss_hot, and 0.3 us are allowed |
| SETTLE_CYCLES | 4 | covers the count synchroniser after a band change |
| DIVIDER_LIMIT_MHZ | 5000 | the highest frequency the divider with its buffer is benched to count at every corner |
| ACQUIRE_CYCLES | 500 | a slow pole of 200 ns (ss, -40 C) takes 1.16 us to bring a 12% error into the window, plus two runs of the lock detector and 20% margin |
| HOLD_CYCLES | 150 | three slow-pole time constants of lock before the pump is parked |
| FALLBACK_STEP_CYCLES | 16 | keeps the PLL's error on the fine-code ramp near 5 ps |
| FALLBACK_CYCLES | 1600 | 56 steps to mid-scale, a full acquisition and the hold |
| LOCK_INSIDE | 16 | a quarter of a run, below the fewest inside decisions at the specification's 6 ps (21) and far above a slipping ring |
| LOCK_BALANCE | 24 | above the 95th percentile of the early-late difference at 6 ps (19), below the 32 of a phase held a half-width off |
| LOSS_CYCLES | 64 | eight times the integral path's step interval at the minimum dead zone |
| LOSS_INSIDE | 8 | a run with fewer inside decisions than this never came at the specification's limits |
| LOSS_BALANCE | 40 | above the largest early-late difference at the specification's limits (32) |
| LOSS_CLEAR_CYCLES | 4096 | a second loss within 16 us counts as repeated |
| DEAD_ZONE_MIN | 3 | least dead zone without a limit cycle in the model, 3 at β = 0.2 and 0 at β = 0.5 |
| DEAD_ZONE_RESET | 7 | reset value, well above the minimum |

The band ratios used by the search walk are 1.344, 1.293, 1.223, 1.199, 1.156, 1.141 and 1.121 from band 0 over band 1 to band 6 over band 7, at least the largest of the three corners in the ring's band table at the window's centre (0.23 V) in the corner files of `python3 benches/corner_parameters.py`.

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
| `python3 benches/corner_parameters.py --corner CORNER --parallel 3` | the corner file tests/cases/corners/CORNER.json from the blocks bench's model benches, with at most 3 ngspice runs at once |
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
| droop_recentres_CORNER | every corner at N = 14, with the droop raised 10 times for 50000 cycles, the drift of 2 ms at the measured rate | no exit from injection with the code short of its ends, at least one fallback where the drift exceeds the code's usable half range, no band search, back in injection |
| drift_exhausts_vctrl | tt at N = 16, the ring slowed by 35% over 100 us | a band search after a fallback, then injection again |
| divide_A_to_B_in_injection, _in_fallback | 14 to 18, 18 to 14 and 16 to 17, fallback forced by an early detector | nsel follows, and lock within 4 us or cal_fail |
| dead_zone_sweep_beta_0p2, _0p5 | every value 0 to 15 written, then a warm entry at tt, N = 16, four fine steps slow, with a linear pull of that β and no droop, the plant started on the null three cycles before the entry | values below 3 refused and flagged, others stored, no state but injection after the entry, lock at the end, and the code still over the last 400 of 1000 cycles |
| warm_entry_first_judgement_injection, _fallback | a warm entry at tt, N = 16, into injection and into acquisition, the plant started on frequency at the window's centre | lock 71 cycles after the control write, within 2: the entry, the divider's first edge, three cycles of the count's synchroniser, the run of 64, the lock register and the bench's read |
| band_fine_writes_while_enabled | band and fine written while enabled | both refused and flagged |
| noise_LEVEL_cold_start_CORNER_nN | every corner and N, a cold start with the plant's noise at the model's estimate (LEVEL estimate) or at the specification's limits (LEVEL limit) | lock within 4 us |
| noise_LEVEL_hold_CORNER_nN | the same cold start, then 1000 cycles of injection | lock within 4 us and not lost over the 1000 cycles |
| slip_flagged_CORNER_LEVEL | every corner at N = 16, both levels, 200 cycles of injection after lock, then the ring gains one cycle | lock held to the slip, then lost within 72 cycles, into fallback |
| fallback_relock_CORNER_LEVEL | every corner at N = 16, both levels, the ring gains one cycle on the first cycle of injection with lock | fallback within 132 cycles, back in injection with lock within 1600 cycles of it, no band search |

The bench prints `failures`, `reset_unknowns`, the failed cases and `logic_cpu_min`. A case missing from the cocotb results counts as failed. The corner parameters come from tests/cases/corners/ when all three files exist, otherwise from tests/cases/provisional_corners/, which holds figures typed from the block notes of the first loop and says so in its source key. Every case fails on parameters without the PFD's own window.

The corner files are written by `python3 benches/corner_parameters.py --corner CORNER`, which runs the blocks bench's model benches (ring, pump, beta, PFD, divider and noise) and refuses to write a file that lacks a key of the model's inputs. Besides the model's inputs they carry the ring's noise entry of the noise bench (ring_noise) and the PFD's own window, pfd_delta_s (half the sum of window_delta_early_ps and window_delta_late_ps of the PFD bench) and pfd_window_offset_s (window_offset_ps, the window's centre from the PFD's zero). benches/blocks.py puts the same two keys into every blocks run's model inputs, so that its cold start sees the same window.

### Plant noise

With a noise scale the plant carries the free-running ring's noise of the corner's ring_noise entry, seeded by the plant's seed. The ring's own part has L(f) = white_coefficient / f² + flicker_coefficient / f³, and the bias lines' noise on vctrl (vctrl_noise_v2_hz + vctrl_flicker_v2 / f) reaches the ring through the gain of the band and vctrl in use, as the model adds it. Each cycle one frequency deviation is drawn and held over the cycle, so the ring's crossings, the fb edges and the pump's pulses all follow the noisy ring, and the pump or the pulse corrects the phase as it does without noise. White parts are drawn as the mean over the cycle. Each 1/f part is the sum of 14 first-order processes with corners three to a decade from 1 kHz to 22 MHz, each of variance h ln(10^(1/3)), which gives h / f between the corners. The scale multiplies the amplitude. It is one number, or one number for each mode, in which case the injection's applies while the pulse is on and the PLL's otherwise.

The estimate level takes the scale 1. The limit level takes, for each mode, the scale that brings the model's integrated jitter of the case's N (10 kHz to 2 GHz, reference floor unscaled) to the specification's 6 ps in fallback and 3.5 ps with injection (`lynlock.model.noise_scale`). That is 0.75 to 0.84 in fallback and 0.27 to 0.29 with injection at tt, 0.36 to 0.45 and 0.13 to 0.14 at ss_hot, and 1.17 to 1.38 and 0.19 to 0.21 at ff_cold.

The plant's rms phase error at the PFD in fallback, in ps, against the model's random jitter in fallback, with the plant alone as in the table of the lock rule:

| N | tt, plant | tt, model | ss_hot, plant | ss_hot, model | ff_cold, plant | ff_cold, model |
|---|---|---|---|---|---|---|
| 14 | 8.00 | 7.61 | 15.43 | 14.70 | 4.28 | 5.13 |
| 16 | 8.38 | 8.01 | 17.17 | 16.53 | 3.64 | 4.51 |
| 18 | 7.57 | 7.15 | 15.14 | 14.47 | 3.53 | 4.40 |

At tt and ss_hot the plant runs 4 to 6% above the model. At ff_cold it runs 17 to 20% below it, and with the sign of t_off reversed (-4.3 ps there) the same run at N = 18 gives 4.66 ps against 4.40, so the difference comes from the plant's PFD pulses when the mark comes before the null, not from the noise. The cause is not resolved, so at ff_cold the limit level puts about 5 ps, not 6, at the PFD.

With injection the plant's pull is the measured one-sided curve, so it is compared with the model only with the pull made linear at the model's β on both sides, over ±400 ps, and no droop (N = 16, dead zone 7, seed 3, 12000 cycles with the first 1000 left out, run by hand). The plant's error before the pulse is then 13.2 ps rms against the model's 12.9 ps at tt and 15.1 against 16.7 ps at ff_cold. At ss_hot the ring did not settle, and the fine code ran to 120.

The tests in tests/test_model.py check the noise on the plant. A free-running ring with white noise alone moves by sqrt(W / f_ref) / f0 rms a reference cycle, within 3% over 10000 cycles, whether W comes from the ring or from the bias lines. A scale of 2 doubles that within 3%, and a scale of 0 leaves the ring silent. The 1/f part follows 2F / f within 15% from 50 kHz to 2 MHz. The same seed repeats the sequence and another seed changes it. A missing, garbled or negative noise entry, and a garbled scale, raise an error. At tt the plant's PLL error at N = 16 lies within 10% of the model's jitter at scales 1 and 0.5. tests/test_logic_bench.py runs slip_flagged_tt_limit in Icarus and requires the lock to be lost within 72 cycles of the slip, into fallback.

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

The figures below come from one run of `python3 benches/logic_bench.py --dir DIR` in an empty run folder, with lynlock/model.py as the plant and the corner files of tests/cases/corners/ as `python3 benches/corner_parameters.py --corner CORNER --parallel 3` wrote them, with the pull curve measured across the basin. The run had 114 cases, 13 failures and 0 unknown outputs, in 2.46 CPU minutes. Lock times of the noiseless cold starts are below, in us, with the band in use at the end in parentheses. Lock can only be found at the end of a run of 64 cycles counted from reset, so the times come in steps of 0.256 us.

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 14 | 2.88 (3) | 3.39 (1) | 2.62 (7) |
| 15 | 2.62 (3) | 3.14 (1) | 2.62 (6) |
| 16 | 2.62 (2) | 3.39 (0) | 2.62 (6) |
| 17 | 2.37 (2) | 3.14 (0) | 2.37 (5) |
| 18 | 2.62 (2) | 3.14 (0) | 2.37 (5) |

Every cold start keeps a band that reaches the channel at the first try, so none of them uses the retry. The slowest are ss_hot N = 14 and 16, at 3.39 us. The blocks bench's cold start, `python3 benches/cold_start.py tests/cases/corners/CORNER.json DIR`, gave the same worst times: 2.88 us at tt, 3.39 us at ss_hot and 2.62 us at ff_cold.

### With the ring's noise

With the noise at the specification's limits, lock is declared within 4 us at every corner and N, and injection holds it over the next 1000 cycles in 14 of 15. In the cells below are the lock time (us), the rms phase error at the PFD in acquisition after lock (ps), and how injection held over the next 1000 cycles with its rms and largest phase error (ps).

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 14 | 3.14, 6.56, held, 2.38, 10.2 | 3.39, 6.46, held, 2.19, 17.3 | 2.62, 5.88, held, 1.54, 5.7 |
| 15 | 2.88, 5.25, held, 2.18, 8.5 | 3.39, 5.35, held, 2.34, 19.3 | 2.62, 4.84, held, 1.90, 12.0 |
| 16 | 2.62, 6.08, held, 2.09, 17.4 | 3.39, 6.55, held, 2.11, 35.2 | 2.62, 5.34, held, 1.50, 5.2 |
| 17 | 2.37, 6.10, held, 2.28, 22.9 | 3.39, 6.85, held, 1.73, 20.2 | 2.37, 5.83, held, 1.63, 13.5 |
| 18 | 2.88, 6.22, held, 1.97, 16.3 | 3.14, 5.47, held, 2.29, 27.0 | 2.37, 6.49, lost at 76, 16.94, 56.3 |

Over the locked runs in acquisition the fewest inside decisions were 26 and the largest early-late difference 24. The one loss in injection, ff_cold N = 18, is the ring's own: its error reached 56 ps before the loss detector fired. At ff_cold N = 17 and 18 run in band 5, whose ring gain (31 to 33 GHz/V) is 9 to 13% above that of the bands the model's noise figures take (finding 25 of the design review), so the same scale puts more noise on that ring. With the pull curve cut at a 16th of a period, as the corner files held it before, nine of these fifteen lost lock, every one after its error had left the curve's span, where the model applies no pull.

With the noise at the model's estimate, lock is declared in 14 of 15 cold starts within 4 us (ss_hot N = 16 at 4.67 us). Injection then holds at tt and loses lock at every N at ss_hot and ff_cold.

| N | tt | ss_hot | ff_cold |
|---|---|---|---|
| 14 | 3.14, 8.21, held, 7.95, 31.8 | 3.39, 15.95, lost at 107, 23.52, 77.1 | 2.62, 4.96, lost at 299, 23.54, 77.7 |
| 15 | 2.88, 6.25, held, 7.47, 24.2 | 3.39, 11.95, lost at 416, 47.99, 161.9 | 2.62, 3.86, lost at 580, 15.53, 69.7 |
| 16 | 2.62, 7.95, held, 8.00, 30.4 | 4.67, 13.57, lost at 216, 57.25, 156.9 | 2.62, 3.92, lost at 171, 31.74, 121.5 |
| 17 | 2.37, 7.51, held, 9.14, 45.8 | 3.14, 14.15, lost at 87, 53.40, 140.5 | 2.37, 4.12, lost at 284, 46.16, 133.5 |
| 18 | 2.88, 7.35, held, 7.04, 26.8 | 3.14, 12.83, lost at 541, 37.09, 147.9 | 2.37, 4.60, lost at 76, 18.74, 67.8 |

The model gives 12 to 27 ps rms with injection at this noise, 3.5 to 8 times the specification's, so these are the expected misses until the ring is quieter (finding 26 of the design review).

| case | tt | ss_hot | ff_cold |
|---|---|---|---|
| slip_flagged, limit | loss after 69 cycles, to fallback | loss after 69 cycles, to fallback | loss after 69 cycles, to fallback |
| slip_flagged, estimate | loss after 69 cycles, to fallback | loss after 16 cycles, to fallback | fails: lock lost before the slip |
| fallback_relock, limit | fallback after 69, relock after 379, 6.78 ps | fallback after 69, relock after 443, 7.04 ps | fallback after 69, relock after 262, 6.90 ps |
| fallback_relock, estimate | fallback after 69, relock after 379, 8.88 ps | fallback after 69, relock after 379, 13.81 ps | fallback after 69, relock after 262, 5.04 ps |

No relock needed a band search. The slip case at ff_cold with the noise at the estimate fails because injection lost lock before the slip came.

The noiseless cases all pass. The droop cases run N = 14 with the measured droop raised 10 times over 50000 cycles. The drift is the ring's relative speed-up over the run at the channel's band and vctrl, and the usable range is the code's span from 64 to 119 in that band.

| corner | droop (V/s) | drift | usable | exits from injection | earliest phase in injection | result |
|---|---|---|---|---|---|---|
| tt | -1.54 | 1.92% | 0.98% | one fallback at code 119, cycle 27362 | -10.86 ps | pass |
| ss_hot | -1.23 | 1.29% | 1.55% | none | 0.0 ps | pass |
| ff_cold | -2.90 | 4.16% | 0.54% | six fallbacks at code 119, about every 7800 cycles | -15.88 ps | pass |

With the pull cut at a 16th of a period, droop_recentres_ff_cold failed: the ring ran past the end of the curve's early side, where the model then applied no pull, and lock was lost 44 times at codes 70 to 72. The measured curve goes on pulling to about -25 ps, so the ring now holds and the code walks to its end, as the case expects.

A repair by early give-up in acquisition was studied and not built. In the plant, a band that cannot reach the channel does not read as a count error. With vctrl held at the window's end, the pump's proportional path still speeds the ring during its up pulses, so the loop settles at the right count with its phase held outside the window. Only the lock detector tells it from a reachable band still settling, and that takes the slow pole's settling time, which leaves no room for a retry within 4 us.

The two dead-zone sweeps pass. Every value from 0 to 15 gives injection without a fallback and lock at the end, and the code is still over the last 400 cycles.

The Icarus reset test prints `19 passed, 0 failed` and `reset_unknowns = 0`. Yosys (`read_slang` of the four sources with `--top lynlock_logic`, then `synth -top lynlock_logic` and `stat`) builds the logic with no Yosys warning into 4408 generic cells, 280 of them flip-flops, where the same command gave 4392 and 281 for the lock rule of 32 consecutive inside decisions.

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
Cause: the bracket's choice assumed a preset at the window centre. At ss_hot the preset sits 27 mV below it, so band 1 was kept for N = 17 and 18 although its fastest point is 4.19 GHz, and the retry in band 0 locked near 5 us. At ff_cold the preset sits 33 mV above the centre, which needs the opposite correction. Fix: first, the limit on the product of the bracket's counts was scaled by band 7's frequency at the preset, which follows the same process shift as the preset. That rule was fitted on the corner speeds and still chose bands 7, 6, 6, 5, 5 at ff_cold where the figures took 7, 7, 7, 7, 6. The preset now sits at the window centre at every corner (doc/notes/pump.md), the product's limit is 4096 again, and the logic bench fails a cold start whose band differs from the model's.

### Warm entry on the ring's other crossing
Cause: the dead-zone sweep entered injection with the ring at whatever phase the reset and register writes had left, 75 ps from the null. The injection pulls the nearest crossing of either sign, so the ring settled half a period (125 ps) from the divider's edge, the detector read late at every cycle, and each entry fell back after ACQUIRE_CYCLES. Fix: the sweep starts the plant on the null three cycles before the entry, as the model's limit-cycle search does. A warm entry from an arbitrary phase is not a designed start, and the fallback recovers it.

### Droop case scaled past the tracking path
Cause: the droop case raised the measured droop 100 times over 5000 cycles, so that at tt the ring sped up by one fine step every 47 cycles instead of about every 4700. The window's early edge (t_off - δ) is at -11.7 ps there and the last point of the measured pull at -14.1 ps, and between them the pull is flat at its peak of 2.1 ps a cycle. The ring crossed that gap in about 9 cycles, faster than the two synchroniser cycles and eight votes of the integral path, and ran off the pull 160 cycles after entering injection. The detector read early for 64 cycles and lock was lost at cycle 222 of injection with the code at 72. The next injection lost lock the same way 223 cycles after its entry, which is a repeated loss within LOSS_CLEAR_CYCLES, so band search restarted as designed. The code never came near its ends, and the logic broke no rule. Fix: the droop is raised 10 times over 50000 cycles, and the case runs at every corner. In runs by hand with the case's harness at tt, the earliest phase in injection was -12.13 ps at the measured rate (30000 cycles), -12.85 ps at 10 times and -13.33 ps at 20 times, and lock was lost at 100 times. The case also fails on any exit from injection with the code short of its ends, which the old case let through as a fallback.

### Lock never declared at the loop's noise

Cause: lock needed 32 consecutive inside decisions. In fallback the model's random jitter is 7.2 to 8.0 ps at tt against the PFD's window of ±5.7 ps, and even at the specification's 6 ps only 62% of the decisions fall inside, so such a run almost never comes, and every cold start would have timed out into cal_fail. The logic bench could not see it, because its plant was noiseless and its window with the pump on was the injection's δ in ring phase, 3.3 times the PFD's own. Fix: the plant carries the ring's noise and the PFD's own window, and lock is judged on runs of 64 decisions as above.

### Noise applied as a move of the reference edge

Cause: the first cut of the plant's noise moved each reference edge by the cycle's phase through the plant's move_reference. A crossing that the move carried across the edge was counted without an fb edge, and one that it took back was sent twice, so a ring resting at the edge lost and doubled edges, and a free-running run of the plant alone showed jumps of 5 ps in its phase error. Fix: the noise is a frequency deviation held over the cycle, which the plant's own crossing and pump arithmetic follows.

### A wandering ring kept lock

Cause: with LOSS_CYCLES as the only phase rule, an inside decision now and then broke the outside run of a ring that had left its null. In a run of `python3 benches/logic_bench.py --dir DIR` with that rule, the ss_hot slip case with the noise at the limit held lock through its 200 cycles of injection with 41 ps rms of phase error. Fix: a run with fewer than LOSS_INSIDE inside decisions, or an early-late difference above LOSS_BALANCE, also loses lock.

### Slip bound of the relock case

Cause: the relock case first asked for fallback within the 72 cycles of a ring held a cycle off. At ss_hot with the noise at the limit the ring swept back through the window after its slip, which broke the outside run, and the loss came from the run rule after 107 cycles. Fix: the relock case waits two runs and the status read (132 cycles) for fallback, and the slip case keeps 72 cycles for a ring held a cycle off.

### Acquisition time with runs of 64

Cause: lock can only be found at the end of a whole run, so it comes up to two runs after the phase has settled, where the streak took 32 cycles. ACQUIRE_CYCLES (400) left no margin over the slow pole's 1.16 us at ss, -40 C, and FALLBACK_CYCLES (1536) fell short of the fine ramp, an acquisition and the hold. Fix: ACQUIRE_CYCLES is 500 and FALLBACK_CYCLES 1600. Against the run before, which also had the earlier corner files, the cold starts took 0.13 to 0.41 us longer, and the worst is 3.39 us at ss_hot.

### First judgement after a warm entry
Cause: after the divider left reset the first run of 64 decisions started on the next cycle, while the synchronised
count still lagged the divider by two cycles and the divider gives its first edge a reference period after the
release. The first run therefore counted 62 edges at most against the 63 to 65 asked, and lock after a warm entry or
a retry came at the second judgement, 64 cycles late. The loop's ngspice settling runs showed it: at tt all four
enabled runs held the bench's criterion with the logic's flag low after 66 cycles. The same cause made the plant's
PFD pump up through the releasing cycle, because it ignored the PFD's clear while the divider is in reset. Fix: the
first run after the release waits until the count shows the divider's first edge, and the plant holds its PFD
cleared while the divider is in reset and through the releasing edge's mark. The logic bench cases
warm_entry_first_judgement_injection and _fallback require lock 71 cycles after the control write, within 2. Run by
hand on a tree with the former logic and the new plant (`cocotb_run.run_cases` on the two cases), both failed with no
lock within 71 cycles. tests/test_model.py checks the plant's clear on a warm entry with the pump on, and both of its
cases fail on the former plant.

