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

Each figure comes from one run of `.ci/run` on a fresh clone, whose `signoff run signoff/lynlock.toml` ran the benches
`blocks` (`python3 benches/blocks.py`), `loop` (`python3 benches/loop.py`) and `logic`
(`python3 benches/logic_bench.py`); it ended in SIGNOFF OPEN. Schematic figures are transistor-level ngspice with
estimated wire loads. Model figures are the multirate timestamp model (`lynlock/model.py`) fed by the same blocks run,
and its jitter is an estimate from simulated sensitivities and device noise.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| bottom of the band span, GHz (at most 3.5) | 1.56 | 0.98 | 3.07 | schematic, ring bench |
| top of the band span, GHz (at least 4.5) | 9.02 | 5.51 | 16.51 | schematic, ring bench |
| least band overlap, % (at least 5) | 26.2 | 12.1 | 40.4 | schematic, ring bench |
| β, least of early and late steps (at least 0.2) | **0.118** | **0.099** | **0.050** | schematic, beta bench, trim chosen as at test |
| β, greatest of early and late steps (at most 0.5) | **0.558** | 0.482 | 0.492 | schematic, beta bench, trim chosen as at test |
| fallback bandwidth, least over N, MHz (at least 8) | 14.9 | 8.3 | 18.6 | model |
| fallback bandwidth, greatest over N, MHz (at most 25) | 16.9 | 10.9 | 23.5 | model |
| fallback peaking, greatest over N, dB (at most 1.5) | 0.70 | 0.75 | 1.10 | model |
| random jitter with injection, ps rms (at most 3.5) | **13.0** | **22.6** | **16.9** | model, estimate |
| random jitter in fallback, ps rms (at most 6) | **7.9** | **16.5** | 5.0 | model, estimate |
| cold-start lock, worst N, µs (at most 4) | 2.57 | 3.08 | 2.49 | logic in Icarus around the model |
| loop locks, both injection steps and fallback | 1 | **0** (early run 0) | **none**, ngspice stopped | schematic, loop bench |
| spur with the code resting slow, dBc (spur_late_dbc; the row needs both edges) | -34.4 | -30.5 | none | schematic, loop bench, N = 18 |
| power with injection, mW (at most 10, tt) | 0.66 | 0.41 | none | schematic, loop bench, N = 18 |
| logic bench failures, reset unknowns (at most 0) | **1** of 42, 0 | | | cocotb and Icarus, no corner |
| model against transistors on the phase step | none | none | none | not built in the loop bench |

At ss_hot the early injection run drifted early out of the window while the integral path moved the code from 64 to
68, and it had not held 32 cycles inside by the end of the run. At ff_cold ngspice stopped the late injection run at
120 ns with "timestep too small". The late runs rest with the code six steps slow, and no run rests at the fast edge
of the window, so the spur row has no figure. The blocks bench at ss_hot with wire loads doubled stopped in the beta
bench ("fb does not follow the ring's phase"). The CI run took 79 minutes of wall time on 8 cores and 334 CPU minutes
for the benches that finished (blocks 31 to 48, loop 65 to 71 at tt and ss_hot), far above the plan's 150.

Rows not yet met or not yet built are listed, with their reasons and best figures, in `signoff/pending`. The jitter
estimate misses with injection at every corner, and in fallback at tt and ss_hot, because of the noise of the ring's bias lines (vbp and vbn from the replica bias),
which the ring gain of 18 to 35 GHz/V turns into 87 to 96% of the ring's phase noise at 1 MHz (doc/notes/noise.md).
The early side of the injection is weak (β_early 0.05 to 0.12, hold range one to two fine steps), which sets β_low, the
missing fast-edge spur, the ff_cold loop and the one failing logic case.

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
and `make logic` runs the logic bench. CI runs `.ci/run`, which does both of the above, prints `signoff/pending` and the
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
