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

Each figure comes from one run of `.ci/run` on a fresh clone of 4e22f2e, whose `signoff run signoff/lynlock.toml`
ran the benches `blocks` (`python3 benches/blocks.py`), `loop` (`python3 benches/loop.py`) and `logic`
(`python3 benches/logic_bench.py`) and ended in SIGNOFF OPEN with 11 of 25 items passed. Schematic figures are
transistor-level ngspice with estimated wire loads. Model figures are the multirate timestamp model
(`lynlock/model.py`) fed by the same run's block benches, and its jitter is an estimate. Bold figures miss their limit.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| bottom of the band span, GHz (at most 3.5) | 1.56 | 0.98 | 3.07 | schematic, ring bench |
| top of the band span, GHz (at least 4.5) | 9.02 | 5.50 | 16.57 | schematic, ring bench |
| least band overlap, % (at least 5) | 26.2 | 12.0 | 40.3 | schematic, ring bench |
| β, least of early and late steps (at least 0.2) | **0.122** | **0.075** | **0.046** | schematic, beta bench, trim chosen as at test |
| β, greatest of early and late steps (at most 0.5) | **0.530** | 0.449 | 0.469 | schematic, beta bench, trim chosen as at test |
| fallback bandwidth, least over N, MHz (at least 8) | 14.6 | 10.4 | 16.4 | model |
| fallback bandwidth, greatest over N, MHz (at most 25) | 16.5 | 14.0 | 20.4 | model |
| fallback peaking, greatest over N, dB (at most 1.5) | 0.72 | 0.49 | 1.38 | model |
| random jitter with injection, ps rms (at most 3.5) | **13.1** | **20.6** | **25.0** | model, estimate |
| random jitter in fallback, ps rms (at most 6) | **8.2** | **11.3** | **7.1** | model, estimate |
| cold-start lock, worst N, µs (at most 4) | 2.98 | 3.75 | 1.95 | logic in Icarus around the model |
| loop locks: ten-cycle transistor runs and ngspice settling runs | 1 | **0** | **0** | schematic, loop bench; settling runs made in CI at tt alone |
| power with injection, mW (at most 10, tt) | 0.66 | 0.41 | 1.09 | schematic, loop bench, N = 18 |
| model against transistors, injection step, % (at most 20) | **48.3** | **21.0** | **26.5** | model and schematic, loop bench |
| model against transistors, fallback step, % (at most 20) | 11.4 | 4.5 | 15.2 | model and schematic, loop bench |
| figure of merit with injection, dB (stretch, at most -222, tt) | **-221.8** | | | model jitter estimate at N = 18 and loop-run power |
| reference spur at the window's slow edge, dBc (at most -30) | **-29.0** | **-25.2** | -41.1 | schematic, loop bench's spur run, N = 18 |
| logic bench failures, reset unknowns (at most 0) | **11** of 116, 0 | | | cocotb and Icarus, no corner |

The figures below show the causes of the open rows, from the same run (design review, findings 29 to 33).

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| spur run: correction a cycle at rest, ps (rest, slow edge, ps late of the null) | 7.94 (16.4, 18.2) | 12.19 (27.3, 33.8) | 2.05 (4.9, 6.3) | loop bench, `spur_*` |
| bias lines at vctrl, 1 MHz, noisiest channel, nV/√Hz (plan's budget) | 23.3 (8.4) | 34.2 (6.3) | 20.2 (8.7) | noise bench |
| shares of that noise: vbp, vbn, their correlation, % | 24, 33, 43 | 25, 31, 44 | 15, 43, 41 | noise bench |
| largest device at vctrl, nV/√Hz (flicker, white) | nmnrt 13.0 (7.9, 10.4) | nmnrt 18.7 (9.7, 15.9) | nmnrt 10.2 (7.0, 7.5) | noise bench, replica tail |
| ring's relative gain Kvco/f at the window centre, least to greatest band, 1/V | 5.81 to 6.35 | 4.95 to 5.34 | 5.96 to 6.73 | ring bench |
| band span over the vctrl window, least to greatest band, % | 60.6 to 67.5 | 49.4 to 54.1 | 62.3 to 72.5 | ring bench |
| pull at an 8th of a period from the null, odd and even parts, ps | -5.44, -6.18 | -3.58, -6.97 | -3.34, -3.42 | beta bench, N = 18, negative advances the ring |
| hold range of the injection alone, fast and slow side, % | 0.052, 0.148 | 0.040, 0.124 | 0.034, 0.117 | beta bench |

The loop follows the specification's two-run rule: ten reference cycles of the whole loop on transistors show the
count and the sign of the correction after phase steps, and the ngspice settling runs, with a phase-domain ring and
divider and every other block on transistors, show lock with the whole logic in d_cosim and fail with the injection
or the pump disabled (doc/loop_bench.md, doc/notes/settle.md). They cost about 140 thousand Newton iterations each,
so CI makes them at tt alone. The spur run rests at the slow edge of the detector's window, where the pull is
steepest, and meets -30 dBc only at ff_cold. The jitter rows miss because the replica bias sets the ring's noise, and
the white part alone is over every budget at vctrl, so the repair is transconductance, not gate area. The early side
of the pull is cancelled by an even part that advances the ring on both sides, which sets β_low. Rows not met or not
built are listed with their reasons in `signoff/pending`. The run took 4.46 million ngspice Newton iterations against
the budget of 4.5 million, and 191.5 CPU minutes, which move twofold between hosts for the same count.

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
