* behavioural ring and divider for the loop's settling runs
* The deck that includes them gives the run's fit as the functions beh_ftable and beh_pull and
* the beh_ parameters (benches/loop_settle.py), and drives beh_gate from the pulser's switch gate
* and beh_vctrl from vctrl.

.global beh_gate beh_vctrl beh_theta beh_freq

* The ring is kept in the phase domain, so no node carries its 4 GHz waveform. beh_theta holds the
* phase of the stage-1 differential in cycles, less beh_f_nom times time, and a rising crossing
* falls on every whole cycle. The stages stay as transistors at rest, so the bias lines, the
* pulser's switch and the output buffer see the ring's own loads.
.subckt ring vbp vbn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 s1p s1n s3p s3n vdd vss
* stages at rest
xstage1 cm cm s1p s1n vbp vbn vdd vss ring_stage
xstage2 cm cm s2p s2n vbp vbn vdd vss ring_stage
xstage3 cm cm s3p s3n vbp vbn vdd vss ring_stage
xstage4 cm cm s4p s4n vbp vbn vdd vss ring_stage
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
* vbp carries the proportional path's kicks, which last tens of ps. What of vbp is slower than
* 300 ps is filtered out, because the pump's bias generator is still settling in the first
* 100 ns and would otherwise move the ring off the table's frequency for its vctrl.
bslow vbpraw vss v = v(vbp)
rslow vbpraw vbpslow 30k
cslow vbpslow vss 10f
bcode code vss v = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6))/v(vdd)
* The offset from beh_f_nom is formed in MHz and reaches the phase node through linear sources,
* because a behavioural current there carries the rounding error of two nearly equal GHz values
* and Newton then takes some 16 iterations a step.
boffnom offnom vss v = 1e-6*(beh_ftable(v(beh_vctrl) + v(vbp) - v(vbpslow))*(1 - beh_fine_step*(v(code) - 64)) - beh_f_nom)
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
bn n vss v = 14 + floor((v(nsel0) + 2*v(nsel1) + 4*v(nsel2))/v(vdd) + 0.5)
bcount count vss v = (beh_f_nom*time + v(beh_theta) - 1e9*v(beh_freq)*beh_delay - beh_origin)/v(n)
bgate release vss v = 0.5*(1 + tanh((v(rstb) - 0.5*v(vdd))/0.02))
bout out vss v = v(vdd)*v(release)*0.5*(1 + tanh(beh_sharp*(cos(6.2831853*(v(count) - 0.5*beh_high/v(n))) - cos(3.14159265*beh_high/v(n)))))
rout out fb 1k
.ends
