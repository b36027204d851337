* behavioural stand-ins for the loop's blocks, development deck only

.param beh_ndiv=18 beh_f0=4.5e9 beh_kv=2.5e9 beh_vmid=0.3 beh_gamma=6e10

.model beh_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)
.model beh_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10e-12 t_fall=10e-12)
.model beh_dff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12 rise_delay=1e-12 fall_delay=1e-12)
.model beh_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model beh_rst d_and(rise_delay=30e-12 fall_delay=30e-12)
.model beh_inv d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model beh_buf d_buffer(rise_delay=6e-12 fall_delay=6e-12)
.model beh_div d_fdiv(div_factor={beh_ndiv} high_cycles=3 i_count=0 rise_delay=10e-12 fall_delay=10e-12)

.subckt receiver ref_in ref_clk vdd vss
bsq ref_clk vss v = v(vdd)*0.5*(1 + tanh(40*(v(ref_in) - 0.5*v(vdd))))
.ends

* phase in cycles on a 1 F capacitor, pulled toward the nearest crossing while stage 1 is shorted
.subckt ring vbp vbn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 s1p s1n s3p s3n vdd vss
bfreq freq vss v = (beh_f0 + beh_kv*(beh_vmid - v(vbp)))
+ * (1 - 0.06*(v(band0) + 2*v(band1) + 4*v(band2))/v(vdd))
+ * (1 - 0.0005*((v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6))/v(vdd) - 64))
bph vss phase i = v(freq) - beh_gamma*v(pull)*cos(6.2831853*v(phase))/6.2831853
cph phase vss 1
.ic v(phase)=0
bsrc src vss v = 0.25*sin(6.2831853*v(phase))
rsp s1p sp {500*res_scale}
rsn s1n sn {500*res_scale}
bsp sp vss v = 0.5*v(vdd) + v(src)
bsn sn vss v = 0.5*v(vdd) - v(src)
bpull pull vss v = (2*v(src) - (v(s1p) - v(s1n)))
bs3p s3p vss v = 0.5*v(vdd) + 0.25*sin(6.2831853*(v(phase) - 0.25))
bs3n s3n vss v = 0.5*v(vdd) - 0.25*sin(6.2831853*(v(phase) - 0.25))
.ends

.subckt buffer inp inn out vdd vss
bsq out vss v = v(vdd)*0.5*(1 + tanh(60*(v(inp) - v(inn))))
.ends

.subckt divider clk nsel0 nsel1 nsel2 rstb fb vdd vss
aclk [clk rstb] [dclk drstb] beh_adc
adiv dclk dcount beh_div
agate [dcount drstb] dfb beh_gate
afb [dfb] [fb] beh_dac
.model beh_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
.ends

* pulse of ~25 ps on each reference rising edge, ref_mark after a fixed replica delay
.subckt pulser ref en trim0 trim1 trim2 injp injn ref_mark vdd vss
aref [ref en] [dref den] beh_adc
adel dref ddel beh_buf
abuf1 ddel dd1 beh_buf
abuf2 dd1 dd2 beh_buf
abuf3 dd2 dd3 beh_buf
abuf4 dd3 dd4 beh_buf
ainv dd4 dd4b beh_inv
aand [ddel dd4b] dpulse beh_and
amark [dd2] [ref_mark] beh_dac
apulse [dpulse den] [pulse enable] beh_dac
bsw injp injn i = (v(injp) - v(injn))*1e-3*(v(pulse)/v(vdd))*(v(enable)/v(vdd))
.ends

.subckt pfd ref fb up upb dn dnb early late vdd vss
ain [ref fb] [dref dfb] beh_adc
ahi hi_one beh_one
aup hi_one dref null drst dup dupb beh_dff
adn hi_one dfb null drst ddn ddnb beh_dff
arst [dup ddn] drst beh_rst
afbd dfb dfbd beh_buf
arfd dref drefd beh_buf
aearly dfbd dref null null dearly dearlyb beh_dff
alate drefd dfb null null dlate dlateb beh_dff
aout [dup dupb ddn ddnb dearly dlate] [up upb dn dnb early late] beh_dac
.model beh_one d_pullup
.ends

* integral pump into the loop capacitor, proportional pump as a series resistor
.subckt pump up upb dn dnb park preset vctrl vbp vbn vdd vss
bint vctrl vss i = 40e-6*(v(up) - v(dn))/v(vdd)*(1 - v(park)/v(vdd))
cloop vctrl vss {10p*cap_scale}
bprop vbp vss v = v(vctrl) - 2500*40e-6*(v(up) - v(dn))/v(vdd)*(1 - v(park)/v(vdd))
bvbn vbn vss v = 0.4
.ends
