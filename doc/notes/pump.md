# Pump and bias

## Design

The pump cell holds the replica bias generator, the vbp buffer, a vctrl follower, the integral and proportional pumps, the loop capacitor, the preset switch with its mid-window bias, and the start-up. Every replica is one tenth of a ring stage (tail 3 fins at 42 nm, pair 2 fins, each load device 1 fin at 42 nm against the ring's 30, 20 and 10), so it runs at the ring's current density and reproduces its voltages at a tenth of its current.

The bias amplifier compares the replica's output r1 with vctrl and drives vbn until the replica swings down to vctrl. It is a two-stage amplifier with a PMOS input pair (vctrl reaches 0.4 V, where an NMOS pair has no headroom) and a class-A output stage. Its dominant pole is the 3 pF capacitor on vbn, which also filters the ring's kickback. Its tail currents come from a resistor reference (40 kΩ into an NMOS diode), so the amplifier has no zero-current state of its own. The vbp buffer is a second replica whose loads are both diode-connected, so vbp sits at vctrl with a low output impedance. A third, identical replica drives vfol, which holds the off branches of both pumps and the middle node of the preset switch.

The integral pump charges the loop capacitor on vctrl. Its current is one tail fin's share of the stage current (a thirtieth) divided by 3 in a stacked PMOS mirror, and a stacked NMOS mirror copies it for the sink, so up and down stay matched across the window. The proportional pump injects into vbp with a tail share of 3 fins and a load share of 2 fins, a tenth of the stage current from each side, so it is matched by construction. The vbp buffer's output resistance, scaled by the ring's gain to vbp alone over its gain to vctrl, acts as the loop resistor. Both pumps steer their current between the output and vfol, so their branch nodes never swing. Asserting up sinks current from vctrl and vbp, which lowers them and speeds the ring up.

The loop capacitor is 5 pF to vss, so vctrl powers up at 0 V with the bias at full current.

### Park

With park high the up and dn paths are gated off, the pump current sources lose their gate bias, and every branch node that meets vctrl is held at vfol through its own steering switch. The switches on vctrl are then off with about 3 mV across them and a reverse gate voltage, because vctrl sits in the middle of the supply. What remains on vctrl is gate tunnelling of the two PMOS gates on vctrl and GIDL of the preset switch's 6-fin NMOS at the top of the window.

### Preset

The preset places vctrl at 0.230 V, the centre of the window over which the ring's band table is measured (0.19 to 0.27 V), because the band search compares the bands of its last bracket by their counts at the preset and that comparison holds only at the centre.

The mid-window bias (vmid) is the gate-source voltage of an NMOS diode less that of an NMOS follower. The diode is one fin at 42 nm, fed with about 20 µA through 7.5 kΩ, and its voltage sets the follower's gate. The follower is 8 fins at 21 nm with 8.2 kΩ from its source to vss, so it runs at a sixth of the diode's current density. At ss_hot the low supply and the high resistors cut the diode's current by about a third, which lowers its voltage, and the heat lowers the follower's gate-source voltage by about as much. ff_cold is the mirror case. The two shifts cancel only where process and temperature move together, so the slow-cold crossing sits 33 mV below the centre and the fast-hot crossing 5 mV above it (Results).

A resistor divider from vdd is free of the process but not of the supply, and the corners do not share one: vdd is 0.665 V at ss_hot and 0.735 V at ff_cold, where a ratio set for 0.230 V at 0.70 V gives 0.2185 and 0.2415 V.

A 32-fin PMOS header feeds both branches and turns off with preset, so the bias then draws only the header's leakage. A DC operating point of the cell with preset low, run by hand at each corner and crossing, drew 0.17 µA more than with the previous bias at ss_hot, 0.30 µA more at the fast-hot crossing and less than 0.01 µA more elsewhere. The header is wide because its drop moves vmid.

Preset connects vmid to vctrl through two transmission gates in series, whose middle node is held at vfol while preset is low. The follower only sources current, so vctrl comes down from the rail through the gates and the 8.2 kΩ sink, and the follower takes over in the last few millivolts. The NMOS halves carry the current near the preset, where the PMOS halves barely conduct. The gate on the vctrl side has 6 NMOS fins against 10 on the bias side, because its GIDL sets the parked droop at the top of the window, and its resistance sets the tail of the settling.

### Start-up

A 6-fin copy of the tail is compared with half the reference current. When the stage current falls below about 25 µA the detector turns on a source follower from vdd into vbn that outruns the amplifier, so the trip point becomes a current floor. With vctrl at vdd (the state in which the replica asks for no current) vbn rests at 0.20 to 0.25 V instead of 0 V.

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
| loop capacitor | cloop | 5 pF | bandwidth and damping below, droop |

## Loop at typical

The figures come from `python3 benches/pump_bench.py --corner tt --dir /tmp/lynlock-runs/preset/tt` with the ring of spice/ring.sp in band 3, fine code 64, at the preset voltage.

| quantity | value |
|---|---|
| integral pump current Icp | 1.95 µA (up 1.91, down 1.98) |
| proportional pump current | 16.3 µA |
| loop capacitor C | 5 pF |
| vbp buffer output resistance | 7.15 kΩ |
| ring gain to vctrl, band 3 at 3.58 GHz | -22.2 GHz/V, 6.2% of frequency per 10 mV |
| ring gain to vbp alone | -9.0 GHz/V |
| effective loop resistance R | 24.4 kΩ |

The effective resistance is the buffer resistance times the ratio of the vbp gain to the vctrl gain times the ratio of the two pump currents. It is measured at the preset only. The loop of each channel, with its own band, vctrl, gain and pump current, is computed by the blocks bench and given in the blocks bench note.

## Results

Each column is `python3 benches/pump_bench.py --corner CORNER --dir /tmp/lynlock-runs/preset/CORNER`. The ss_cold (ss, -40 °C, 0.665 V) and ff_hot (ff, 125 °C, 0.665 V) columns are the crossings, built by the bench from the ss_hot and ff_cold headers. Each column took 54 to 62 s of CPU.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot |
|---|---|---|---|---|---|
| pump_up_ua | 1.91 | 1.21 | 3.40 | 1.44 | 1.97 |
| pump_dn_ua | 1.98 | 1.25 | 3.53 | 1.51 | 2.04 |
| pump_mismatch_pct | 3.6 | 3.7 | 3.8 | 4.5 | 3.4 |
| prop_up_ua | 16.6 | 10.4 | 29.2 | 12.8 | 16.8 |
| prop_dn_ua | 16.0 | 10.1 | 27.8 | 12.1 | 16.4 |
| icp_ratio | 8.4 | 8.3 | 8.2 | 8.4 | 8.3 |
| prop_resistance_kohm | 24.4 | 40.1 | 13.8 | 33.8 | 21.6 |
| loop_cap_pf | 5 | 6 | 4 | 6 | 4 |
| preset_v | 0.2287 | 0.2299 | 0.2311 | 0.1966 | 0.2355 |
| preset_centre_mv | -1.3 | -0.1 | 1.1 | -33.4 | 5.5 |
| vctrl_window_low_v | 0.185 | 0.190 | 0.190 | 0.160 | 0.195 |
| vctrl_window_high_v | 0.395 | 0.405 | 0.400 | 0.340 | 0.405 |
| parked_leakage_pa | -4.8 | -4.2 | -7.3 | -1.4 | -9.3 |
| droop_mv_per_us | -0.0010 | -0.0007 | -0.0018 | -0.0002 | -0.0023 |
| ring_f_mid_ghz (band 3) | 3.58 | 2.17 | 6.89 | 2.25 | 4.94 |
| ring_gain_ghz_per_v | -22.2 | -11.5 | -44.9 | -16.7 | -28.0 |
| bias_power_mw | 0.090 | 0.058 | 0.151 | 0.064 | 0.093 |
| startup_vbn_v | 0.23 | 0.20 | 0.25 | 0.22 | 0.20 |
| preset_settle_ns | 109 | 174 | 64 | 160 | 78 |
| preset_error_mv | 0.04 | 2.8 | 0.00 | 1.2 | 0.00 |

The window is the range around the preset voltage where both pumps' up and down currents agree within 10%, the amplifier holds r1 within 20 mV of vctrl, and the start-up is idle. The parked leakage is the worst of the window's two ends and the preset voltage, and a negative value lowers vctrl and speeds the ring up. The reset charge for a 40 ps pulse with both pumps on is below 0.006 fC at every corner. preset_centre_mv is the preset against the centre of the ring bench's vctrl points. Preset settling is timed from vctrl at the supply until it stays within 5 mV of vmid at the end of the preset, and preset_error_mv is what remains then against the static preset voltage.

The currents, the resistance, the ring's frequency and gains and the bias power are read at the preset, so they follow it from corner to corner.

## Simulation plan

The bench runs three DC sweeps of vctrl from 0.10 to 0.47 V in 5 mV steps with vbp forced to r1, three more with vbp left to its buffer over the four points of the same grid around the preset, where alone the buffer's resistance is read, the preset point and five transients. Each transient is repeated whole at the finer step in brackets if ngspice aborts with a time step too small, which it does on the kit's devices at steps that pass elsewhere.

| run | maximum step | length | measures |
|---|---|---|---|
| parked | 30 ps (20 ps), gear | 101 ns | leakage over the last 10 ns of each 30 ns plateau |
| pulses | 5 ps (2 ps) | 11.6 ns | charge of the up and down pulses and of ten reset pulses, against the idle current over the first 0.5 ns |
| ring_mid, ring_vctrl, ring_vbp | 4 ps (1 ps) | 3.0 ns | ring period from 1.0 ns on |
| startup | 200 ps (100 ps, 20 ps) | 280 ns | start-up bias, preset settling and release |

The three ring runs always share one step, because the gains are differences of a few percent between them. The parked run aborted at ff_cold with 40, 50, 100 and 200 ps, each time during the park ramp at 1.1 to 1.3 ns, and a tighter trtol did not help. At 10 ps the pulses doubled the reset charge, which 1, 2 and 5 ps put at 0.0034 to 0.0037 fC at tt.

With this plan (`python3 benches/blocks.py --corner CORNER --only pump_bench`) the bench took 41.8k Newton iterations at tt and 46.4k at ff_cold, against 121k and 123k before. Against the same bench run at 20, 2, 1 and 20 ps, the currents and the resistance move by less than 0.1%, the parked leakage and droop by 1.3% (tt) and 2.0% (ff_cold), the ring frequency at the preset by 0.3%, the ring gains by 0.2% (tt) and 0.8% (ff_cold), and every voltage by less than 0.01 mV.

### Cost

The CI run of 84e6ff8 spent 42.4k Newton iterations on this bench at tt, 44.4k at ff_cold and 62.6k at ff_cold with wire loads doubled, 14 to 33k of it in the parked run. The plan above takes 28.6k at tt and 30.1k at ff_cold (`python3 benches/blocks.py --corner CORNER --only pump_bench`). These figures moved, the ring's frequency and its gain to vctrl by less than 0.08% (below), and every other by less than 0.01% or 0.2 µV:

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

The parked plateaus were 60 ns, though the leakage on the far plateau, the worst at every corner, settles within about 15 ns. With 30 ns plateaus the worst leakage moved by -0.39% at tt, -0.43% at ss_hot and -1.64% at ff_cold, and by -0.37%, -0.39% and -0.54% with wire loads doubled, and the parked run took 8.2k, 9.8k and 8.0k Newton iterations against 14.6k, 16.1k and 14.2k (9.5k against 32.8k at ff_cold with wire loads doubled), each run alone through a short script calling `pump_bench.parked_leakage` on the CI run's window. The figure scatters by that much with any change of the run's history: the CI run gave -4.19 and -4.43 pA at ss_hot without and with doubled wire loads, which carry no DC current, and 40 ns plateaus moved it by -1.38% at ff_cold. In the CI run's data the middle plateau at ss_hot still read 9 pA over the last third of its first 20 ns, so 20 ns plateaus would have made it the worst. Longer steps on the plateaus, with breakpoints every 30 ps through the park edge, were tried and left out, because the leakage then moved by 4 to 10% (300 ps at ff_cold, 100 ps at tt and ss_hot, with reltol 1e-4; with the default reltol 300 ps moved it by 5.5% at tt).

The pulsed run also held both pumps on together for 3 ns, a pulse that no figure read, so it was dropped. The reset pulses now follow the down pulse, which moved the reset charge by 0.08% at tt and 0.44% at ff_cold and saved 1.7k Newton iterations. The sweeps with vbp left to its buffer ran over the whole grid, but the buffer's resistance is read at the preset alone, so they take the grid's four points around it (`pump_bench.sweep_around`), with the resistance unchanged, and 0.6 to 0.7k fewer iterations. The forced sweeps ran on to 0.55 V, past every window's top (0.405 V at most, fast-hot crossing included), and now stop at 0.47 V. The pulsed run starts from its operating point, so the idle current is read over its first 0.5 ns and the up pulse starts at 0.6 ns, not 1 ns. These two changed no figure by more than 0.0002 (prop_mismatch_pct) and saved 0.34k Newton iterations at tt and at ff_cold. The pulses were 1 ns apart, though each pulse's charge is read only to 0.4 ns after its end, and are now 0.5 ns apart, so that each window starts where the last ended. That moved the reset charge by -0.6% at tt and -1.6% at ff_cold, within the 0.0034 to 0.0037 fC that the step alone gives (above), and the mismatches by less than 0.003 points, and saved 0.4k Newton iterations. The run now ends 0.1 ns after the reset pulses' window rather than 0.6 ns, which changed no figure and saved 0.2k.

The ring runs measured their period from 1.5 to 3.5 ns, though the ring is on its frequency within 0.05% from 1 ns on in the CI run's ring_mid at tt, ss_hot and ff_cold. They now measure it over the same 2 ns from 1.0 ns and stop at 3.0 ns. Against the bench before (`python3 benches/blocks.py --corner CORNER --only pump_bench`), ring_f_mid_ghz moved by +0.018%, +0.045% and -0.006% at tt, ss_hot and ff_cold, the gain to vctrl by at most 0.073% and the gain to vbp by at most 0.148%, and prop_resistance_kohm by -0.16%, +0.18% and +0.05% (24.37 to 24.33, 40.13 to 40.20 and 13.76 to 13.76 kΩ), within the 0.3% and 0.2 to 0.8% that the step alone gives them (above). The three runs took 1.2k to 1.6k fewer Newton iterations.

The start-up run took a 100 ps step and timed the preset's settling at the last sample outside the 5 mV band, so the figure moved with the step. It is now interpolated to the crossing (`pump_bench.settle_time`), and the run takes 200 ps. preset_settle_ns was 109.41 and 64.09 ns in the CI run at tt and ff_cold, 109.49 and 64.14 ns interpolated on the 100 ps run, and is 109.52 and 64.05 ns at 200 ps. The other start-up figures moved by less than 0.2 µV (but preset_release_mv by 2.3 µV, from -0.0463 to -0.0486 mV, at ff_cold with wire loads doubled), and the run took 3.1k and 3.2k Newton iterations against 5.9k and 6.0k (each through a short script calling `pump_bench.startup_and_preset` at the CI run's preset).

The loop bench measures the pump again for its own model inputs (`loop_params.measure`), without the reset pulses and the start-up and preset run, whose figures are this bench's alone and feed no input of the model (`measure(..., model_only=True)`). Through a short script calling `pump_bench.measure` that way, the loop's pump took 23.0k Newton iterations at tt, 23.2k at ss_hot and 24.3k at ff_cold against 42.4k, 42.5k and 44.4k in the CI run of 84e6ff8. The model inputs it gives (preset, window, pulsed and static integral current, capacitor) are that run's within 0.002%, and the droop, the resistance and the gain ratio moved as the blocks bench's figures above (at tt -0.39%, -0.16% and -0.16%).

## Model data

`measure(folder, corner, data)` fills `data` with the preset vctrl, the window, the pulsed integral current, the static integral current over the window scaled to the pulsed one, the proportional resistance, the loop capacitor and the signed droop. The static sweep gives the shape because it sees the pump's own output resistance at every vctrl, and the pulsed run gives the scale because it includes the switching.

## Proportional path in the loop

The ring gain to vbp is measured with vbp forced 5 mV above the buffer's output and vbn left to the bias amplifier, which does not see vbp. The proportional pump acts on vbp in the same way, so the resistance above is the one the loop sees. The fallback runs of the whole transistor loop agree with it. Fitted from fb against the ideal reference grid after the first three comparisons, the ring removes 22% of its error a cycle at tt (N = 16) and 25% at ss_hot (N = 18) in the last CI run, and 29% at ff_cold (N = 14) in the ten-cycle run, where the model built on this bench's R gives 28%, 19% and 32%. The larger share seen in the first cycle of those runs comes from the reference path's start walk, the release of park and the ring's start frequency (see the loop model's note).

Leaving park disturbs the bias for about 1.5 ns. In the ss_hot loop deck the replica output r1 jumps to 282 mV through its pass gate as park falls, and vbp sits 0.4 to 0.5 mV below the parked level, so the ring gains 1.7 ps (ff_cold) to 6.2 ps (ss_hot) in the first reference cycle with no phase error to drive it. A loop run whose first comparisons must be clean should release park a few reference cycles ahead of them.

## For other blocks

- The logic should leave about 0.2 µs after raising preset before the first count window, since vctrl can start at the rail.
- up, upb, dn and dnb each drive four to six gate fins. park and preset drive about ten.
- vbp and vbn are driven at a tenth of a stage's current, so their ring-side loads are gates only. vbn carries 3 pF and the amplifier slews it at about 5 mV/ns.
- The preset is 0.2287, 0.2299 and 0.2311 V at tt, ss_hot and ff_cold, within 1.3 mV of the band table's centre, so the band search's comparison of counts at the preset holds at every corner. At the crossings it is 0.197 V (slow-cold) and 0.236 V (fast-hot).
- Band 0 at the preset now runs at 13.2 GHz at ff_cold and 4.5 GHz at ss_hot (the band table at 0.23 V in the Ring note's Results, from the run named there), against 10.7 and 5.2 GHz at the previous preset (the Divider note's probe frequencies less their 10%), so the divider's probe frequency rises at ff_cold.

## Design failures

### Bias amplifier oscillated
Cause: with Miller compensation the right-half-plane zero of the weak output stage and the vbn load left no phase margin. Fix: the dominant pole moved to vbn (3 pF, no Miller capacitor), giving at least 56° at every corner with vctrl at 0.3 V.

### Systematic offset of 10 mV between r1 and vctrl
Cause: the output stage ran at twice the mirror's current density, so the first stage settled off balance. Fix: the output NMOS grew to 4 fins.

### Integral pump down current 40% above up at low vctrl
Cause: stacked NMOS and PMOS copies of the bias did not track each other's drain voltage. A current divider in vfol was tried next and failed because a few millivolts between vfol and vctrl moved the split. Fix: one tail share into a stacked PMOS mirror, copied to a stacked NMOS mirror for the sink.

### Parked droop dominated by gates, not switches
Cause: the switches on vctrl sit with reverse gate voltage in the middle of the supply and leak below 1 pA, so the amplifier's 8-fin input pair on vctrl set the droop. Fix: the input pair shrank to 4 fins at 21 nm.

### No DC solution with park high at the cold corners
Cause: the stack nodes of the gating logic and mirrors carry attoamperes at -40 °C and the DC solver fails. Fix: the bench parks the pump in a transient from an idle operating point and holds vctrl on plateaus. Gear is used there because trap rings on the loop capacitor across a source by hundreds of picoamperes.

### Preset took 180 ns at ss_hot
Cause: the PMOS halves of the preset gates are off at the low end of the window at 0.665 V, and the mid-window bias could sink only 30 µA. Fix: 10-fin NMOS halves and a 16-fin sink that runs only with preset.

### Preset followed the process
Cause: the mid-window bias was a PMOS diode carrying eight reference currents, so vctrl sat one PMOS gate-source voltage below vdd and followed the supply of each corner, at 0.203 V at ss_hot and 0.263 V at ff_cold against the band table's centre of 0.230 V. The band search compares the bracket's two bands by their counts at the preset, so at ff_cold it kept other bands than the channel figures assume. Fix: vmid is a diode's gate-source voltage less a follower's, whose corner shifts cancel, giving 0.229 to 0.231 V at the three corners. A divider from vdd was not used, because the corners' supplies differ by 5%.

### Pulse charge hidden by capacitor ringing
Cause: trap alternates the current of a capacitor held by an ideal source, so the loop capacitor's current swung by hundreds of nanoamperes between steps. Fix: the pulse bench reaches vctrl and vbp through 10 Ω and integrates charge over each pulse.

### Ring runs stopped on a singular matrix
Cause: the ring's balanced operating point is a saddle. Fix: the gain runs start with uic from a kick on s1p and s1n, with vbn preset from the DC sweep, and check that s3 lags s1 by a quarter period.

### Start-up fought the bias inside the window
Cause: a detector referred to a fixed voltage tripped at 0.35 V at the cold corner. Fix: the detector is a tail copy compared with a share of the reference current, and the window test requires the start-up idle.

### Parked run aborted at coarse steps
Cause: at a maximum step of 40 ps or more, ngspice failed to converge on node `nref` during the park ramp at ff_cold and reported a time step too small, with trap or gear and with a trtol of 0.1. Fix: the parked run takes 30 ps and is repeated at 20 ps if it aborts.

## Not done

- Wire loads doubled were not run.
- The proportional resistance is measured at the preset only, and every channel uses it.
- Up and down mismatch at the preset voltage reaches 3.8% at ff_cold and 4.5% at the slow-cold crossing. It sets a static phase offset of about 1.5 ps in fallback with a 40 ps reset pulse.
- Mismatch was not run on the preset. vmid is the difference of two gate-source voltages, so the specification's 10 mV threshold sigma on each device moves it by about 14 mV sigma, far more than its spread over the corners.
- The logic bench's cold starts were not rerun with the preset at the centre, so the band that the search keeps at each corner is not yet compared with the channel figures.
- The preset holds its corner value only where process and temperature move together. It misses the centre by 33 mV at the slow-cold crossing.

### Ring mode check in the pump bench could not fail
Cause: the lag of s3 behind s1 was folded with a modulo of half a period, which maps the third harmonic's 0.75 onto the fundamental's 0.25. Fix: the modulo is removed and `fundamental` has its own test with a third-harmonic case. The lag measured at tt is 0.2501 in all three ring runs, so no figure moved.
