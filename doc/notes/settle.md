# Settling runs

The settling runs close the loop with the ring and the divider replaced by behavioural stand-ins, fitted to the
corner parameters, while the receiver, pulser, PFD, pump and both buffers stay transistors and the integral path
runs in d_cosim. The deck is built in `benches/loop_settle.py` and the stand-ins are in `spice/behavioural.sp`.
Because the ring is kept in the phase domain, no node carries its 4 GHz waveform and the time step is set by the
250 MHz blocks.

The loop bench does not run this deck. Its transistor blocks alone take about 2000 Newton iterations a reference cycle,
so three runs of 44 cycles cost about 300 thousand iterations a corner, and the fallback run and every ff_cold run are
not working yet (below). The loop bench's settling runs are therefore made on the loop model with the inputs it
measures in its own folder (doc/loop_bench.md), and this deck is run by hand with
`python3 benches/loop_settle.py --corner CORNER --params model_inputs.json --trim CODE --dir FOLDER`.

## Stand-ins

The ring's phase is a node, counted in cycles of the stage-1 differential against N·f_ref, with a rising crossing
on every whole cycle and a falling one halfway. Four ring stages and the two stage-1 capacitor banks stay as
transistors at rest, with their inputs at their own common mode, so vbp, vbn, the pulser's switch and the output
buffer see the ring's own loads. The stand-ins share the phase and the frequency through global nodes, and the
deck copies the pulser's switch gate and vctrl onto two more.

| quantity | fitted to | how |
|---|---|---|
| frequency | `band_hz`, `vctrl_points_v`, `fine_step` | the model's own interpolation (`CornerParameters.frequency`) in the run's band, written as a table against vctrl, times 1 − fine_step·(code − 64) with the code read from the fine pins |
| proportional kick | the same table | vbp less its own 300 ps low-pass is added to vctrl before the table |
| injection | `pull_phase_s`, `pull_shift_s` | while the switch gate is below half supply, the phase moves at the pull curve's shift divided by the pulse width, so that a whole pulse gives the curve's shift |
| divider | `loop_delay_s` | fb rises one delay after every Nth rising crossing and stays high for four ring cycles; N is read from nsel |

The pull curve is read at the offset of the ring's nearest crossing from the pulse centre, as the beta bench
measures it. During the pulse that offset is formed from the phase without the pulse's own shift, the time since
the gate fell and half the pulse width. Beyond the measured points the curve is taken linearly to zero a quarter
period from the null, where a pulse sits halfway between a rising and a falling crossing and pulls neither way,
and it is zero further out. The loop model takes the pull as zero outside the measured span instead.

The model's loop delay runs from the ring's crossing to the PFD's decision. The PFD is transistors here, so its
own delay from fb to dn is measured in the deck and taken off, and the divider stand-in carries the rest
(buffer, divider and retime). At tt the PFD took 55.0 ps in the deck and 55.7 ps in its own bench.

The corner parameters place the pull curve against its null and give no null's offset from the pulse centre.
The stand-in takes the null at the pulse centre unless the parameters carry `null_s`. The beta bench put the null
1.7 ps early of the centre at tt and 6.7 ps early at ss_hot.

The stand-in's fb follows the ring's phase after the pulse's shift, so near the null it moves at 1 − β of the
phase step. On transistors the clamped crossing gives about half.

## Runs

Each run starts from rest with the run's band, vctrl and fine code, vbp and vbn from the pump's own operating point
at that vctrl, and the receiver and buffers at their trip points. The phase node stands still until 1.5 ns, when
the divider is released and the pulse starts to act, and the first reference edge comes at 2 ns. The start phase
puts the ring's crossing at the run's step from the first pulse's centre. A calibration run of six reference
cycles, with the switch pulsing but not yet acting on the phase, gives the pulse width and centre and the PFD's
delay, and checks the free-running frequency.

| run | mode | N | step | length |
|---|---|---|---|---|
| injection_late | injection, pump parked, fine code from the integral path | 18 | an eighth of a period late | 44 reference cycles |
| injection_early | the same | 18 | a 24th of a period early | 44 reference cycles |
| fallback | pump on, fine code held | 16 at tt, 18 at ss_hot, 14 at ff_cold | an eighth of a period late | 44 reference cycles |

A run is locked when the PFD's early and late outputs, read half a reference period after each ref_mark edge,
are both low for the last 32 or more cycles to the end of the run, and the last 32 feedback periods equal the
reference period within a quarter of an output period.

## Figures

| figure | definition |
|---|---|
| `settle_RUN_locked` | 1 when the run holds lock as above |
| `settle_RUN_lock_cycle` | first reference cycle of the final stretch inside the window, −1 when there is none |
| `settle_RUN_phase_error_start_ps`, `_end_ps` | fb minus ref_mark at the first and last comparison |
| `settle_RUN_fine_min`, `_max` | fine code on the ring's pins at the ref_mark edges |
| `settle_RUN_free_error_ppm` | the worst of the stand-in's free-running frequency between pulses (0.8 to 3.2 ns after ref_mark) in the last eight cycles, against the parameters at the deck's vctrl and the code of that cycle |
| `settle_RUN_max_step_ps` | the step limit of the try that passed |
| `settle_RUN_pull_phase_ps`, `_shift_ps`, `_expected_ps`, `_error_pct` | first pulse of an injection run: the crossing's offset from the pulse centre, the shift it gave, the pull curve's value there, and their difference |
| `settle_trimT_pulse_width_ps`, `_pulse_centre_ps`, `_pfd_delay_ps`, `_free_error_ppm` | the calibration run, the centre being the first pulse's, from the reference source's edge |
| `settle_RUN_ngspice_iterations`, `settle_ngspice_iterations` | Newton iterations of each run and of all runs of the corner, calibration included |
| `settle_fit_ok` | every free-running error within 0.05% and every pull error within 10% |
| `settle_locked` | the fit holds and every run is locked |

A deck that stalls ("timestep too small") is run again with a step limit of 8 ps, then 6 ps, and the iterations
of every try are counted.

## Results

| run | corner | locked | lock cycle | phase error start, end (ps) | fine code | pull phase, shift, curve (ps) | free error (ppm) | iterations |
|---|---|---|---|---|---|---|---|---|
| injection_late | tt | 1 | 2 | 20.2, −3.8 | 64 | 27.2, −3.54, −3.58 | −0.8 | 96.9k |
| injection_early | tt | 1 | 11 | −11.3, −2.6 | 64 to 66 | −10.0, 2.16, 2.08 | −0.7 | 133.0k |

Both rows use the blocks bench's model inputs of the last whole CI run at tt and trim code 7. The late row is
`python3 benches/loop_settle.py --corner tt --params model_inputs.json --trim 7 --dir /tmp/lynlock-runs/settle/tt`,
run before the retry and the between-pulse frequency check were added, and its figures were taken from that run's
waveforms by `loop_settle.analyse`. The early row is the same command with `--runs injection_early` and
`--dir /tmp/lynlock-runs/settle/tt_early`. Its first try stalled at 26.6 ns and the second, with an 8 ps limit,
passed, and its iterations hold both. The pull errors are −1.2% late and +3.6% early. The calibration run gave a 28.76 ps pulse (28.9 ps in the beta bench), a PFD delay of
56.0 ps (55.7 ps in its own bench) and a free-running frequency 20 ppm below the parameters' over 24 ns, the
first 4 ns of which still carry the bias generator's start.

The fallback run's calibration at tt (N = 16, band 2, vctrl 0.2417 V) stalled at its first time point with every
step limit of the retry, before the first step was varied too.

The calibration alone (`--calibration-only`, the injection_late run's settings) gave these fits.

| corner | pulse width (ps) | PFD delay (ps) | free-running error (ppm) | iterations |
|---|---|---|---|---|
| tt | 28.76 | 56.0 | −20 | 13.6k |
| ss_hot | 50.30 (49.4 in the beta bench) | 79.2 (79.1 in its own bench) | −7.4 | 11.7k |

At ff_cold the pump's operating point does not converge (gmin and source stepping fail on its reference node),
neither at the run's vctrl alone nor at the first point of a sweep from 0.15 V, so no settling deck runs there
yet. The pump bench converges by forcing vbp onto its replica node, which this deck cannot do. The fallback run at
tt was not run again after its first-point stall was met, and no run at ss_hot went past its calibration.

## Cost

With trivial stand-ins (a constant fb and the ring stages at rest), the transistor blocks alone took about 2000
Newton iterations a reference cycle at a 10 ps step limit with the tighter options and 2500 at 4 ps with the
default ones, so three runs of 44 cycles cost about 260 thousand iterations a corner whatever the stand-ins do.
The first injection_late run at tt (with the shunts) took 99 thousand iterations and 28.7 thousand time points.
The budget of 50 thousand iterations a corner is not met.

## Design failures met

Newton took about 16 iterations a step on the stand-ins alone. The phase node's current was formed from the
difference of the table's frequency and N·f_ref, both near 4.5e9. Its rounding error was far above the current
tolerance. The offset is now formed in MHz in a voltage node and reaches the phase through linear sources, and
the stand-ins alone take 2.5 iterations a step.

A time step collapsed to 1e-23 s whenever a time point fell where the nearest crossing changes, because the
crossing's offset was a node of its own and jumped by half a period there. The offset is now computed inside the
injection rate's expression, which is zero outside a pulse.

Trap stalled on ref_in, ref_clk and the pulser's internal nodes at every step limit above 4 ps, with the default
options and with gear, also with trivial stand-ins. The loop deck's tighter options (`loop_deck.FAST_OPTIONS`)
pass with a 10 ps limit and a 4 ps first step.

With those options the run stalled near zero step on the stand-ins' 1 F integrators, because a capacitor's
truncation tolerance follows its current and the phase node's current then sat near the absolute current tolerance
while rounding moved it by far more. The integrators now use 1 fF and 10 pF, with currents well above the
tolerance.

The first calibration ran 2.5% fast, then 0.25% slow, because the slow filter on vbp (2 ns) passed the pump's
bias generator settling from rest. The filter is now 300 ps, the pump starts with every node at its own operating
point for the run's vctrl, and the phase stands still until the deck's start-up has passed.

The first injection_late run at tt came inside the window at cycle 5 and then drifted early by 1 to 4 ps a cycle,
to −70 ps at cycle 44, while the integral path raised the code from 63 to 70. The parked vctrl fell 0.4 mV in
176 ns, 2.2 mV/µs against the pump's own 1.5 mV/ms, and the ring ran up to 0.24% fast. The cause was the 100 MΩ
shunt on every node of `loop_deck.FAST_OPTIONS`, which drains the 5 pF loop capacitor. Without the shunts the
deck passed 11 ns at a 10 ps step and vctrl held within 1 µV, but the 24 ns calibration stalled at 12 ns. With
10 GΩ shunts it stalled at 8 ns, and with 100 GΩ it passed, so the deck takes 100 GΩ, which drains vctrl by about
2 µV/ms. These stalls come and go with small changes of the deck, so a run may still stop on one. Note that the
loop deck's ff runs use the 100 MΩ shunts.
