.subckt receiver ref_in ref_clk vdd vss
* ac coupling and self bias
cin ref_in a {500f*cap_scale} $ large against the input gates, small loss
rfb a b {200k*res_scale} $ high-pass corner far below 250 mhz

* gain stages
nmn1 b a vss vss nmos_lvt l=42n nfin=4 asej=4.8e-15 adej=4.8e-15 $ long for gain, 200 mvpp input
nmp1 b a vdd vdd pmos_lvt l=42n nfin=4 asej=4.8e-15 adej=4.8e-15 $ long for gain, 200 mvpp input
nmn2 c b vss vss nmos_lvt l=42n nfin=4 asej=4.8e-15 adej=4.8e-15 $ same ratio, trips at the bias point
nmp2 c b vdd vdd pmos_lvt l=42n nfin=4 asej=4.8e-15 adej=4.8e-15 $ same ratio, trips at the bias point

* output drivers
nmn3 d c vss vss nmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ taper towards the driver
nmp3 d c vdd vdd pmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ taper towards the driver
nmn4 ref_clk d vss vss nmos_lvt l=21n nfin=32 asej=38.4e-15 adej=38.4e-15 $ 20 ff load
nmp4 ref_clk d vdd vdd pmos_lvt l=21n nfin=32 asej=38.4e-15 adej=38.4e-15 $ 20 ff load

cw_a a vss {0.15f*wire_scale*cap_scale}
cw_b b vss {0.15f*wire_scale*cap_scale}
cw_c c vss {0.15f*wire_scale*cap_scale}
cw_d d vss {0.15f*wire_scale*cap_scale}

* route to the pulser and the logic clock root
cw_ref_clk ref_clk vss {15f*wire_scale*cap_scale}
.ends
