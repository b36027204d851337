# Loop bench

The loop bench (`benches/loop.py`, bench `loop` of `signoff/lynlock.toml`) closes the whole clock multiplier on
transistors at one corner. The deck includes the seven block subcircuits as signoff hands them over, the top level
`spice/lynlock.sp`, and the integral path of `rtl/integral_path.sv` in d_cosim under Icarus. The reference is a
250 MHz full-swing clock with 100 ps edges behind 50 Ω, the output drives 10 fF, and the register values (band, nsel,
trim, dead zone) are static levels. The deck is built in `benches/loop_deck.py`, which both the bench and its presets
import.

## Runs

| run | channel | injection | pump | fine code at the start | phase step | length |
|---|---|---|---|---|---|---|
| injection_late | N = 18 | on | parked | 70, six steps slow, from the integral path | an eighth of a period, late | 0.16 µs |
| injection_early | N = 18 | on | parked | 64, on frequency, from the integral path | a 24th of a period, early | 0.16 µs |
| fallback | N = 16 at tt, 18 at ss_hot, 14 at ff_cold | off | on from 0.2 ns before the first reference edge | 64, held | an eighth of a period, late | 0.16 µs |

The three runs start together, each on one core. They start from rest (`uic`) because the whole loop has no reliable
operating point, with the ring in motion for the run's own band and fine code, vctrl at its preset, vbp and vbn at the
replica's values and the self-biased nodes at their trip points. The divider is held in reset for the first 5 ns.

A run of 0.16 µs holds about 38 reference cycles after the first comparison, which leaves six cycles of settling
before the 32 held cycles that lock needs. At tt the late injection run and the fallback run were inside the window from
the second comparison on, and the phase step had decayed below 1 ps well before 0.16 µs.

The late injection run starts slow, so the ring rests late of the null. At tt it rested 3 to 7 ps late without the
integral path moving the code, so six steps slow is still inside the window there and the slow edge itself is not
reached. The early run takes its early step from the code that the presets put on frequency, so that lock is shown for
both signs of the step. A first version of the early run started two fine steps fast to rest at the fast edge of the
window, and at tt it slipped half a period (doc/notes/loop.md), because the early side holds only one to two fine steps.
No run therefore rests at the fast edge, and the bench gives no `spur_dbc`, only `spur_late_dbc` and `spur_early_dbc`
for the two runs as they are.

The time step is a fiftieth of the output period. On the ff process trap stalls at that step
("timestep too small" on ref_in and on the pulser's trim nodes), so ff decks use a tighter truncation and relative
tolerance with a 100 MΩ shunt on every node, as the beta bench does (`loop_deck.FAST_OPTIONS`). In 12 ns of the ff_cold
deck (band 7, vctrl 0.20 V) the default options stalled at 1.4 ns, a relative tolerance of 1e-4 alone at 7.5 ns, a
truncation tolerance of 1 alone at 9.8 ns, the shunt alone at 9.9 ns and the shunt with the relative tolerance at
3.2 ns, while all three together passed. The truncation tolerance brings the mean step to about 2.5 ps there (4830
points in 12 ns), so the fix costs about as many points as the 2.5 ps step of the first loop, with 5.4 iterations a
point. At tt the same options cost 42% more points and 39% more iterations than the default, so tt and ss keep the
default. At N = 14 the ff_cold preset run still stalled with these options, on the receiver at 2.3 ns with a 5.7 ps
step and at 1.2 ns with a 4.45 ps step, so the ff channels other than N = 18 keep the first loop's 2.5 ps step with the
default options (`loop_deck.simulation_settings`).

## Presets

The presets come from short runs at the same corner.

1. The pulse-width trim is chosen as at test by the beta bench's procedure (25 °C, 0.70 V, the corner's own
   process, N = 16). Codes 0 and 1 run first, and all four codes only if neither reaches the target β, which gives the
   same choice as running all four at once. At tt code 0 reaches it, so the short run serves. At ff_cold neither does,
   and the two trim runs took 12.5 minutes of wall time (`/tmp/lynlock-runs/loop/ff1`).
2. Two ring runs (bands 0 and 4 at three vctrl points) give the band table, since the band bank is binary and the
   period is close to linear in the band code. At tt they are the trim's own ring runs.
3. For each channel, the band whose vctrl span holds N·f_ref nearest its middle is chosen. A 10.5 ns run of the whole
   loop with the pump parked measures the ring's frequency through the pump's own bias generator, and vctrl is moved
   along the table's gain, then along the secant of the last two runs, until the ring is within 200 ppm of N·f_ref at
   fine code 64. At tt the first estimate was 1.6% to 1.7% fast, and the third run was within 20 ppm.
4. At the final vctrl, each run gets an alignment trial of its own deck, codes and start state, held to 7.6 ns, with the
   reference held back until after the divider's first edge. The trial gives the time of that edge and the delay from
   the reference source to ref_mark. The run's reference is then placed so that its first feedback edge lags its first
   ref_mark edge by the run's phase step. The fallback run's deck is the probe's own until the pump wakes, so it takes
   the probe's edge.

The alignment must come from the run's own deck because the divider's prescaler is not reset and takes its phase
from the ring's start-up (doc/notes/loop.md). Every run checks that its first comparison lies within an eighth of a
period of its step, and a run that starts elsewhere is reported with a note and counts as not locked.

## Figures

| figure | definition |
|---|---|
| `locked` | 1 when all three runs reach and hold lock |
| `RUN_locked` | the first comparison lies within an eighth of a period of the run's step, the last 32 or more reference cycles have the feedback edge within ±11 ps of ref_mark through to the end of the run, and the last 32 feedback periods equal the reference period within a quarter of an output period |
| `RUN_step_ps`, `RUN_phase_error_start_ps`, `RUN_phase_error_end_ps` | the intended step, and feedback minus ref_mark at the first and last comparison |
| `RUN_lock_cycle` | first reference cycle of the final stretch inside the window |
| `RUN_fine_first`, `_last`, `_min`, `_max` | the fine code on the ring's pins at each reference edge |
| `spur_late_dbc`, `spur_early_dbc` | reference spur of clk_out over the last 32 reference cycles of a locked injection run, from edge times (`lynlock.measure.spur_dbc`) |
| `spur_dbc` | the worse of the two, given only when both injection runs locked |
| `power_late_mw`, `power_mw` | supply power over the same 32 cycles of the injection_late run |
| `RUN_channel_n`, `RUN_band`, `RUN_vctrl_preset_v`, `RUN_preset_error_ppm` | the run's channel and presets |
| `loop_cpu_min`, `loop_wall_min` | CPU time of every simulation of the bench, and its wall time |
| `loop_ngspice_points`, `loop_ngspice_iterations` | transient time points and Newton iterations of every simulation of the bench |

The ±11 ps window is the spur budget's limit on δ + t_off, so a loop inside it rests where the budget allows.

## Cost

Under load the CPU time of one Newton iteration of the whole loop moves by a factor of about three, so the points and
iterations are the bench's measure of cost and the CPU minutes are given beside them.

| run | preset points and iterations | each loop run, points and iterations | CPU (min) | wall (min) |
|---|---|---|---|---|
| tt, 0.22, 0.22 and 0.28 µs | 180 thousand iterations | 50.7k and 219.5k (late), 50.8k and 219.1k (early), 56.9k and 253.7k (fallback) | 122.0 | 48.2 |

The tt row is `python3 benches/loop.py --corner tt --dir /tmp/lynlock-runs/loop/tt2`, run with lengths of 0.22 µs
(injection) and 0.28 µs (fallback) while four other engineers' simulations loaded the 8 cores. It took 873 thousand
Newton iterations and 203 thousand time points in all, 8.4 ms of CPU an iteration, against about 2.5 ms on the first
loop's less loaded runs. The presets took 8.5 minutes of wall time, of which 3.3 went to the trim. Cutting the runs to
0.16 µs scales the loop runs' share to about 465 thousand iterations, so a tt corner costs about 650 thousand
iterations, about 27 CPU minutes at 2.5 ms an iteration, which is still above the 20 minutes aimed at.
