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
ring stage 1 --> buffer --> clk_div --> divider /N --> fb --> pfd.fb
pfd --> up, dn --> pump --> vctrl (loop capacitor), vbp, vbn --> ring
pfd --> early, late --> logic --> fine[6:0] (integral path)
ring stage 3 --> buffer --> clk_out
```

## Results

Every figure is from the schematic (transistor-level ngspice with estimated wire loads) unless it says otherwise. The
figures come from one run of `.ci/run` on a fresh clone, whose `signoff run signoff/lynlock.toml` ran the benches
`blocks` (`python3 benches/blocks.py`) and `loop` (`python3 benches/loop.py`) at each corner; it ended in SIGNOFF OPEN.

| row (limit) | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| bottom of the band span, GHz (at most 3.5) | 1.56 | 0.98 | 3.07 | schematic, ring bench |
| top of the band span, GHz (at least 4.5) | 9.02 | 5.51 | 16.5 | schematic, ring bench |
| least band overlap, % (at least 5) | 26.2 | 12.1 | 40.4 | schematic, ring bench |
| β at the test trim, least (at least 0.2) | 0.210 | 0.346 | **0.186** | schematic, beta bench |
| β at the test trim, greatest (at most 0.5) | 0.386 | 0.404 | 0.278 | schematic, beta bench |
| loop locks in both modes | 1 | 1 | **0** (fallback 1, injection 0) | schematic, loop bench |
| reference spur with injection, dBc (at most -30) | -35.4 | -31.0 | **none**, injection run not locked | schematic, loop bench, N = 18 |
| power with injection, mW (at most 10, tt) | 0.66 | 0.41 | none | schematic, loop bench, N = 18 |
| fallback bandwidth, MHz (8 to 25) | 13.0 | 10.4 | 14.7 | pump bench closed form, not the model |
| fallback peaking, dB (at most 1.5) | 0.64 | 0.54 | 1.07 | pump bench closed form, not the model |
| random jitter, cold start, phase-step agreement | | | | not built (model) |

The β row misses at ff_cold, where the low end of the vctrl window in band 7 gives 0.186. At ff_cold the injection run
starts 413 ps off instead of an eighth of a period and does not lock, so the loop gives no spur there. The fallback run
locks at every corner. The fallback bandwidth and peaking are the pump bench's continuous-time estimate without loop
delay, and the specification's rows need the model, which is not built yet. The injection run starts six fine steps
slow of the on-frequency code, and the integral path moved the code by one step during the run at tt and ss_hot.

The loop took 41.2, 39.9 and 63.7 CPU minutes and 27.3, 26.3 and 38.1 minutes of wall time at tt, ss_hot and ff_cold
in that run, with all nine bench runs sharing 8 cores, and each blocks run about 10 CPU minutes.

The loop bench has changed since that CI run. It now runs three transients a corner (an injection run resting at the
slow edge of the detector's window, one started fast to rest at the fast edge, and the fallback run), each aligned by
a trial of its own deck, and `locked` needs all three (doc/loop_bench.md). Its figures so far come from the runs below,
which were made by hand and not through CI.

| figure | tt | source |
|---|---|---|
| injection_late_locked, lock cycle | 1, 1 | schematic, loop bench, N = 18 |
| injection_early_locked | **0**, slipped half a period | schematic, loop bench, N = 18 |
| fallback_locked, lock cycle | 1, 1 (N = 16) | schematic, loop bench |
| spur_late_dbc (code resting six steps slow) | -33.8 | schematic, loop bench, N = 18 |
| spur_dbc | none, the early run slipped | |
| power_mw | 0.66 | schematic, loop bench, N = 18 |

The tt column is `python3 benches/loop.py --corner tt --dir /tmp/lynlock-runs/loop/tt2`, with runs of 0.22 µs
(injection) and 0.28 µs (fallback) before they were cut to 0.16 µs. At ff_cold the current bench has no figure yet. Its presets
ran, and the three loop runs were started by hand from them (`/tmp/lynlock-runs/loop/ff1`) but had not ended when
these notes were written. ss_hot was not run with the current bench.
The early run slipping means lock_typical, met in the CI run above, is not met by the current bench (doc/notes/loop.md).

Rows not yet met or not yet built are listed, with their reasons and best figures, in `signoff/pending`.

## Set-up and use

The project needs the sign-off command `signoff`, which must be on the machine; it judges every row of the
specification and its last line is the verdict. Only `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything
that failed is listed in `signoff/pending`. Everything else (ngspice, Icarus Verilog, the Python packages in
`requirements.txt`) is installed by the first make target that needs it, so on a fresh machine two commands do all:

| command | what it does |
|---|---|
| `make signoff` | installs what is missing, builds the logic for d_cosim and runs `signoff run` on every configuration in `signoff/` |
| `make test` | installs what is missing and runs the project's tests (pytest and the Icarus bench of the integral path) |

While designing, `make blocks CORNER=tt` and `make loop CORNER=tt` run one bench at one corner through `signoff sim`.
CI runs `.ci/run`, which does both of the above, prints `signoff/pending` and the CPU time of each bench.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block (receiver, pfd, pump, ring, divider, pulser, buffer) and the top level `lynlock.sp`; `spice/dev/` holds the behavioural stand-ins of the development deck |
| `rtl/` | the integral path in SystemVerilog and its d_cosim wrapper |
| `benches/` | the block benches, the loop bench and its presets; `blocks.py` and `loop.py` are the two sign-off benches |
| `lynlock/` | the ngspice runner and the measurement code |
| `tests/` | pytest tests of the measurement code and bench helpers, and the integral path's Icarus bench |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, block notes with their design failures |
