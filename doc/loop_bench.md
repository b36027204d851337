# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/lynlock.toml`) closes the whole clock multiplier on
transistors at one corner. The deck includes the seven block subcircuits as signoff hands them over, the top level
`spice/lynlock.sp`, and the integral path of `rtl/integral_path.sv` in d_cosim under Icarus. The reference is a
250 MHz full-swing clock with 100 ps edges behind 50 Ω, the output drives 10 fF, and the register values (band, nsel,
trim, dead zone) are static levels.

## Runs

| run | channel | injection | pump | fine code | length |
|---|---|---|---|---|---|
| injection | N = 18 at every corner | on | parked, vctrl held on the loop capacitor | integral path in d_cosim, dead zone 3, starts 6 steps slow of the preset | 0.30 µs |
| fallback | N = 16 at tt, 18 at ss_hot, 14 at ff_cold | off | on from 0.2 ns before the first reference edge | held at 64 | 0.35 µs |

The two runs start together, each on one core. Both start from rest (`uic`) because the whole loop has no reliable
operating point, with the ring in motion, vctrl at its preset, vbp and vbn at the replica's values and the self-biased
nodes at their trip points. The divider is held in reset for the first 5 ns.

## Presets

The presets come from short runs of the same deck, at the same corner, with the pump parked and injection off.

1. The ring bench's band table gives the band whose vctrl span holds N·f_ref nearest its middle, and a first vctrl.
2. Two 17 ns runs at that vctrl and 10 mV above it give the ring's gain through the pump's own bias generator, and
   vctrl is set to put the ring on N·f_ref. A third run checks it to within 200 ppm and is repeated once if needed.
3. The same run gives the time of the divider's first edge and the delay from the reference source to ref_mark. The
   reference is then placed so that the first feedback edge lags the first ref_mark edge by one eighth of the output
   period, which is the phase step of both runs.
4. The pulse-width trim is chosen as at test by `beta_bench.test_trim` (25 °C, 0.70 V, the corner's own process).

## Figures

| figure | definition |
|---|---|
| `locked` | 1 when both runs reach and hold lock |
| `MODE_locked` | the last 32 or more reference cycles have the feedback edge within ±11 ps of ref_mark, through to the end of the run, and the last 32 feedback periods equal the reference period within a quarter of an output period |
| `MODE_phase_error_start_ps`, `_end_ps` | feedback minus ref_mark at the first and last comparison |
| `MODE_lock_cycle` | first reference cycle of the final run inside the window |
| `MODE_fine_first`, `_last`, `_min`, `_max` | the fine code on the ring's pins at each reference edge |
| `spur_dbc` | only when the injection run is locked: reference spur of clk_out over the last 40 reference cycles of the injection run, from edge times (`lynlock.measure.spur_dbc`) |
| `power_mw` | only when the injection run is locked: supply power over the same 40 cycles |
| `MODE_channel_n`, `MODE_band`, `MODE_vctrl_preset_v`, `MODE_preset_error_ppm` | the run's channel and presets |
| `loop_cpu_min`, `loop_wall_min` | CPU time of every simulation of the bench, and its wall time |

The ±11 ps window is the spur budget's limit on δ + t_off, so a loop inside it rests where the budget allows. The
injection run starts six fine steps slow, so that the spur is read with the ring held off frequency near the slow edge
of the detector's window rather than on frequency, where it reads far lower (-58.7 dBc at tt from the on-frequency code,
against -35.4 dBc from six steps slow). The fast edge of the window is not run. Started twelve steps slow, the ring
slipped a whole output period at tt and at ss_hot before the integral path caught it, so the hold range of the
injection is below that offset.

The time step is a fiftieth of the output period, and at most 2.5 ps on the ff process, where the trap integrator
stalled at 4.4 ps.

## CPU time

| corner | CPU (min) | wall (min) | run |
|---|---|---|---|
| tt | 34.1 | 17.0 | `python3 benches/loop.py --corner tt`, with other simulations sharing the 8 cores |
| ss_hot | 33.2 | 16.8 | `python3 benches/loop.py --corner ss_hot`, with other simulations sharing the 8 cores |
| ff_cold | 46.8 | 22.3 | `python3 benches/loop.py --corner ff_cold`, 2.5 ps step |
| tt, ss_hot, ff_cold | 41.2, 39.9, 63.7 | 27.3, 26.3, 38.1 | `.ci/run` on a fresh clone, nine bench runs sharing 8 cores |

Earlier runs of the bench at tt and ss_hot, with fewer simulations beside them and an earlier pulser, took 24 to 28 CPU
minutes and 11.5 to 13.5 minutes of wall time. Run alone or beside a few other runs, every corner stays under the
specification's 30 minutes of wall time, so the two-run substitute is not used. Under CI's full load ff_cold took 38
minutes of wall time.
