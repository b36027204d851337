# lynlock

lynlock is an injection-locked ring clock multiplier for the forwarded clock of a die-to-die link. It multiplies a
250 MHz reference by N = 14 to 18 and delivers a 3.5 to 4.5 GHz CMOS clock, on ASAP7 low-threshold FinFETs at
0.7 V ±5% from -40 to 125 °C. A self-biased charge-pump PLL first brings a four-stage differential ring to N times the
reference. The pump is then parked, and each reference edge is injected into the ring by briefly shorting the
differential nodes of stage 1, which removes a fraction β of the ring's phase error every reference cycle. A digital
integral path on the fine capacitor code keeps the free-running ring on frequency while the pump is parked. The same
PLL with injection off is the fallback mode.

```
ref_in --> receiver --> ref_clk ---------------------------------------------> logic clock
                           |
                           +--> pulser ==short==> ring stage 1 (s1p, s1n)
                                   |
                                   +-- ref_mark --> pfd.ref
ring stage 1 --> buffer --> clk_div --> divider /N --> fb --> pfd.fb, logic
pfd --> up, dn --> pump --> vctrl (loop capacitor), vbp, vbn --> ring
pfd --> early, late --> logic --> band, fine, nsel, trim, inj_en, park, preset, div_rstb
ring stage 3 --> buffer --> clk_out
```

## Results

Each figure comes from one run of `.ci/run` on a fresh clone of 34456f2, whose `signoff run signoff/lynlock.toml` ran the benches
`blocks` (`python3 benches/blocks.py`), `loop` (`python3 benches/loop.py`) and `logic`
(`python3 benches/logic_bench.py`); it ended in SIGNOFF OPEN with 10 of 25 items passed. Schematic figures are
transistor-level ngspice with estimated wire loads. Model figures are the multirate timestamp model (`lynlock/model.py`)
fed by the same run's block benches, and its jitter is an estimate from simulated sensitivities and device noise. Bold
figures miss their limit.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| bottom of the band span, GHz (at most 3.5) | 1.56 | 0.98 | 3.07 | schematic, ring bench |
| top of the band span, GHz (at least 4.5) | 9.02 | 5.50 | 16.57 | schematic, ring bench |
| least band overlap, % (at least 5) | 26.2 | 12.0 | 40.3 | schematic, ring bench |
| β, least of early and late steps (at least 0.2) | **0.122** | **0.076** | **0.048** | schematic, beta bench, trim chosen as at test |
| β, greatest of early and late steps (at most 0.5) | **0.548** | 0.447 | 0.479 | schematic, beta bench, trim chosen as at test |
| fallback bandwidth, least over N, MHz (at least 8) | 14.8 | 8.3 | 18.6 | model |
| fallback bandwidth, greatest over N, MHz (at most 25) | 16.9 | 10.9 | 23.4 | model |
| fallback peaking, greatest over N, dB (at most 1.5) | 0.70 | 0.75 | 1.11 | model |
| random jitter with injection, ps rms (at most 3.5) | **12.9** | **27.1** | **18.1** | model, estimate |
| random jitter in fallback, ps rms (at most 6) | **8.0** | **16.5** | 5.1 | model, estimate |
| cold-start lock, worst N, µs (at most 4) | 2.88 | 3.39 | 2.62 | logic in Icarus around the model |
| loop locks: ten-cycle transistor runs and ngspice settling runs | 1 | **0** | **0** | schematic, loop bench; settling runs made in CI at tt alone (see below) |
| power with injection, mW (at most 10, tt) | 0.65 | 0.41 | 1.08 | schematic, loop bench, N = 18 |
| model against transistors, injection step, % (at most 20) | 8.0 | **252** | 9.8 | model and schematic, loop bench |
| model against transistors, fallback step, % (at most 20) | 18.3 | **63.8** | 7.4 | model and schematic, loop bench |
| figure of merit with injection, dB (stretch, at most -222, tt) | -222.6 | | | model jitter estimate at N = 18 and loop-run power |
| reference spur, dBc (at most -30) | none | none | none | no run rests at an edge of the window |
| logic bench failures, reset unknowns (at most 0) | **13** of 114, 0 | | | cocotb and Icarus, no corner |

The loop follows the specification's two-run rule, because the whole loop on transistors costs about 8 ms a Newton
iteration. Ten reference cycles on transistors, started in lock, show the right count and a correction of the right
sign after a late and an early phase step with injection and a late step in fallback (doc/loop_bench.md). The
settling runs are ngspice with a phase-domain ring and divider fitted to the loop bench's own model inputs and every
other block on transistors (`benches/loop_settle.py`, doc/notes/settle.md). Two injection runs start outside the
detector's window on each side and two fallback runs an eighth of a period off, and each must read outside at its
first cycle, fall below a quarter of its start and stay inside for 32 cycles; the same runs with the injection or
the pump disabled fail (`tests/cases/settle`, `tests/test_loop_settle.py`). At tt all four passed in this run (lock
cycles 3, 8, 5 and 6), so `locked` is 1 and lock_typical is met on runs that can fail. A settling run costs about 85
thousand Newton iterations, four times the 20 thousand aimed at, so CI makes them at tt alone, and at ss_hot and
ff_cold `locked` stays 0 (`settle-corners` in `signoff/pending`); `make settle CORNER=C` makes them by hand on the
corner files, where three of the four pass at ss_hot and two at ff_cold, the others resting at an edge of the
detector's window or overshooting in fallback (doc/notes/settle.md). At ss_hot the transistor injection run also fails its sign check at the early step, because the early
side of the pull repels there.

The beta bench now measures the pull across the basin, to about 25 ps early of the null, where the early side turns,
and 41 to 44 ps late, where the late side still pulls 5 to 16 ps a pulse. With that curve the model follows the
transistors' injection steps within 10% at tt and ff_cold (392% and 241% before), and its fallback step at tt and
ff_cold (doc/model_comparison.md). With wire loads doubled every blocks row prints a figure at every corner, and
β_min falls to 0.017 at ss_hot. The figure of merit takes the ring noise of the N = 18 channel whose power it uses. No
run measures the injection power at N = 14, so the worst channel's figure of merit is not given (`fom-channel` in
`signoff/pending`).

The lock detector judges runs of 64 decisions: lock needs 16 inside, early and late within 24 of each other and 63 to
65 feedback edges, because at the specification's 6 ps in fallback only 60 to 80% of the decisions fall inside the
PFD's own window. The logic bench's plant carries the ring's noise, seeded, at the model's estimate and at the
specification's limits. At the limits every cold start locks within 4 µs and injection holds 1000 cycles at every
corner and N but ff_cold N = 18, and a slip is flagged within 72 cycles. At the estimate injection loses lock at
ss_hot and ff_cold, which the quiet ring must cure (doc/notes/logic.md).

Rows not yet met or not yet built are listed, with their reasons and best figures, in `signoff/pending`. The jitter
estimate misses with injection at every corner, and in fallback at tt and ss_hot, because of the noise of the ring's
bias lines (vbp and vbn from the replica bias), which the ring gain of 18 to 35 GHz/V turns into most of the ring's
phase noise (doc/notes/noise.md). The early side of the injection is weak (β_early 0.05 to 0.12, hold range one to two
fine steps), which sets β_low, the missing spur figure and the ss_hot loop. The CI run took 31 minutes of wall time on
8 cores and 203.2 CPU minutes for the benches (blocks 12.8 to 17.7 a run, loop 55.2, 19.6 and 31.7 at tt, ss_hot and
ff_cold, logic 4.2), for 3.73 million Newton iterations, of which the settling runs at tt took 0.41 million. The
same host ran 1.57 times slower per Newton iteration than for the CI run of a097fb5, which took 115 CPU minutes for
3.32 million (the blocks bench at tt: the same 389,129 iterations in 16.6 against 10.5 CPU minutes); at that run's
speed this one would take about 129. The CPU figure moves with the machine and its load as well as with the work,
and measured here it is over the plan's 150 (`ci-budget` in `signoff/pending`).

## Set-up and use

The project needs the sign-off command `signoff`, which must be on the machine; it judges every row of the
specification and its last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`. Everything else (ngspice, Icarus Verilog, the Python packages in
`requirements.txt`) is installed by the first make target that needs it, so on a fresh machine two commands do all:

| command | what it does |
|---|---|
| `make signoff` | installs what is missing, builds the logic for d_cosim and runs `signoff run` on every configuration in `signoff/` |
| `make test` | installs what is missing and runs the project's tests (pytest, the Icarus bench of the integral path and the Icarus reset test of the whole logic) |

While designing, `make blocks CORNER=tt` and `make loop CORNER=tt` run one bench at one corner through `signoff sim`,
`make logic` runs the logic bench, and `make settle CORNER=tt` runs the settling deck in ngspice on a corner file. CI runs `.ci/run`, which does both of the above, prints `signoff/pending` and the
CPU time, ngspice time points and Newton iterations of each bench.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block (receiver, pfd, pump, ring, divider, pulser, buffer) and the top level `lynlock.sp`; `spice/dev/` holds the behavioural stand-ins of the development deck |
| `rtl/` | the logic in SystemVerilog (sequencer, band search, lock detection, register block, integral path) and its d_cosim wrappers |
| `benches/` | the block benches, the noise bench, the model bench, the loop bench and its presets, and the cocotb logic bench; `blocks.py`, `loop.py` and `logic_bench.py` are the sign-off benches |
| `lynlock/` | the ngspice runner, the measurement code, the loop model and the noise estimate |
| `tests/` | pytest tests of the measurement code, model, noise estimate and bench helpers, the Icarus benches of the logic, and the corner parameters of the logic bench in `tests/cases/corners/` (generated by `benches/corner_parameters.py`) |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, block notes with their design failures |
