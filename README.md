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

Each figure comes from one run of `.ci/run` on a fresh clone of 45cb3e5, whose `signoff run signoff/lynlock.toml`
ran the benches `blocks` (`python3 benches/blocks.py`), `loop` (`python3 benches/loop.py`) and `logic`
(`python3 benches/logic_bench.py`); it ended in SIGNOFF OPEN with 11 of 25 items passed. Schematic figures are
transistor-level ngspice with estimated wire loads. Model figures are the multirate timestamp model (`lynlock/model.py`)
fed by the same run's block benches, and its jitter is an estimate from simulated sensitivities and device noise. Bold
figures miss their limit.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| bottom of the band span, GHz (at most 3.5) | 1.56 | 0.98 | 3.07 | schematic, ring bench |
| top of the band span, GHz (at least 4.5) | 9.02 | 5.50 | 16.57 | schematic, ring bench |
| least band overlap, % (at least 5) | 26.2 | 12.0 | 40.3 | schematic, ring bench |
| β, least of early and late steps (at least 0.2) | **0.122** | **0.075** | **0.046** | schematic, beta bench, trim chosen as at test |
| β, greatest of early and late steps (at most 0.5) | **0.530** | 0.449 | 0.469 | schematic, beta bench, trim chosen as at test |
| fallback bandwidth, least over N, MHz (at least 8) | 14.6 | 10.4 | 16.4 | model |
| fallback bandwidth, greatest over N, MHz (at most 25) | 16.6 | 14.0 | 20.4 | model |
| fallback peaking, greatest over N, dB (at most 1.5) | 0.72 | 0.50 | 1.38 | model |
| random jitter with injection, ps rms (at most 3.5) | **13.1** | **20.6** | **25.0** | model, estimate |
| random jitter in fallback, ps rms (at most 6) | **8.2** | **11.3** | **7.1** | model, estimate |
| cold-start lock, worst N, µs (at most 4) | 2.98 | 3.75 | 1.95 | logic in Icarus around the model |
| loop locks: ten-cycle transistor runs and ngspice settling runs | 1 | **0** | **0** | schematic, loop bench; settling runs made in CI at tt alone (see below) |
| power with injection, mW (at most 10, tt) | 0.66 | 0.41 | 1.09 | schematic, loop bench, N = 18 |
| model against transistors, injection step, % (at most 20) | **48.3** | **21.0** | **26.5** | model and schematic, loop bench |
| model against transistors, fallback step, % (at most 20) | 11.4 | 4.4 | 15.2 | model and schematic, loop bench |
| figure of merit with injection, dB (stretch, at most -222, tt) | **-221.8** | | | model jitter estimate at N = 18 and loop-run power |
| reference spur, dBc (at most -30) | none | none | none | no run rests at an edge of the window |
| logic bench failures, reset unknowns (at most 0) | **11** of 116, 0 | | | cocotb and Icarus, no corner |

The loop follows the specification's two-run rule, because the whole loop on transistors costs about 8 ms a Newton
iteration. Ten reference cycles on transistors, started in lock, show the right count and a correction of the right
sign after a late and an early phase step with injection and a late step in fallback (doc/loop_bench.md). The
settling runs are ngspice with a phase-domain ring and divider fitted to the loop bench's own model inputs and every
other block on transistors (`benches/loop_settle.py`, doc/notes/settle.md). Both kinds of run carry the whole logic
in d_cosim: after its reset it takes the run's band, divide, trim and dead zone through its registers and then the
control word of a warm entry, and the mode starts on the next reference edge, which releases the divider. Two
injection runs start outside the detector's window on each side and two fallback runs an eighth of a period off.
Each must read outside at its first cycle, fall below a quarter of its start and stay inside for 32 cycles, and the
logic must read lock at its first judgement, 67 periods after the first comparison. The same runs with the injection
or the pump disabled fail both (`tests/cases/settle`, `tests/test_loop_settle.py`). At tt all four passed in this
run, with lock cycles 3, 5, 5 and 6 and the logic's lock at every first judgement, so `locked` is 1. A settling run
costs about 140 thousand Newton iterations, so CI makes them at tt alone, and at ss_hot and ff_cold `locked` stays 0
(`settle-corners` in `signoff/pending`); `make settle CORNER=C` makes them by hand on the corner files. The ten-cycle
runs end before the logic's first judgement and print how far short they stop. Their count and sign checks pass at
tt and ss_hot, and at ff_cold the injection run fails its early step, where the early side of the pull is weak.

The band search presets vctrl to the window's centre, 0.2287, 0.2299 and 0.2311 V at tt, ss_hot and ff_cold, so the
bracket of counts keeps the band whose needed vctrl lies nearest the centre, which is the rule of the model, the
channel figures, the noise bench and the loop's presets. The logic bench prints both bands for every N at every
corner, and in this run they agree everywhere (3, 3, 2, 2, 2 at tt, 1, 1, 0, 0, 0 at ss_hot and 7, 7, 7, 7, 6 at
ff_cold). The presets put each channel on N·f_ref in the ring-and-pump deck, read after the ring's bias lines have
settled from their start state, and the ring in each run's own deck then starts within 201 ppm of N·f_ref (-93 to
+201 ppm over the corners). The model's band row of each run is put through that deck's frequency, and the model
starts at the run's own vctrl. In this run it follows the transistors' fallback step within 11.4, 4.4 and 15.2% at
tt, ss_hot and ff_cold and their late injection step within 10.4, 9.8 and 5.6%, while the early injection step
misses at every corner (48.3, 21.0 and 26.5%): at tt and ff_cold the transistors' integral path stepped the fine
code once before it and the model's did not. The figure of merit takes the ring noise of the N = 18 channel whose
power it uses.

The lock detector judges runs of 64 decisions: lock needs 16 inside, early and late within 24 of each other and 63 to
65 feedback edges, because at the specification's 6 ps in fallback only 60 to 80% of the decisions fall inside the
PFD's own window. After the divider leaves reset the first run starts when the count shows the divider's first edge.
The logic bench's plant carries the ring's noise, seeded, at the model's estimate and at the specification's limits.
At the limits every cold start locks within 4 µs and injection holds 1000 cycles at every corner and N but ff_cold
N = 14, and a slip is flagged within 72 cycles. At the estimate injection loses lock at tt N = 16 to 18 and every N
at ff_cold, which the quiet ring must cure (doc/notes/logic.md).

Rows not yet met or not yet built are listed, with their reasons and best figures, in `signoff/pending`. The jitter
estimate misses in both modes at every corner, because of the noise of the ring's bias lines (vbp and vbn from the
replica bias), which the ring gain of 18 to 35 GHz/V turns into most of the ring's phase noise (doc/notes/noise.md).
The early side of the injection is weak (β_early 0.05 to 0.12, hold range one to two fine steps), which sets β_low,
the missing spur figure and the ff_cold loop. The CI run took 4.47 million ngspice Newton iterations, within the
budget of 4.5 million, and 160.7 CPU minutes for the benches (blocks 6.6 to 11.2 a run, loop 47.7, 19.2 and 36.3 at
tt, ss_hot and ff_cold, logic 1.7), 25 minutes of wall time on 8 cores. The budget is a count because CPU minutes
move twofold between hosts for the same work.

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
CPU time, ngspice time points and Newton iterations of each bench, and the total count against the budget of 4.5
million Newton iterations.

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
