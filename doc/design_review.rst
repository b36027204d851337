Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the requirements and the plan. Each
finding below is a failing case worked by hand, with the fix that the plan now carries and the run that covers it. A
finding whose run does not exist yet names the row of ``signoff/pending`` that stands in for it. Findings R1 to R11 come
from the first review and S1 to S5 from a second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Parked vctrl leaks on the loop capacitor (about 2 nA at ss_hot, 5 nA at ff 125 C), uses half the fine range in
       0.1 to 0.6 ms, and fallback had no way back to injection.
     - blocking
     - Parking holds every off device on vctrl at zero volts. Fallback steps the fine code back to mid-scale while the
       PLL follows and returns to injection after lock.
     - Pump bench figures ``droop_mv_per_us`` and ``fine_life_ms`` at every corner. The cocotb droop case is pending
       (``logic-bench``).
   * - R2
     - The spur budget added one tone as powers, and a sign-only detector never rests, so the code toggles a whole step
       (-28.9 dBc at N = 18).
     - serious
     - Three-state window detector (early, late, inside) and an integral path that holds while inside. One fine step
       is at most 0.05% and at most 2·β·δ a cycle.
     - Loop bench ``spur_dbc`` at N = 18. Ring bench ``fine_step_max_pct``. The cocotb inside-hold case is pending
       (``logic-bench``); the Icarus bench of the integral path holds still for constant and random inside.
   * - R3
     - Eight bands of 16% cover only 2.04:1, while one code table must serve ss_hot and ff_cold (1.33·R:1 with R of 2.2
       to 2.9), so N = 14 and 15 had no band at ff_cold.
     - serious
     - Band span set from the measured R as (1.33·R·1.07^7)^(1/8), with coarse steps keeping 7% overlap.
     - Ring bench ``range_low_ghz``, ``range_high_ghz``, ``band_overlap_pct`` at every corner and with wire loads
       doubled. The crossings are pending (``crossings``).
   * - R4
     - A binary search that keeps the slower end of its bracket picks a band that cannot reach the channel, and a 0.5%
       miss counts 64.3 and could pass as lock.
     - serious
     - Both bands of the final bracket are counted and the nearer kept. Lock needs 32 cycles inside the phase window as
       well as matching counts. Acquisition times out and retries once, then flags.
     - Pending (``sequencer``, ``logic-bench``). The loop bench already requires 32 cycles inside the window and matching
       feedback periods.
   * - R5
     - The loop bench and CI did not fit their time limits (28 to 40 CPU minutes a corner, 234 minutes in all).
     - blocking
     - One transient per mode and corner, both modes side by side, faults aimed at short benches.
     - Loop bench prints ``loop_cpu_min`` and ``loop_wall_min``, blocks bench ``blocks_cpu_min``; CI prints them. The
       ss_hot loop reached its stop time in 33.2 CPU minutes and 16.8 minutes of wall time
       (``python3 benches/loop.py --corner ss_hot``, sharing the cores with other runs), and ff_cold, at a 2.5 ps step,
       in 46.8 and 22.3 (doc/loop_bench.md).
   * - R6
     - Register writes could leave a running loop broken and unflagged (divide written in injection, dead zone of 0).
     - serious
     - Divide applied at band search, a write while running restarts it. Band and fine writable only with the loop
       disabled. Dead zone below the model's stable minimum refused and flagged.
     - Pending (``register-block``, ``logic-bench``).
   * - R7
     - An NMOS injection switch driven from vdd has 0.18 to 0.27 V of overdrive at the cold slow corner against a Vtn of
       0.297 V, so β collapses.
     - serious
     - PMOS injection switch, β budgeted at both ends of the vctrl window, over N and temperature, at the test trim.
     - Beta bench ``beta_min`` and ``beta_max`` over N = 14 and 18 at both ends of the vctrl window, at every corner.
   * - R8
     - With the code moving, a model of β alone cannot match a transistor step, and a step beyond a quarter period slips
       the ring by half a period.
     - serious
     - The model's injection case carries the tracking path as built. Every bench step stays within an eighth of a
       period.
     - The loop runs start from an eighth of a period (``*_phase_error_start_ps``). The model comparison is pending
       (``model``).
   * - R9
     - At a fixed residual the spur grows with f_out, so a run at N = 14 passes where N = 18 fails, and power was judged
       at 4.0 GHz.
     - serious
     - Injection runs at N = 18 at every corner and power is judged there.
     - Loop bench prints ``injection_channel_n`` and ``fallback_channel_n`` beside its figures. The every-N sweep is
       pending (``sweep``).
   * - R10
     - At ff_cold the search probes bands near 5.3 GHz, above the divider's budget, and a miscount steers the search wrong.
     - minor
     - The divider budget is the fastest band at preset vctrl at ff_cold, with 10% margin.
     - Divider bench ``divider_max_ghz`` against ``divider_probe_ghz``, band 0 at the preset vctrl of the same run
       plus 10%, at every corner. Every N counts at 11.8 GHz at ff_cold. Bands above the preset are pending
       (``divider-fastest-band``).
   * - R11
     - A 0.5 ps and 1 ps jitter budget needs a ring figure of merit near -162 dB.
     - minor
     - Budget of 1 ps with injection and 2 ps in fallback.
     - Pending (``model``, ``noise``).
   * - S1
     - When the ring is late the detector sees the error after correction, (1-β)·φ, so a code can rest at
       φ = (δ + t_off)/(1-β), giving D = 7.3 ps (-29.6 dBc) at β = 0.4. A spur run that starts on frequency misses it.
     - serious
     - The late side is budgeted as β/(1-β)·(δ + t_off). The spur is measured with the ring offset towards an edge of the
       resting window.
     - The loop bench's spur run starts the fine code the largest number of steps slow whose balance lies inside the
       window's slow edge, 9.1, 8.5 and 4.2 steps at tt, ss_hot and ff_cold, and reads ``spur_dbc`` only when it rests
       there (B29). The fast edge is not run, because a ring one or two fine steps fast slips before it rests
       (``injection-range``).
   * - S2
     - Warming from -40 C after band search can run vctrl out of its window. Lock is then lost once and never regained,
       so no second failure restarts the search.
     - serious
     - Band span sized for the drift from a search at either temperature extreme. A fallback lock timeout restarts band
       search.
     - Pending (``band-drift``, ``sequencer``).
   * - S3
     - A 10 mV threshold sigma gives about 8 ps sigma of static phase offset through the pump and PFD, so parts settle
       outside the lock window or lock with a larger t_off.
     - serious
     - A fixed-seed mismatch run of the pump, PFD and replica path reporting static offset, δ and t_off, with an offset
       trim if needed.
     - Pending (``mismatch-offset``).
   * - S4
     - Droop that just meets its budget saturates the fine code again 0.88 ms after the first fallback, which counts as a
       second failure and restarts band search.
     - serious
     - Fine-code saturation that relocks is not a failure. Only repeated lock loss or failure to relock restarts the
       search.
     - Pending (``sequencer``, ``logic-bench``).
   * - S5
     - No register reports β or pulse width, so the β rows could rest on a trim code that no tester could find.
     - serious
     - A trim procedure on a quantity the tester can read, at stated test conditions, chosen per process and then kept
       at the corner.
     - The beta bench chooses the code at 25 C and 0.70 V on the corner's own process and keeps it at the corner. The
       quantity a tester reads is pending (``trim-procedure``).

Review of the first loop
------------------------

The first transistor loop was reviewed by reading its netlists, benches, block notes and pending list. Findings L12 to
L19 below carry the numbers of that review, and L20 to L22 were found in the loop and block runs that followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L12
     - At ff_cold the injection run started two ring cycles off (-413 ps) and never locked, while its aligned preset run
       did not.
     - serious
     - Cause found: the divider's 2/3 prescaler runs through reset, so its phase at the release sets the first count,
       and the reference was placed from another deck's first edge. Every run now places its reference from a trial of
       exactly its own deck, and checks its first comparison (doc/notes/loop.md).
     - Loop bench ``*_phase_error_start_ps`` and ``lock_corners`` at every corner.
   * - L13
     - The search kept a band that cannot reach the channel at ss_hot (N = 17 and 18), and probed bands that the divider
       cannot count at ff_cold.
     - blocking
     - The search starts from the slow end and never probes above the divider limit. The bracket's band is chosen by the
       needed vctrl, with the limit scaled by band 7's speed at the preset, since the preset moves with the process.
       The divider is benched to 1.1 times band 0 at the preset vctrl.
     - Logic bench cold starts at N = 14 to 18 at every corner and the divider-drop cases. Blocks bench
       ``divider_max_ghz`` and ``divider_probe_ghz``.
   * - L14
     - The acquisition timeout was shorter than the fallback loop's settling from the search's residual error.
     - blocking
     - ACQUIRE_CYCLES is set from the slow pole of 200 ns and a 12% residual error, with one retry.
     - Logic bench cold starts, blocks bench ``lock_time_us`` from the model at every corner.
   * - L15
     - The fine range's life was computed from the planned 6.4% and missed 1 ms in the bands of the ff_cold channels.
     - serious
     - The life is computed per channel from the measured range of its band and the measured droop. Saturation that
       relocks is no failure. The circuit repair (droop or fine bank) is not made yet.
     - Blocks bench ``fine_life_min_ms``; logic bench droop cases at each corner. Pending (``fine-life``).
   * - L16
     - The injection pulls one way only, and a single secant β hid the weak early side.
     - serious
     - β is printed for early and late steps separately with hold ranges on both sides, and the model takes the
       measured pull curve. The loop runs an early phase step beside the late one. The circuit repair is not made yet.
     - Blocks bench ``beta_early_*``, ``beta_late_*``, ``hold_*``. Pending (``beta_low``, ``beta_high``,
       ``injection-range``).
   * - L17
     - The spur was judged on one case that is not the worst, and δ was below the blind half-width.
     - serious
     - The loop bench's spur run rests at the slow edge of the window, the worst one, where the pull is steepest. The
       fast edge slips before it can rest there, because the early side holds only one to two fine steps. δ against
       the blind half-width is left to the window's repair (B29).
     - Loop bench ``spur_dbc`` at every corner from the spur run (B29). Pending (``lynlock:spec:spur``).
   * - L18
     - The beta bench kept its trim in a cache.
     - minor
     - The cache is removed, and every run chooses its trim.
     - Reading benches/beta_bench.py.
   * - L19
     - CI did not fit a 2-core machine (200 to 312 CPU minutes).
     - serious
     - The loop follows the specification's two-run rule: ten reference cycles on transistors started in lock, and
       settling runs on the model with inputs measured in the loop's own folder. Every block bench is sized in cycles
       of its own signal, at the step its figure needs, with a finer rerun where ngspice stalls. The beta bench starts
       the divider buffer at its swing and spaces its pulses a few ring periods apart. The noise bench takes its
       channels from the ring bench of the same run. The divider counts over one fb interval, with wire loads doubled
       at the probe alone. The loop measures only what its model reads: the divider's delay, the detector over the
       window's phases, the noise at its injection channel's N with the channel put on frequency from the presets'
       table, and its second channel's first probe starts from the first channel's deck-to-table ratio. The CPU report
       prints ngspice time points and Newton iterations beside CPU minutes, and every ngspice log its analysis time.
     - ``.ci/run``'s CPU report: 165.6 and 154.6 CPU minutes for the same Newton iterations on fresh clones of
       5c72fcb and eb04eac (202 and 192 in the two CI runs before), and 124.5 CPU minutes for 3.32 million Newton
       iterations on a fresh clone of af2f8cb. The report now judges the total count against the budget of 4.5
       million Newton iterations (``tests/test_cpu_report.py``): 4.47 million, 160.7 CPU minutes, on a fresh clone of
       45cb3e5.
   * - L20
     - The transistor fallback run removed 72 to 89% of its phase step in the first cycle against the model's 17 to
       22%, which read as a proportional gain four times the model's.
     - serious
     - Cause found in the bench, not the loop. The receiver's coupling capacitor started at its trip point and walked
       ref_clk 6 to 10 ps late in the first cycle and 1 to 2.5 ps a cycle after, and park was released 0.2 ns before
       the first edge, where the replica's dip moved the ring early. The capacitor now starts at the reference's mean
       and the logic releases park on the entry edge, a reference period before the first comparison. Gains fitted to the records agree with the model's within 35%
       (doc/notes/model.md).
     - Loop bench ``step_error_fallback_pct`` at every corner.
   * - L21
     - With the ff options, parked vctrl fell about 2.9 mV/us in the loop, a thousand times the pump bench's droop, and
       the ff_cold injection run slipped after its early step.
     - serious
     - The 100 MOhm shunt on every node of the ff options drained vctrl. The shunts are 100 GOhm
       (doc/notes/settle.md).
     - Loop bench ``injection_ok`` and ``injection_fine_max`` at ff_cold.
   * - L22
     - The beta bench's divider buffer started at half supply, so the ring's period drifted 0.1% over 5 ns and the
       nulls sat 0.4 to 0.7 ps late, which raised β_late by up to 0.08.
     - minor
     - The buffer's inputs start with stage 1's swing, and a case whose null is far from where it was placed runs
       again from it.
     - Blocks bench ``beta_late_*`` at every corner (doc/notes/pulser.md).

Review of the model and logic
-----------------------------

The model, the noise estimate, the logic and the loop bench were reviewed by reading their sources and records and by
one independent review with the requirements, the plan and the project's files. Findings M23 to M28 carry the numbers
of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - M23
     - In fallback the model's rms phase error at the PFD (7.5 ps at tt, 14 ps at ss_hot, 5.0 ps at ff_cold) is
       larger than the PFD's own half-window (5.7, 7.8 and 4.2 ps), so 32 inside decisions in a row almost never
       come and every cold start would end in the calibration-failure flag. The logic bench could not show it, since
       its plant was noiseless and its fallback window was δ over the marker slope.
     - blocking
     - The plant carries the ring's noise from the corner's estimate, seeded, and at the specification's limits
       (3.5 ps with injection, 6 ps in fallback), with the PFD's own window while the pump is on. Lock is judged on
       runs of 64 decisions: at least 16 inside, early and late within 24 of each other, and 63 to 65 feedback edges.
       A run with fewer than 8 inside or a difference above 40, or 64 outside decisions in a row, loses lock. The
       corner files carry the pull measured across the basin, so the plant pulls where the transistors do.
     - Logic bench cases ``noise_LEVEL_cold_start_*``, ``noise_LEVEL_hold_*``, ``slip_flagged_*`` and
       ``fallback_relock_*`` at every corner, and ``tests/test_logic_bench.py`` (a slip must be flagged within 72
       cycles). With the noise at the estimate injection loses lock at ss_hot and ff_cold, a listed miss of the ring's
       noise (``lynlock:spec:logic_failures`` in ``signoff/pending``).
   * - M24
     - The settling runs behind both lock rows were runs of the model that start inside the window and still pass
       with the pull set to zero. At ss_hot the injection run started at 31.7 ps and ended at 31.4 ps and counted
       as locked, while the transistor run slipped about 4 ps a cycle.
     - blocking
     - The settling run is the specification's: ngspice with a phase-domain ring and divider fitted to the run's
       own model inputs and every other block on transistors (``benches/loop_settle.py``). Injection runs start
       outside the window on each side, by half its half-width, fallback runs an eighth of a period off, and a run
       passes when it started outside on its side, its error has fallen below a quarter of its start and it stayed
       inside for 32 cycles. The loop bench's ``locked`` takes these runs and the ten-cycle transistor runs; the
       model's runs print as ``model_settle_*``. With the whole logic four runs cost about 0.6 million Newton iterations a corner, so CI makes them
       at tt alone, and lock_corners stays open at ss_hot and ff_cold.
     - ``tests/test_loop_settle.py`` on the committed tt records (all four runs start outside on their side and
       pass; with the injection or the pump disabled all four fail); the loop bench at tt in CI; ss_hot and ff_cold
       by ``make settle`` (doc/notes/settle.md). Pending (``settle-corners``, lock_corners).
   * - M25
     - At ff_cold the logic's cold starts chose bands 7, 6, 6, 5, 5 for N = 14 to 18, while the model, the channel
       figures, the noise bench and the loop bench took 7, 7, 7, 7, 6, because the search compared only the two bands
       of the bracket found at a preset 33 mV above the window centre, with a limit fitted on the corner speeds.
     - serious
     - The preset sits at the window centre at every corner (0.2287, 0.2299 and 0.2311 V at tt, ss_hot and ff_cold,
       ``python3 benches/pump_bench.py --corner CORNER``), and the bracket keeps the fast band when the product of
       its counts is below 4096, which at a centred preset is the band whose needed vctrl lies nearer the centre.
       That is the rule of the model's ``channel_band``, the channel figures, the noise bench and the loop's presets.
     - The logic bench prints the band of every cold start beside the model's for N = 14 to 18 at every corner and
       fails a cold start whose band differs. ``tests/test_logic_bench.py`` runs the ff_cold N = 16 cold start with
       the preset put back 33 mV above the centre, where the check must fail.
   * - M26
     - The ring's free-running phase noise is 15 dB above its budget, and the bias lines (vbp and vbn from the
       replica bias) give 93 to 96% of it at 1 MHz.
     - blocking
     - Quieter bias lines and stage devices. The circuit repair is not made yet.
     - Pending: ``lynlock:spec:jitter_injection`` and ``lynlock:spec:jitter_fallback`` in ``signoff/pending``.
   * - M27
     - The model's pull curve ended a 16th of a period from the null, where the transistors still pull, so after the
       late step the model's trace stayed flat (392% at tt on the injection step). Its band table sits 1.6% off the
       ring at tt, and the ss_hot ring starts about 780 ppm off.
     - serious
     - The beta bench measures the case that the model takes, and the loop's own case, across the basin, out to
       about a quarter period each side of the null, where the early side has reversed and the pulse meets the
       crossing of the other sense (``beta_bench.BASIN_TARGETS``). The loop bench puts each run's band row of the
       model's table through that run's own trial frequency at its band, vctrl and code, prints the correction and
       the offset left, and gives no comparison beyond 1000 ppm. The ss_hot start offset came from the presets'
       probes, which read the ring before its bias lines had settled from the start state (about 10 ns, 750 ppm at
       ss_hot). Each probe now reads the ring from 12 to 16 ns, and the trial reads it over the two reference periods
       before the entry, so the runs start within a few hundred ppm of N·f_ref at every corner (loop notes, "The
       probes read the ring before its bias lines settled").
     - Loop bench ``RUN_table_offset_ppm``, ``RUN_table_correction_ppm`` and ``step_error_*_pct`` at every corner
       (pending ``step_injection``, ``step_fallback``), ``tests/test_loop_params.py`` (the corrected row passes through
       each channel's frequency) and ``tests/test_loop_model.py`` (a table 2000 ppm off gives no comparison).
   * - M28
     - After div_rstb rose on a ref_clk edge, the divider's 2/3 prescaler, which its reset left running, made the
       first feedback edge come 4 to 7 ring cycles later than N, so the loop bench carried the integral path alone
       and the logic's lock detection and fallback never acted on transistors.
     - serious
     - The divider's reset holds every state statically in the state that follows an fb edge, and the release
       reaches the prescaler's clock through three latches, so the first fb edge comes N clock edges after the first
       clock edge after the release, as in lock, where the release comes about 80 ps before that edge. The PFD's
       flops stay cleared until about 0.9 ns after the release, so the first fb edge pairs with the right marker. The
       logic does not preset vctrl in idle, and after the divider leaves reset its lock detector starts the first run
       when its count shows the divider's first edge, so a warm entry is judged 67 periods after the first
       comparison. The loop bench's transistor runs and its ngspice settling runs carry the whole logic in d_cosim and
       enter their modes through its registers, and each settling run lasts past the logic's first judgement.
     - Divider bench ``div_first_edge_cycles_nNN`` and ``div_first_edge_ok`` at every corner and
       ``tests/test_divider.py`` (the reading fails on the old divider's first edges); the loop bench's
       ``RUN_logic_*`` and ``settle_RUN_logic_*`` figures, with a settling run passing only when the logic reads lock
       at its first judgement as well (``tests/test_loop_settle.py`` on the tt records, whose disabled twins never
       read lock); logic bench cases ``warm_entry_first_judgement_*``, which fail on the logic whose first run counted
       62 edges.

Review of the ring, bias and injection
--------------------------------------

The ring, pump, pulser and top netlists, their notes, the tt settling records and the corner files were read in one
independent review, and the CI budget was read from the fresh-clone CI runs. Findings B29 to B34 carry the
numbers of that review. Each row names the figure that shows the finding at every corner. The circuit repairs that
follow from them are not made yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B29
     - fb is clocked from stage 1, which the short holds, so the PFD's window is about 18.7 ps of ring phase each side
       of a centre 7.4 ps late at tt. The integral path holds anywhere inside it, and a ring 0.285% slow rests at the
       slow edge, where the pull removes about 11.4 ps a cycle (-26 dBc at tt, -24 dBc at ss_hot by hand). The spur
       run planned before rested at the fast edge, which is the harmless one.
     - blocking
     - The resting window must be set from the spur at its slow edge, within 4.4 ps of pull a cycle at every corner,
       with a marker that follows corner and vctrl. The repair is not made yet.
     - The loop bench's spur run (``benches/loop_spur.py``) at N = 18 at every corner: the fine code is set the
       largest number of steps slow whose balance lies inside the slow edge, the run rests when the code holds, the
       detector reads inside and the phase holds over four reference periods, and only then prints ``spur_dbc``,
       with ``spur_correction_ps``, ``spur_predicted_dbc``, ``spur_slow_edge_ps`` and ``spur_rest_ps`` beside it
       (doc/loop_bench.md, "Spur run"). ``tests/test_loop_spur.py`` fails the rest on a record with the injection
       disabled, one whose code moves and one read outside. Pending (``lynlock:spec:spur``).
   * - B30
     - A capacitor bank scales a band without changing its shape over vctrl, so the coarse bank cannot lower the
       ring's relative gain, which the stage sets at about 6.4, 5.0 and 7.0 per volt at tt, ss_hot and ff_cold.
     - serious
     - The bank is no noise lever. A lower relative gain must come from the stage's tuning law. The bias lines are
       budgeted at vctrl: 8.4, 6.3 and 8.7 nV/√Hz at 1 MHz at tt, ss_hot and ff_cold.
     - Ring bench ``bandK_span_pct``, ``bandK_relative_gain_per_v``, ``band_span_min_pct``, ``band_span_max_pct``,
       ``relative_gain_min_per_v`` and ``relative_gain_max_per_v`` at every corner, and ``tests/test_block_figures.py``.
       Noise bench ``noise_bias_vctrl_worst_nv_per_rthz`` and ``noise_bias_vctrl_over_budget_db`` at every corner,
       and ``tests/test_noise.py``. Pending (``lynlock:spec:jitter_injection``, ``lynlock:spec:jitter_fallback``).
   * - B31
     - vbp is the loop resistor, so a capacitor on vbp either lands a pole on the loop's zero (about 17.5 pF) or
       filters nothing within the injection's suppression band (0.40 pF costs 11 degrees for 0.5 dB).
     - serious
     - vbp is quieted by transconductance: the vbp buffer and the proportional pump are scaled by one factor, which
       keeps the zero and the bandwidth. vbn's share is cut inside the bias amplifier. The repair is not made yet.
     - Noise bench ``noise_bias_vbp_share_pct_nN``, ``noise_bias_vbn_share_pct_nN`` and
       ``noise_bias_correlation_share_pct_nN`` at every corner (the correlation term goes with vbp, so a vbp filter
       removes both), and ``tests/test_noise.py``. Bandwidth and peaking after the repair are blocks bench rows.
   * - B32
     - The pull curve is an odd part of 3.7 to 5.5 ps and an even part of about 7 ps that advances the ring on both
       sides, because the 4-fin switch is no stronger than the stage load. On the early side they subtract, and trim
       and timing only slide the curve with its null.
     - blocking
     - A switch of about five times the fins, gate-charge cancellation by half-size dummies, and the dummies on
       stages 2 to 4 following. The repair is not made yet.
     - Beta bench ``pull_odd_16th_ps``, ``pull_odd_8th_ps``, ``pull_even_16th_ps``, ``pull_even_8th_ps``,
       ``pull_gap_*_ps``, ``hold_fast_min_pct`` and ``hold_slow_min_pct`` at every corner, and
       ``tests/test_block_figures.py``. Pending (``lynlock:spec:beta_low``, ``injection-range``).
   * - B33
     - Four times the gate area of whatever sets the bias flicker was to be added on vctrl, which would raise the
       parked leakage 2.5 to 3 times and cut the fine life to about 0.15 ms at ff_cold.
     - serious
     - Split the bias noise by device before adding area. Where area goes on vctrl, the loop capacitor and the
       integral pump current are raised by one factor. The split shows that the replica half-stage (``nmnrt``,
       ``nmprd``, ``nmprb``) sets the bias noise, that of the three only ``nmprb`` has its gate on vctrl, and that at
       1 MHz the white part alone is over every budget, so gate area cannot meet it.
     - Noise bench ``noise_bias_deviceK_nv_per_rthz`` with its ``_flicker_`` and ``_white_`` parts (K = 1 to 3) and
       the printed device names at every corner, and ``tests/test_noise.py``. Fine life is pending (``fine-life``).
   * - B34
     - The same 4.10 million Newton iterations took 211.4 CPU minutes on one host and 105.5 on another, so a budget
       in CPU minutes is true on one machine and false on the other.
     - minor
     - The budget is a count: 4.5 million ngspice Newton iterations before the faults and 5.0 million with them,
       with the CPU minutes printed beside it.
     - ``benches/cpu_report.py`` prints the total count against the budget at the end of ``.ci/run``, and
       ``tests/test_cpu_report.py``.
