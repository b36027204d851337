* behavioural ring and divider for the loop's settling runs
* The deck that includes them gives the run's fit as the functions beh_ftable and beh_pull and
* the beh_ parameters, and drives beh_gate from the pulser's switch gate and beh_vctrl from vctrl.

.global beh_gate beh_vctrl beh_theta beh_freq

* The ring is kept in the phase domain, so no node carries its 4 GHz waveform. beh_theta holds the
* phase of the stage-1 differential in cycles, less beh_f_nom times time, and a rising crossing
* falls on every whole cycle. The stages stay as transistors at rest, so the bias lines and the
* pulser's switch see the ring's own loads.
.subckt ring vbp vbn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 s1p s1n s3p s3n vdd vss
* stages at rest
* Stage 1 and stage 3 drive the ports, and stage 1 carries the fine and coarse banks, as in the ring,
* so the bias lines, the pulser's switch and the ports see the ring's own loads. The stages hold
* still at their common mode: the pulser's switch shorts no difference, and the phase node stands
* for the ring's motion.
xstage1 cm cm s1p s1n vbp vbn vdd vss ring_stage
xstage2 cm cm o2p o2n vbp vbn vdd vss ring_stage
xstage3 cm cm s3p s3n vbp vbn vdd vss ring_stage
xstage4 cm cm o4p o4n vbp vbn vdd vss ring_stage
xbank1p s1p band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank1n s1n band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
cw_s1p s1p vss {0.15f*wire_scale*cap_scale}
cw_s1n s1n vss {0.15f*wire_scale*cap_scale}
cw_s3p s3p vss {0.15f*wire_scale*cap_scale}
cw_s3n s3n vss {0.15f*wire_scale*cap_scale}

* The inputs sit at the outputs' own common mode, through a 1 ns filter so that the pulse
* does not feed back into them.
bcm cmraw vss v = 0.5*(v(s1p) + v(s1n))
rcm cmraw cm 100k
ccm cm vss 10f

* frequency
* The ring follows vbp, which carries the proportional path's kicks on top of vctrl. The table,
* measured against vctrl with vbp and vbn following, is read at vctrl plus vbp's departure from its
* rest offset, scaled by the ring's gain to vbp alone over its gain to vctrl (beh_vbp_ratio, from the
* pump bench at the same corner): a kick on vbp leaves vbn where it is. Taken at the full gain the
* kicks were 2.5 times the ring's. The rest offset starts at
* the operating point's and is learned with a 2 ns time constant while the phase stands still, and
* held from beh_run on. A high-pass of vbp in its place gave every kick a negative lobe of the same
* area as vbp recovered, and the fallback loop ran away.
boffset vss offset i = (time < beh_run ? 5e-3*(v(vbp) - v(beh_vctrl) - v(offset)) : 0)
coffset offset vss 10p
bring_v ring_v vss v = v(beh_vctrl) + beh_vbp_ratio*(v(vbp) - v(offset) - v(beh_vctrl))
bcode code vss v = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6))/v(vdd)
* The offset from beh_f_nom is formed in MHz and reaches the phase node through linear sources,
* because a behavioural current there carries the rounding error of two nearly equal GHz values
* and Newton then takes some 16 iterations a step.
boffnom offnom vss v = 1e-6*(beh_ftable(v(ring_v))*(1 - beh_fine_step*(v(code) - 64)) - beh_f_nom)
bfreq beh_freq vss v = 1e-9*beh_f_nom + 1e-3*v(offnom)

* switch on, elapsed time of the pulse in ps, and the shift given so far in cycles
* The integrators' capacitors are sized so that their currents sit well above the current
* tolerance, which sets the truncation error's limit on a node with little current. With a 1 F
* capacitor the offset's rounding error alone held the step near zero.
bon on vss v = (time > beh_arm ? 0.5*(1 - tanh((v(beh_gate) - 0.5*v(vdd))/0.03)) : 0)
gelapsed vss elapsed on vss 1e-3
belapsed elapsed vss i = 5e-6*(1 - v(on))*v(elapsed)
celapsed elapsed vss 1f
ggiven vss given rate vss 1e-2
bgiven given vss i = 0.05*(1 - v(on))*v(given)
cgiven given vss 10p

* The pull curve's shift, spread over the pulse, in cycles per ns. turn holds the ring's phase in
* half cycles at the pulse centre, without this pulse's shift: the phase now, less the part of the
* pulse still to come before the centre or already past it. The switch's median lags the centre,
* the midpoint of the gate's half-supply crossings, by beh_lag_ps, which the calibration measures.
* The nearest crossing of either sense is chosen from it, so that one crossing serves the whole pulse.
* Chosen from the phase now instead, a
* crossing 47 ps late at ss_hot, 8 ps inside a quarter period, was taken for the crossing a half
* period away for the first 17 ps of a 49 ps pulse, and the pulse gave 31% less than the curve. The
* offset jumps by half a period where the nearest crossing changes, so it is kept inside this
* expression: as a node of its own it stops Newton from converging whenever a time point lands on
* the jump.
bturn turn vss v = 2*(beh_f_nom*time + v(beh_theta) - v(given)) - 2e-3*v(beh_freq)*(v(elapsed) - 0.5*beh_width_ps + beh_lag_ps)
brate rate vss v = -v(beh_freq)*v(on)/beh_width_ps
+ * beh_pull(-500*(v(turn) - floor(v(turn) + 0.5))/v(beh_freq))
* The phase stands still against beh_f_nom until beh_run, while the blocks start from rest, so
* the start phase is where the deck puts it.
bdrive drive vss v = (time > beh_run ? v(offnom) : 0)
gtheta vss beh_theta drive vss 1e-5
grate vss beh_theta rate vss 1e-2
ctheta beh_theta vss 10p
.ends

* fb rises one loop delay (less the PFD's) after every Nth rising crossing from beh_origin, and
* stays high for beh_high ring cycles. N is read from nsel, as the divider does. The loop delay runs
* from the ring's crossing through the divider's buffer and the divider, so clk, the buffer's output,
* carries nothing. The delay is taken back in phase at the nominal frequency, which is off by the
* ring's frequency error times the delay, under 0.1 ps at lock: read at the stand-in's own frequency,
* it made fb's timing follow each kick on vbp within the same time point.
.subckt divider clk nsel0 nsel1 nsel2 rstb fb vdd vss
bn n vss v = 14 + floor((v(nsel0) + 2*v(nsel1) + 4*v(nsel2))/v(vdd) + 0.5)
bcount count vss v = (beh_f_nom*time + v(beh_theta) - beh_f_nom*beh_delay - beh_origin)/v(n)
bgate release vss v = 0.5*(1 + tanh((v(rstb) - 0.5*v(vdd))/0.02))
* The divider holds every state in reset and counts N clock edges from its release, so it gives no edge in
* the reference cycle of the release. since counts the ring's cycles from the release, and fb is let through
* from half a reference period and two ring cycles after it, while fb is low.
bsince vss since i = 1e-3*(v(beh_freq)*v(release) - (1 - v(release))*v(since))
csince since vss 1p
bcounting counting vss v = 0.5*(1 + tanh((v(since) - 0.5*v(n) - 2)/0.2))
bout out vss v = v(vdd)*v(release)*v(counting)*0.5*(1 + tanh(beh_sharp*(cos(6.2831853*(v(count) - 0.5*beh_high/v(n))) - cos(3.14159265*beh_high/v(n)))))
rout out fb 1k
.ends

* The buffers carry the ring's carrier, which the phase-domain ring does not make: the divider's buffer
* is part of the divider stand-in's delay, and the output buffer acts on nothing in the loop. Each
* keeps its input load on the ring's ports, 0.29 fF a side (an ac run of the buffer at tt, 1 to 10 GHz,
* the coupling capacitor in series with the input inverter's gates), and its output rests low. Driven
* at the reference rate instead, behind a static input they ran as relaxation oscillators near
* 240 MHz, and with port signals to switch them they cost a third of a run's time points.
.subckt buffer inp inn out vdd vss
cinp inp vss 0.29f
cinn inn vss 0.29f
rout out vss 1k
.ends
