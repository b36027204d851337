* lynlock top level: the seven blocks as one clock multiplier

.subckt lynlock ref_in clk_out ref_clk fb early late band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6
+ trim0 trim1 trim2 nsel0 nsel1 nsel2 inj_en park preset div_rstb vctrl vdd vss

* reference path
xreceiver ref_in ref_clk vdd vss receiver
xpulser ref_clk inj_en trim0 trim1 trim2 s1p s1n ref_mark vdd vss pulser

* feedback path
xbufdiv s1p s1n clk_div vdd vss buffer
xdivider clk_div nsel0 nsel1 nsel2 div_rstb fb vdd vss divider
xpfd ref_mark fb div_rstb up upb dn dnb early late vdd vss pfd
xpump up upb dn dnb park preset vctrl vbp vbn vdd vss pump

* oscillator and output
xring vbp vbn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 s1p s1n s3p s3n vdd vss ring
xbufout s3p s3n clk_out vdd vss buffer

* long nets
* ref_clk reaches the pulser and the logic, about 20 um
cw_ref_clk ref_clk vss {2f*wire_scale*cap_scale}
* bias lines run the length of the ring and pump, about 10 um
cw_vctrl vctrl vss {1f*wire_scale*cap_scale}
cw_vbp vbp vss {1f*wire_scale*cap_scale}
cw_vbn vbn vss {1f*wire_scale*cap_scale}
* pfd inputs and pump controls, about 5 um
cw_ref_mark ref_mark vss {0.5f*wire_scale*cap_scale}
cw_fb fb vss {0.5f*wire_scale*cap_scale}
cw_up up vss {0.5f*wire_scale*cap_scale}
cw_upb upb vss {0.5f*wire_scale*cap_scale}
cw_dn dn vss {0.5f*wire_scale*cap_scale}
cw_dnb dnb vss {0.5f*wire_scale*cap_scale}
* stage 1 and 3 taps to the pulser and buffers
cw_s1p s1p vss {0.3f*wire_scale*cap_scale}
cw_s1n s1n vss {0.3f*wire_scale*cap_scale}
cw_s3p s3p vss {0.3f*wire_scale*cap_scale}
cw_s3n s3n vss {0.3f*wire_scale*cap_scale}
cw_clk_div clk_div vss {0.3f*wire_scale*cap_scale}
.ends
