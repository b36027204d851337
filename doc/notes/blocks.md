# Blocks bench and model inputs

The blocks bench (`benches/blocks.py`, bench `blocks` of `signoff/lynlock.toml`) runs every block bench at one corner, derives the figures that need more than one block, and writes the loop model's inputs into its own run folder as `model_inputs.json`. Nothing is carried between runs or between benches of different runs. `benches/corner_parameters.py` runs the same code, limited to the ring, pump, beta, PFD and divider benches, to write the committed corner files in `tests/cases/corners/`.

## Order of the benches

Every bench runs in its own thread, with at most two ngspice processes for the whole bench. The divider and the noise bench wait for the ring and pump of the same run, because the divider is benched up to band 0 at the preset vctrl, the fastest band a search can probe, and the noise bench takes each channel's band, vctrl and bias law from them. The channel figures, the model's inputs and the model's figures (`model_figures`) come last.

## Channel figures

Each channel N = 14 to 18 gets the band that a sequencer keeps: of the bands whose fine-64 curve reaches N·f_ref inside the usable window, the one whose needed vctrl is nearest the window's centre. The usable window is the pump's working window cut to the band table's span (0.19 to 0.27 V), because the table is not measured outside it. At that vctrl the channel takes the ring gain from its band's local slope and the integral pump current from the pump's static sweep (up and down averaged), scaled to the pulsed current at the preset. The proportional resistance is the one measured at the preset.

| figure | meaning |
|---|---|
| band_nN, vctrl_nN_v | band kept for channel N and the vctrl it needs |
| kvco_nN_ghz_per_v, icp_nN_ua | ring gain and integral pump current at that vctrl |
| bw_ct_nN_mhz, zeta_nN, peaking_ct_nN_db | continuous-time loop without delay, not the model's figures |
| slow_tau_nN_ns | time constant of the slower closed-loop pole |
| residual_nN_pct | ring frequency at the preset vctrl in the kept band, against N·f_ref |
| fine_life_nN_ms | parked droop walking the fine code from 64 to the fallback threshold |
| fine_life_min_ms, slow_tau_max_ns, residual_max_pct | worst channel, each printed with its channel |
| loop_delay_ps, loop_delay_nN_cycles | ring crossing to the PFD's output, in seconds and ring cycles |

The fine life takes the half of the fine range that the droop walks. A falling vctrl speeds the ring and the code climbs from 64 toward 119, so the span above 64 counts, scaled by 55/63, and a rising vctrl uses the span below 64, scaled by 56/64. The droop is the pump bench's worst parked drift over the window's ends and the preset, and the span is taken as linear in the code because the bank is binary. The loop delay is the divider bench's buffer-input crossing to `fb` (buffer, divider and retime at 4.5 GHz, N = 18, the clock swinging from the preset vctrl) plus the PFD bench's `fb` to `dn` delay. The residual and the slow time constant set the logic's acquisition timeout.

## Model inputs

The keys follow the shared corner-parameter interface, and every value comes from a simulation of the same run. `sync_cycles` is a property of the logic and `ring_noise` needs the noise bench, so neither is written.

| key | source |
|---|---|
| vctrl_points_v, band_hz | ring bench band table, fine 64 |
| fine_range, fine_step | ring bench, codes 0 and 127 against 64 in every band at 0.23 V, the step being the range over 127 |
| vctrl_preset_v, icp_a, prop_resistance_ohm, loop_cap_f, droop_v_per_s | pump bench |
| icp_vctrl_v, icp_curve_a | pump bench static sweep over the pump window, scaled to the pulsed current |
| vctrl_window_v | pump window cut to the band table's span (the pump's own is `pump_window_v`) |
| loop_delay_s | divider and PFD benches, as above |
| divider_max_hz | divider bench, highest frequency at which every N counts |
| delta_s, t_off_s | PFD window and beta bench marker line, in the ring's phase |
| pull_phase_s, pull_shift_s | beta bench, the case with the smallest early hold range plus seven pulses across the basin (a twelfth and five 48ths of a period early, an eighth to seven 32nds late), with `pull_channel` and `pull_band` |
| pfd_delta_s, pfd_window_offset_s | PFD bench, the detector's own half-window and centre, which the logic bench's plant takes while the pump is on |
| beta_early, beta_late, hold_early, hold_late | beta bench, the smallest over its cases |

`fb` follows the ring's phase at the slope of the marker line (0.3 to 0.7, because the short holds the crossing that clocks the divider), so the PFD's half-window δ becomes δ/slope in the ring's phase. `t_off_s` is the distance from the null to where the marker line meets the PFD's window centre. The largest δ and the t_off of largest magnitude over the beta cases are written, as they give the largest resting error.

## Results

Every column comes from `python3 benches/corner_parameters.py --corner CORNER` on the schematic, with the preset still off the window's centre. The preset has since moved to the centre (doc/notes/pump.md), so the preset, residual and fine-life rows are of the former preset, and signoff/pending (fine-life) holds the fine life of the CI run.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| usable vctrl window (V) | 0.19 to 0.27 | 0.19 to 0.27 | 0.19 to 0.27 |
| preset vctrl (V) | 0.232 | 0.203 | 0.263 |
| band kept for N = 14, 15, 16, 17, 18 | 3, 3, 2, 2, 2 | 1, 1, 0, 0, 0 | 7, 7, 7, 7, 6 |
| ring gain at N = 14 and 18 (GHz/V) | -22.3, -27.7 | -18.2, -22.4 | -25.8, -30.4 |
| integral pump current at N = 14 and 18 (µA) | 1.88, 2.05 | 1.28, 1.21 | 2.81, 3.43 |
| continuous-time bandwidth over N (MHz) | 12.5 to 13.9 | 7.6 to 9.9 | 15.5 to 17.9 |
| continuous-time peaking, greatest (dB) | 0.67 | 0.72 | 1.01 |
| slow time constant, greatest (ns, channel) | 110 (N = 15) | 169 (N = 15) | 51 (N = 17) |
| residual after the search, greatest (%, channel) | 6.6 (N = 16) | 29.3 (N = 16) | 23.5 (N = 17) |
| fine life, least (ms, channel) | 0.98 (N = 14) | 2.46 (N = 14) | 0.26 (N = 14) |
| loop delay (ps) | 119 | 164 | 89 |
| loop delay at N = 14 and 18 (ring cycles) | 0.41, 0.53 | 0.57, 0.74 | 0.31, 0.40 |
| δ in the ring's phase over the beta cases (ps) | 9.4 to 19.2 | 17.1 to 20.4 | 5.8 to 8.0 |
| t_off in the ring's phase, largest (ps) | 7.5 | 20.0 | 4.8 |
| CPU (min) and ngspice time points | 42.2, 317 844 | 38.0, 298 217 | 45.9, 322 959 |

The fine life misses the 1 ms budget at tt (0.98 ms) and at ff_cold (0.26 ms), where every channel sits in band 6 or 7 with a fine range of 1.3 to 1.4%. The droop is -1.5, -1.2 and -2.8 µV/µs at tt, ss_hot and ff_cold, so vctrl falls and the code climbs. The continuous-time bandwidth falls below 8 MHz at ss_hot for N = 16 to 18, which the model must confirm with its loop delay. The whole bench at tt (`python3 benches/blocks.py --corner tt`, every bench) gave the same channel figures within 1%.

## Cost

Every ngspice log ends with its analysis time (`rusage ... time`), which is elapsed time and splits a bench's CPU by run only where every run has a core to itself. In the CI run of 5c72fcb the tt blocks bench's logs add up to 1694 s against 15.6 CPU minutes. The whole bench at tt, run by hand on an otherwise idle machine with two runs at a time, before the cut of the divider's count runs (Design notes) (`python3 benches/blocks.py --corner tt --dir DIR` at 820c8b8 with that line added), took 15.7 CPU minutes, of which ngspice's analysis time was 936 s.

| bench | Newton iterations | analysis time (s) | time a Newton iteration (ms) |
|---|---|---|---|
| divider (five dividers and buffers a count run) | 52.2k | 284 | 5.4 (7.9 in the count runs) |
| beta | 95.1k | 283 | 3.0 |
| ring | 95.2k | 122 | 1.3 |
| noise | 53.4k | 85 | 1.6 |
| PFD | 31.1k | 69 | 2.2 |
| pump | 41.8k | 53 | 1.3 |
| buffer (20 mismatch seeds in one deck) | 9.1k | 36 | 3.9 |
| receiver | 13.8k | 5 | 0.4 |

The time a Newton iteration goes with the deck's device count, because about 80% of it is the BSIM-CMG evaluation (`eval_0` of the kit's OSDI library and its libm calls in perf on the pump bench's parked deck), and a fresh OpenVAF build of the kit's source ran no faster. Load moves the CPU figure little: eight and sixteen copies of that deck at once on the eight cores took 13.5 to 16.6 s each against 12.6 s alone, and the CI run of 4671afc gave this bench 15.9 CPU minutes at tt.

## Design notes

### The trim moved to the widest code at tt
Cause: the trim is judged by the weaker side of the pull, and the early side is below 0.3 for every code, so the choice falls to the strongest early code, code 7 at tt, where code 0 was kept before. Fix: none in this bench. Code 7 also gives the largest margin to both limits at the test conditions, and the loop bench's presets take the same code.

### A null placed between two pulses is biased
Cause: the null is the zero of the line between the last pulse that delays the ring and the first that advances it, and the pull bends there, so with unequal slopes the line misses the null by up to a picosecond and β moves by some 10% for a 24th-of-a-period step. Fix: each case carries pulses at a 48th of a period on both sides and the resting pulse, so the bracket is narrow.

### Residual after the search with an off-centre preset
Cause: the kept band is chosen at the window's centre while the ring starts at the preset, which lay 27 mV below the centre at ss_hot and 33 mV above it at ff_cold, so the residual reached 29.3% and 23.5% there. Fix: a preset at the centre would cut it to the band's spacing around the channel, and the preset has been moved there (doc/notes/pump.md).

### Divider count runs the largest cost
Cause: the divider's count runs were the largest single cost, and with wire loads doubled they counted at 3.5 GHz, which no wire_scale = 2 row reads. Fix: they count over one interval, and the wire_scale = 2 runs count at the probe alone (doc/notes/divider.md).
