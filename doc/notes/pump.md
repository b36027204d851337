# Pump and bias

## Design

The pump cell holds the replica bias generator, the vbp buffer, a vctrl follower, the integral and proportional pumps, the 5 pF loop capacitor on vctrl, the preset switch with its mid-window bias, and the start-up. Every replica is one tenth of a ring stage (tail 3 fins at 42 nm, pair 2 fins, each load device 1 fin at 42 nm against the ring's 30, 20 and 10), so it reproduces the stage's voltages at a tenth of its current.

The bias amplifier drives vbn until the replica's output r1 swings down to vctrl. It has a PMOS input pair (vctrl reaches 0.4 V, where an NMOS pair has no headroom), a class-A output, its dominant pole in the 3 pF on vbn, which also filters the ring's kickback, and tails fed from a resistor reference (40 kΩ into an NMOS diode), so it has no zero-current state. The vbp buffer is a second replica with both loads diode-connected, so vbp sits at vctrl with a low output impedance. A third replica drives vfol, which holds the pumps' off branches and the middle node of the preset switch.

The integral pump's current is one tail fin's share of the stage current divided by 3 in a stacked PMOS mirror, copied by a stacked NMOS mirror for the sink, so up and down stay matched across the window. The proportional pump injects into vbp a tenth of the stage current from each side (3 tail fins, 2 load fins). The vbp buffer's output resistance, scaled by the ring's gain to vbp over its gain to vctrl, acts as the loop resistor. Both pumps steer their current between the output and vfol, so their branch nodes never swing. Asserting up sinks current from vctrl and vbp, which speeds the ring up. vctrl powers up at 0 V with the bias at full current.

### Park

With park high the up and dn paths are gated off, the current sources lose their gate bias, and every branch node that meets vctrl is held at vfol through its own steering switch. The switches on vctrl are then off with about 3 mV across them and a reverse gate voltage. What remains on vctrl is gate tunnelling of the two PMOS gates on it and GIDL of the preset switch's 6-fin NMOS at the top of the window.

### Preset

The preset places vctrl at 0.230 V, the centre of the window over which the ring's band table is measured (0.19 to 0.27 V), because the band search compares the bands of its last bracket by their counts at the preset and that comparison holds only at the centre.

The mid-window bias (vmid) is the gate-source voltage of an NMOS diode (1 fin at 42 nm, about 20 µA through 7.5 kΩ) less that of an NMOS follower (8 fins at 21 nm, 8.2 kΩ to vss), which runs at a sixth of the diode's current density. At ss_hot the low supply and high resistors lower the diode's voltage, and the heat lowers the follower's by about as much, and ff_cold is the mirror case. The shifts cancel only where process and temperature move together, so the slow-cold crossing sits 33 mV below the centre and the fast-hot crossing 5 mV above it. A divider from vdd was not used, because the corners' supplies differ by 5% (0.665 V at ss_hot and 0.735 V at ff_cold would give 0.2185 and 0.2415 V).

A 32-fin PMOS header, wide because its drop moves vmid, feeds both branches and turns off with preset. With preset low the cell drew at most 0.30 µA more than with the previous bias (DC operating points by hand at each corner and crossing). Preset connects vmid to vctrl through two transmission gates in series, whose middle node is held at vfol while preset is low. The follower only sources current, so vctrl comes down from the rail through the 8.2 kΩ sink and the follower takes over in the last few millivolts. The vctrl-side gate has 6 NMOS fins against 10, because its GIDL sets the parked droop at the top of the window.

### Start-up

A 6-fin copy of the tail is compared with half the reference current. Below about 25 µA a stage, the detector turns on a source follower from vdd into vbn that outruns the amplifier. With vctrl at vdd vbn rests at 0.20 to 0.25 V instead of 0 V.

## Sizes

| group | device | size | reason |
|---|---|---|---|
| replicas | tail, pair, loads | 3, 2, 1 + 1 fins | a tenth of a ring stage |
| amplifier | input pair | 4 fins, 21 nm | small gate area on vctrl |
| amplifier | output stage | 4 fins NMOS, 4 fins PMOS | same density as the mirror, no systematic offset |
| amplifier | vbn capacitor | 3 pF | phase margin of at least 56° at every corner |
| integral pump | mirror diode | 3 fins, 2 × 42 nm | divides the tail share by 3 |
| integral pump | source, sink | 1 fin, 2 × 42 nm | stacked for output resistance |
| proportional pump | sink, source | 3 fins tail, 2 fins load | a tenth of the stage current |
| proportional pump | PMOS switches | 8 fins | the source keeps its load's drain voltage |
| preset | NMOS switches | 10 fins on the bias side, 6 on the vctrl side | settle 5 pF at 0.665 V, the narrow one keeps GIDL off vctrl |
| preset | diode, follower | 1 fin 42 nm, 8 fins 21 nm | the follower at a sixth of the diode's density, so heat offsets a weak feed |
| preset | feed, sink | 7.5 kΩ, 8.2 kΩ | vmid at 0.230 V, and vctrl down from the rail in 174 ns at ss_hot |
| preset | header | 32 fins, 21 nm | a drop of about 11 mV at 48 µA |
| start-up | detector, injector | 6 fins 42 nm, 6 fins 21 nm | trips near 25 µA a stage |
| loop capacitor | cloop | 5 pF | bandwidth, damping and droop |

## Results

Each column is `python3 benches/pump_bench.py --corner CORNER --dir DIR` with the ring of spice/ring.sp in band 3, fine code 64, at the preset. The ss_cold (ss, -40 °C, 0.665 V) and ff_hot (ff, 125 °C, 0.665 V) columns are the crossings, built by the bench from the ss_hot and ff_cold headers. The tt and ff_cold entries of the rows that the Cost table repeats, and ss_hot's resistance, are from the present plan (Cost).

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pump_up_ua | 1.91 | 1.21 | 3.40 | 1.44 | 1.97 |
| pump_dn_ua | 1.98 | 1.25 | 3.53 | 1.51 | 2.04 |
| pump_mismatch_pct | 3.6 | 3.7 | 3.8 | 4.5 | 3.4 |
| prop_up_ua | 16.6 | 10.4 | 29.2 | 12.8 | 16.8 |
| prop_dn_ua | 16.0 | 10.1 | 27.8 | 12.1 | 16.4 |
| icp_ratio | 8.4 | 8.3 | 8.2 | 8.4 | 8.3 |
| prop_resistance_kohm | 24.3 | 40.2 | 13.8 | 33.8 | 21.6 |
| loop_cap_pf | 5 | 6 | 4 | 6 | 4 |
| preset_v | 0.2287 | 0.2299 | 0.2311 | 0.1966 | 0.2355 |
| preset_centre_mv | -1.3 | -0.1 | 1.1 | -33.4 | 5.5 |
| vctrl_window_low_v | 0.185 | 0.190 | 0.190 | 0.160 | 0.195 |
| vctrl_window_high_v | 0.395 | 0.405 | 0.400 | 0.340 | 0.405 |
| parked_leakage_pa | -4.8 | -4.2 | -7.1 | -1.4 | -9.3 |
| droop_mv_per_us | -0.0010 | -0.0007 | -0.0018 | -0.0002 | -0.0023 |
| ring_f_mid_ghz (band 3) | 3.58 | 2.17 | 6.89 | 2.25 | 4.94 |
| ring_gain_ghz_per_v | -22.2 | -11.5 | -44.9 | -16.7 | -28.0 |
| bias_power_mw | 0.090 | 0.058 | 0.151 | 0.064 | 0.093 |
| startup_vbn_v | 0.23 | 0.20 | 0.25 | 0.22 | 0.20 |
| preset_settle_ns | 110 | 174 | 64 | 160 | 78 |
| preset_error_mv | 0.04 | 2.8 | 0.00 | 1.2 | 0.00 |

At tt the integral current Icp is 1.95 µA (up 1.91, down 1.98) and the proportional 16.3 µA, the vbp buffer's output resistance is 7.15 kΩ, and the ring's gain to vbp alone is -9.0 GHz/V against -22.2 GHz/V to vctrl (6.2% of frequency per 10 mV). The loop resistance R (prop_resistance_kohm) is the buffer's resistance times the ratio of those gains times the ratio of the two pump currents, and every channel uses it. The loop of each channel is computed by the blocks bench and given in the blocks bench note.

The window is the range where both pumps' up and down currents agree within 10%, the amplifier holds r1 within 20 mV of vctrl, and the start-up is idle. The parked leakage is the worst of the window's ends and the preset, and a negative value lowers vctrl and speeds the ring up. The reset charge of a 40 ps pulse with both pumps on is below 0.006 fC at every corner. Preset settling is timed from vctrl at the supply to within 5 mV of vmid, and preset_error_mv is what remains against the static preset.

The preset is within 1.3 mV of the band table's centre at the three corners, so the band search's comparison holds at each. Band 0 at the preset runs at 13.2 GHz at ff_cold and 4.5 GHz at ss_hot (the Ring note's band table at 0.23 V), against 10.7 and 5.2 GHz at the previous preset, so the divider's probe frequency rises at ff_cold.

## Simulation plan

The bench runs three DC sweeps of vctrl from 0.10 to 0.47 V in 5 mV steps with vbp forced to r1, three more with vbp left to its buffer over the four grid points around the preset (`pump_bench.sweep_around`), the preset point, and five transients. A transient is repeated whole at the finer step in brackets if ngspice aborts with a time step too small.

| run | maximum step | length | measures |
|---|---|---|---|
| parked | 30 ps (20 ps), gear | 101 ns | leakage over the last 10 ns of each 30 ns plateau |
| pulses | 5 ps (2 ps) | 11.6 ns | charge of the up and down pulses, 0.5 ns apart, and of ten reset pulses after them, against the idle current over the first 0.5 ns |
| ring_mid, ring_vctrl, ring_vbp | 4 ps (1 ps) | 3.0 ns | ring period from 1.0 ns on |
| startup | 200 ps (100 ps, 20 ps) | 280 ns | start-up bias, preset settling interpolated to the 5 mV crossing (`pump_bench.settle_time`), and release |

The three ring runs share one step, because the gains are differences of a few percent between them. The gain to vbp is measured with vbp forced 5 mV above the buffer's output and vbn left to the amplifier, as the proportional pump acts. Against the same bench at 20, 2, 1 and 20 ps, the currents and resistance move by less than 0.1%, the parked leakage and droop by 1.3% (tt) and 2.0% (ff_cold), the ring frequency by 0.3%, the gains by 0.2 to 0.8%, and every voltage by less than 0.01 mV. At a 10 ps step the pulses doubled the reset charge, which 1, 2 and 5 ps put at 0.0034 to 0.0037 fC at tt.

`measure(folder, corner, data)` fills the model's inputs: the preset vctrl, the window, the pulsed integral current, the static integral current over the window scaled to the pulsed one (the sweep gives the shape with the pump's own output resistance, the pulses the scale with the switching), the proportional resistance, the loop capacitor and the signed droop.

### Cost

The CI run of 84e6ff8 spent 42.4k Newton iterations on this bench at tt, 44.4k at ff_cold and 62.6k at ff_cold with wire loads doubled, 14 to 33k of it in the parked run. The present plan takes 28.6k at tt and 30.1k at ff_cold (`python3 benches/blocks.py --corner CORNER --only pump_bench`), and moved these figures, the ring's frequency and gain to vctrl by less than 0.08%, and every other by less than 0.01% or 0.2 µV:

| figure | tt, CI | tt | ff_cold, CI | ff_cold |
|---|---|---|---|---|
| parked_leakage_pa | -4.780 | -4.762 | -7.250 | -7.131 |
| droop_mv_per_us | -0.000956 | -0.000952 | -0.001813 | -0.001783 |
| reset_charge_fc | -0.003440 | -0.003420 | -0.002022 | -0.001991 |
| pump_mismatch_pct | 3.6314 | 3.6292 | 3.7891 | 3.7889 |
| prop_mismatch_pct | -3.6432 | -3.6459 | -4.7722 | -4.7724 |
| preset_settle_ns | 109.41 | 109.52 | 64.09 | 64.05 |
| prop_resistance_kohm | 24.373 | 24.334 | 13.757 | 13.765 |
| ring_gain_vbp_ghz_per_v | -9.032 | -9.024 | -19.392 | -19.398 |

The savings, each checked by a short script calling the run's own function on the CI run's window or preset:

| change | figures moved | Newton iterations saved |
|---|---|---|
| parked plateaus 30 ns, not 60 (the far plateau, the worst, settles within about 15 ns) | worst leakage -0.39%, -0.43% and -1.64% at tt, ss_hot and ff_cold, -0.37 to -0.54% with wire loads doubled | 14.6k, 16.1k and 14.2k down to 8.2k, 9.8k and 8.0k (32.8k to 9.5k at ff_cold, wire loads doubled) |
| no 3 ns pulse with both pumps on, which no figure read; reset pulses follow the down pulse | reset charge 0.08% (tt), 0.44% (ff_cold) | 1.7k |
| buffered sweeps at the four points around the preset; forced sweeps stop at 0.47 V, past every window's top (0.405 V); pulses start at 0.6 ns | none beyond 0.0002 (prop_mismatch_pct) | 0.6 to 0.7k, and 0.34k |
| pulses 0.5 ns apart, not 1 ns; run ends 0.1 ns after the last window | reset charge -0.6% (tt), -1.6% (ff_cold), within the step's own spread; mismatches under 0.003 points | 0.4k and 0.2k |
| ring period over 2 ns from 1.0 ns, not from 1.5 ns, stop at 3.0 ns | ring_f_mid +0.018%, +0.045%, -0.006%; gains at most 0.073% (vctrl) and 0.148% (vbp); R 24.37 to 24.33, 40.13 to 40.20 and 13.76 kΩ at tt, ss_hot, ff_cold | 1.2 to 1.6k |
| start-up at 200 ps, not 100 ps, with the settling time interpolated | preset_settle_ns as in the table; others under 0.2 µV (preset_release_mv 2.3 µV at ff_cold, wire loads doubled) | 5.9k and 6.0k down to 3.1k and 3.2k |

The parked leakage scatters by that much with any change of the run's history (the CI run gave -4.19 and -4.43 pA at ss_hot without and with doubled wire loads, which carry no DC current). 20 ns plateaus would have made the middle plateau the worst at ss_hot, which read 9 pA late in its first 20 ns. Longer plateau steps with breakpoints through the park edge moved the leakage by 4 to 10% (100 to 300 ps, reltol 1e-4) and were left out.

The loop bench measures the pump again for its model inputs (`loop_params.measure`) without the reset pulses and the start-up run (`measure(..., model_only=True)`). Through a short script calling `pump_bench.measure` that way it took 23.0k, 23.2k and 24.3k Newton iterations at tt, ss_hot and ff_cold against 42.4k, 42.5k and 44.4k in the CI run of 84e6ff8, with the model inputs within 0.002% of that run's.

## Proportional path in the loop

The fallback runs of the whole transistor loop agree with the resistance above. Fitted from fb against the ideal reference grid after the first three comparisons, the ring removes 22% of its error a cycle at tt (N = 16) and 25% at ss_hot (N = 18) in the last CI run, and 29% at ff_cold (N = 14) in the ten-cycle run, against 28%, 19% and 32% from the model on this R. The larger share in the first cycle comes from the start (the loop model's note).

Leaving park disturbs the bias for about 1.5 ns. In the ss_hot loop deck r1 jumps to 282 mV as park falls and vbp sits 0.4 to 0.5 mV below the parked level, so the ring gains 1.7 ps (ff_cold) to 6.2 ps (ss_hot) in the first reference cycle. A loop run whose first comparisons must be clean should release park a few reference cycles ahead of them.

## For other blocks

- The logic should leave about 0.2 µs after raising preset before the first count window, since vctrl can start at the rail.
- up, upb, dn and dnb each drive four to six gate fins. park and preset drive about ten.
- vbp and vbn are driven at a tenth of a stage's current, so their ring-side loads are gates only. vbn carries 3 pF and the amplifier slews it at about 5 mV/ns.

## Design failures

### Bias amplifier oscillated
Cause: with Miller compensation the right-half-plane zero of the weak output stage and the vbn load left no phase margin. Fix: the dominant pole moved to vbn (3 pF, no Miller capacitor), giving at least 56° at every corner with vctrl at 0.3 V.

### Systematic offset of 10 mV between r1 and vctrl
Cause: the output stage ran at twice the mirror's current density, so the first stage settled off balance. Fix: the output NMOS grew to 4 fins.

### Integral pump down current 40% above up at low vctrl
Cause: stacked NMOS and PMOS copies of the bias did not track each other's drain voltage, and a current divider in vfol then failed because a few millivolts between vfol and vctrl moved the split. Fix: one tail share into a stacked PMOS mirror, copied to a stacked NMOS mirror for the sink.

### Parked droop dominated by gates, not switches
Cause: the switches on vctrl leak below 1 pA with reverse gate voltage, so the amplifier's 8-fin input pair on vctrl set the droop. Fix: the input pair shrank to 4 fins at 21 nm.

### No DC solution with park high at the cold corners
Cause: the stack nodes of the gating logic and mirrors carry attoamperes at -40 °C and the DC solver fails. Fix: the bench parks the pump in a transient from an idle operating point and holds vctrl on plateaus, with gear, because trap rings on the loop capacitor across a source by hundreds of picoamperes.

### Preset took 180 ns at ss_hot
Cause: the PMOS halves of the preset gates are off at the low end of the window at 0.665 V, and the mid-window bias could sink only 30 µA. Fix: 10-fin NMOS halves and a 16-fin sink that runs only with preset.

### Preset followed the process
Cause: vmid was a PMOS diode carrying eight reference currents, so vctrl followed each corner's supply, at 0.203 V at ss_hot and 0.263 V at ff_cold against the centre's 0.230 V, and at ff_cold the band search kept other bands than the channel figures assume. Fix: a diode's gate-source voltage less a follower's, whose corner shifts cancel, giving 0.229 to 0.231 V at the three corners (Preset).

### Pulse charge hidden by capacitor ringing
Cause: trap alternates the current of a capacitor held by an ideal source, so the loop capacitor's current swung by hundreds of nanoamperes between steps. Fix: the pulse bench reaches vctrl and vbp through 10 Ω and integrates charge over each pulse.

### Ring runs stopped on a singular matrix
Cause: the ring's balanced operating point is a saddle. Fix: the gain runs start with uic from a kick on s1p and s1n, with vbn preset from the DC sweep, and check that s3 lags s1 by a quarter period.

### Start-up fought the bias inside the window
Cause: a detector referred to a fixed voltage tripped at 0.35 V at the cold corner. Fix: the detector is a tail copy compared with a share of the reference current, and the window test requires the start-up idle.

### Parked run aborted at coarse steps
Cause: at a step of 40 ps or more (40, 50, 100 and 200 ps were tried) ngspice failed to converge on node `nref` during the park ramp at ff_cold, at 1.1 to 1.3 ns, with trap or gear and with a trtol of 0.1. Fix: the parked run takes 30 ps and is repeated at 20 ps if it aborts.

### Ring mode check in the pump bench could not fail
Cause: the lag of s3 behind s1 was folded with a modulo of half a period, which maps the third harmonic's 0.75 onto the fundamental's 0.25. Fix: the modulo is removed and `fundamental` has its own test with a third-harmonic case. The lag at tt is 0.2501 in all three ring runs, so no figure moved.

## Not done

- The proportional resistance is measured at the preset only, and every channel uses it.
- Up and down mismatch at the preset reaches 3.8% at ff_cold and 4.5% at the slow-cold crossing, which sets a static phase offset of about 1.5 ps in fallback with a 40 ps reset pulse.
- Mismatch was not run on the preset. vmid is the difference of two gate-source voltages, so the specification's 10 mV threshold sigma on each device moves it by about 14 mV sigma, far more than its spread over the corners.
- The logic bench's cold starts were not rerun with the preset at the centre, so the band the search keeps at each corner is not yet compared with the channel figures.
- The preset holds its corner value only where process and temperature move together, and misses the centre by 33 mV at the slow-cold crossing.
