.subckt buffer inp inn out vdd vss
* self-biased input inverters, each held at its own trip point
ccp inp gp {5f*cap_scale}
ccn inn gn {5f*cap_scale}
rfp gp oa {1meg*res_scale}
rfn gn ob {1meg*res_scale}
nmp1 oa gp vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input load limit
nmn1 oa gp vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input load limit
nmp2 ob gn vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input load limit
nmn2 ob gn vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input load limit

* cross-coupling, averages the two edges
nmp3 ob oa vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ half the input inverter, averages without latching
nmn3 ob oa vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ half the input inverter, averages without latching
nmp4 oa ob vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ half the input inverter, averages without latching
nmn4 oa ob vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ half the input inverter, averages without latching

* output drive, matching load on oa
nmp5 stage1 ob vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ fan-out of four into the output
nmn5 stage1 ob vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ fan-out of four into the output
nmp6 dummy oa vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ same load on oa as stage1 on ob
nmn6 dummy oa vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ same load on oa as stage1 on ob
nmp7 out stage1 vdd vdd pmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ 10 ff load in 15 ps
nmn7 out stage1 vss vss nmos_lvt l=21n nfin=6 asej=7.2e-15 adej=7.2e-15 $ 10 ff load in 15 ps
cw_gp gp vss {0.15f*wire_scale*cap_scale}
cw_gn gn vss {0.15f*wire_scale*cap_scale}
cw_oa oa vss {0.15f*wire_scale*cap_scale}
cw_ob ob vss {0.15f*wire_scale*cap_scale}
cw_stage1 stage1 vss {0.15f*wire_scale*cap_scale}
cw_dummy dummy vss {0.15f*wire_scale*cap_scale}
cw_out out vss {0.15f*wire_scale*cap_scale}
.ends
