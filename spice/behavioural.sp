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
* The ports follow the stage outputs through series sources that add a small differential signal
* (below), so the stages and their bias lines see no more than the ports' own light loads.
xstage1 cm cm o1p o1n vbp vbn vdd vss ring_stage
xstage2 cm cm o2p o2n vbp vbn vdd vss ring_stage
xstage3 cm cm o3p o3n vbp vbn vdd vss ring_stage
xstage4 cm cm o4p o4n vbp vbn vdd vss ring_stage
xbank1p o1p band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank1n o1n band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
cw_s1p s1p vss {0.15f*wire_scale*cap_scale}
cw_s1n s1n vss {0.15f*wire_scale*cap_scale}
cw_s3p s3p vss {0.15f*wire_scale*cap_scale}
cw_s3n s3n vss {0.15f*wire_scale*cap_scale}

* The inputs sit at the outputs' own common mode, through a 1 ns filter so that the pulse
* does not feed back into them.
bcm cmraw vss v = 0.5*(v(o1p) + v(o1n))
rcm cmraw cm 100k
ccm cm vss 10f

* The buffers on stages 1 and 3 are ac coupled and self-biased. Behind a static input they run as
* relaxation oscillators near 240 MHz, and their slow edges drift through the reference cycle until
* one stops ngspice. Each port pair therefore carries a differential signal at f_ref with edges of
* about 30 ps, which switches its buffer at fixed times, and the deck puts breakpoints around them.
* Stage 3 takes a 100 mV square wave with edges at beh_square_at + 0.7 and 2.4 ns. Stage 1 steps
* from zero to +100 mV at 0.7 ns, to -100 mV at 2.4 ns and back to zero at 0.2 ns, so that the
* pulser's switch, which acts between 0.2 and 0.7 ns, never shorts a difference. Driven at the stage
* inputs instead, a square wave moved vbp by 5 mV at every edge, and a pulse that came back to zero
* for 2.6 ns let the buffer drift to its threshold again.
bphase phase vss v = 1e9*(time - beh_square_at) - 4*floor(250e6*(time - beh_square_at))
bsquare square vss v = 0.05*(tanh((v(phase) - 0.7)/0.015) - tanh((v(phase) - 2.4)/0.015) - 1)
bbump bump vss v = 0.025*(tanh((v(phase) - 0.2)/0.015) + tanh((v(phase) - 0.7)/0.015)) - 0.05*(1 + tanh((v(phase) - 2.4)/0.015))
bport1p s1p o1p v = v(bump)
bport1n s1n o1n v = -v(bump)
bport3p s3p o3p v = v(square)
bport3n s3n o3n v = -v(square)

* frequency
* The ring follows vbp, which carries the proportional path's kicks, so the table is read at vbp
* less its offset from vctrl. The offset is learned with a 2 ns time constant while the phase stands
* still and held from beh_run on, because vbp settled from its start for some 30 ns in fallback while
* the pump's own operating point put it elsewhere. A high-pass of vbp in its place gave every kick a
* negative lobe of the same area as vbp recovered, and the fallback loop ran away. The stand-in takes
* the ring's gain to vbp alone to be its gain to vctrl.
boffset vss offset i = (time < beh_run ? 5e-3*(v(vbp) - v(beh_vctrl) - v(offset)) : 0)
coffset offset vss 10p
bcode code vss v = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6))/v(vdd)
* The offset from beh_f_nom is formed in MHz and reaches the phase node through linear sources,
* because a behavioural current there carries the rounding error of two nearly equal GHz values
* and Newton then takes some 16 iterations a step.
boffnom offnom vss v = 1e-6*(beh_ftable(v(vbp) - v(offset))*(1 - beh_fine_step*(v(code) - 64)) - beh_f_nom)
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

* The pull curve's shift, spread over the pulse, in cycles per ns. The crossing's offset from the
* pulse centre in ps comes from the phase without this pulse's shift. It jumps by half a period
* where the nearest crossing changes, so it is kept inside this expression: as a node of its own
* it stops Newton from converging whenever a time point lands on the jump.
bturn turn vss v = 2*(beh_f_nom*time + v(beh_theta) - v(given))
brate rate vss v = -v(beh_freq)*v(on)/beh_width_ps
+ * beh_pull(-500*(v(turn) - floor(v(turn) + 0.5))/v(beh_freq) + v(elapsed) - 0.5*beh_width_ps)
* The phase stands still against beh_f_nom until beh_run, while the blocks start from rest, so
* the start phase is where the deck puts it.
bdrive drive vss v = (time > beh_run ? v(offnom) : 0)
gtheta vss beh_theta drive vss 1e-5
grate vss beh_theta rate vss 1e-2
ctheta beh_theta vss 10p
.ends

* fb rises one loop delay (less the PFD's) after every Nth rising crossing from beh_origin, and
* stays high for beh_high ring cycles. N is read from nsel, as the divider does.
.subckt divider clk nsel0 nsel1 nsel2 rstb fb vdd vss
* clk carries the divider's own input load, an inverter of 23 fins. Unloaded, the buffer's edge on it took
* about a picosecond and stopped ngspice.
nmloadn clkb clk vss vss nmos_lvt l=21n nfin=12
nmloadp clkb clk vdd vdd pmos_lvt l=21n nfin=11
bn n vss v = 14 + floor((v(nsel0) + 2*v(nsel1) + 4*v(nsel2))/v(vdd) + 0.5)
bcount count vss v = (beh_f_nom*time + v(beh_theta) - 1e9*v(beh_freq)*beh_delay - beh_origin)/v(n)
bgate release vss v = 0.5*(1 + tanh((v(rstb) - 0.5*v(vdd))/0.02))
bout out vss v = v(vdd)*v(release)*0.5*(1 + tanh(beh_sharp*(cos(6.2831853*(v(count) - 0.5*beh_high/v(n))) - cos(3.14159265*beh_high/v(n)))))
rout out fb 1k
.ends
