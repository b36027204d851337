.subckt pulser ref en trim0 trim1 trim2 injp injn ref_mark vdd vss

* reference input
nmnri refb ref vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ light load on ref_clk
nmpri refb ref vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ equal edges into both lines

* trim complements
nmnt0 trimb0 trim0 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives one load line
nmpt0 trimb0 trim0 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives one load line
nmnt1 trimb1 trim1 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives one load line
nmpt1 trimb1 trim1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives one load line
nmnt2 trimb2 trim2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives one load line
nmpt2 trimb2 trim2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives one load line

* start line, loaded by the complement code
nmnda da refb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, so the switched loads set the step
nmpda da refb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, so the switched loads set the step
xsa da trimb0 trimb1 trimb2 vdd vss pulser_load
nmna2 a2 da vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ restores the slow trimmed edge
nmpa2 a2 da vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ restores the slow trimmed edge
nmna3 start a2 vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives the pulse gate
nmpa3 start a2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives the pulse gate

* stop line, loaded by the code
nmndb db refb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ same as the start line
nmpdb db refb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ same as the start line
xsb db trim0 trim1 trim2 vdd vss pulser_load
nmnb2 b2 db vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ same load as the start line
nmpb2 b2 db vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ same load as the start line
nmnb3 b3 b2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ slow pair sets the shortest width
nmpb3 b3 b2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ slow pair sets the shortest width
cb3 b3 vss {0.95f*cap_scale}
nmnb4 stop b3 vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives the pulse gate
nmpb4 stop b3 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives the pulse gate

* pulse gate and enable
nmpg1 pulseb start vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ nand pull-up, half the stack
nmpg2 pulseb stop vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ nand pull-up, half the stack
nmpg3 pulseb en vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ nand pull-up, half the stack
nmng1 pulseb start ng1 vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ three-high stack, fast fall
nmng2 ng1 stop ng2 vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ three-high stack, fast fall
nmng3 ng2 en vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ three-high stack, fast fall
nmnp pulse pulseb vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives the switch driver
nmpp pulse pulseb vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ drives the switch driver, equal edges
nmns gate pulse vss vss nmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ sharp switch-on
nmps gate pulse vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ sharp switch-off

* injection switch
nmpsw injp gate injn vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ pmos, conducts at the ring's common mode at cold slow

* marker edge, through a copy of the gate path
* The copy has no trim loads because the trim moves both pulse edges in opposite
* directions and leaves the pulse centre where it is.
nmndm dm refb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ same as the trim lines
nmpdm dm refb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ same as the trim lines
nmnm2 m2 dm vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the start line
nmpm2 m2 dm vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the start line
nmnm3 m3 m2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ with the rc edge below, lands the marker on the pulse centre
nmpm3 m3 m2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ with the rc edge below, lands the marker on the pulse centre
nmpg4 markb m3 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the nand pull-up
nmpg5 markb vdd vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ held off, stands for the other two inputs
nmng4 markb m3 ng4 vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ same stack as the pulse gate
nmng5 ng4 vdd ng5 vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ same stack as the pulse gate
nmng6 ng5 vdd vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ same stack as the pulse gate
nmnmp mpulse markb vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the switch driver
nmpmp mpulse markb vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ copy of the switch driver
nmnmg mgate mpulse vss vss nmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ copy of the switch gate driver
nmpmg mgate mpulse vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ copy of the switch gate driver
cmsw mgate vss {0.25f*cap_scale}

* ring-like edges into the buffer replica
* An rc of 16 ps gives about twice the ring's slope at the crossing. Its value puts
* ref_mark on fb when the ring's crossing sits at the injection null.
nmndp dp mgate vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, the rc sets the edge
nmpdp dp mgate vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, the rc sets the edge
rrp dp rp {13k*res_scale}
crp rp vss {1.2f*cap_scale}
nmndn dn mpulse vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, the rc sets the edge
nmpdn dn mpulse vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, the rc sets the edge
rrn dn rn {13k*res_scale}
crn rn vss {1.2f*cap_scale}

* buffer replica, inputs dc coupled
nmpu1 oa rp vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmnu1 oa rp vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmpu2 ob rn vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmnu2 ob rn vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmpu3 ob oa vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ copy of the buffer
nmnu3 ob oa vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ copy of the buffer
nmpu4 oa ob vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ copy of the buffer
nmnu4 oa ob vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ copy of the buffer
nmpu5 bs ob vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmnu5 bs ob vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmpu6 bd oa vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmnu6 bd oa vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the buffer
nmpu7 ck bs vdd vdd pmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ copy of the buffer
nmnu7 ck bs vss vss nmos_lvt l=21n nfin=6 asej=7.2e-15 adej=7.2e-15 $ copy of the buffer

* divider clock load
nmpk1 kd ck vdd vdd pmos_lvt l=21n nfin=5 asej=6e-15 adej=6e-15 $ clock gates of the release latches and the gate delay
nmnk1 kd ck vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ clock gates of the release latches and the gate delay

* retime flop replica
* The master is held open as a plain inverter, so the marker falls on the falling
* reference edge through the transparent slave while only the rising edge sees the clock.
nmnrd refd refb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, feeds the replica master
nmprd refd refb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, feeds the replica master
nmpr1 ckb ck vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmnr1 ckb ck vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ copy of the retime flop
nmpr2 rm1 refd vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmpr3 rm vss rm1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop, held on
nmnr2 rm vdd rm2 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop, held on
nmnr3 rm2 refd vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmpr3d kd2 ckb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ clock load of the held master device
nmnr2d kd2 ckb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ clock load of the held master device
nmpr4 rs1 rm vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmpr5 rs ckb rs1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmnr4 rs ck rs2 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmnr5 rs2 rm vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmpr6 rsb rs vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copy of the retime flop
nmnr6 rsb rs vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ copy of the retime flop
nmpr7 ref_mark rsb vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ copy of the retime flop, drives the pfd
nmnr7 ref_mark rsb vss vss nmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ copy of the retime flop, drives the pfd

* wire loads
cw_refb refb vss {0.15f*wire_scale*cap_scale}
cw_trimb0 trimb0 vss {0.15f*wire_scale*cap_scale}
cw_trimb1 trimb1 vss {0.15f*wire_scale*cap_scale}
cw_trimb2 trimb2 vss {0.15f*wire_scale*cap_scale}
cw_da da vss {0.15f*wire_scale*cap_scale}
cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
cw_start start vss {0.15f*wire_scale*cap_scale}
cw_db db vss {0.15f*wire_scale*cap_scale}
cw_b2 b2 vss {0.15f*wire_scale*cap_scale}
cw_b3 b3 vss {0.15f*wire_scale*cap_scale}
cw_stop stop vss {0.15f*wire_scale*cap_scale}
cw_pulseb pulseb vss {0.15f*wire_scale*cap_scale}
cw_ng1 ng1 vss {0.15f*wire_scale*cap_scale}
cw_ng2 ng2 vss {0.15f*wire_scale*cap_scale}
cw_pulse pulse vss {0.15f*wire_scale*cap_scale}
cw_gate gate vss {0.15f*wire_scale*cap_scale}
cw_dm dm vss {0.15f*wire_scale*cap_scale}
cw_m2 m2 vss {0.15f*wire_scale*cap_scale}
cw_m3 m3 vss {0.15f*wire_scale*cap_scale}
cw_markb markb vss {0.15f*wire_scale*cap_scale}
cw_ng4 ng4 vss {0.15f*wire_scale*cap_scale}
cw_ng5 ng5 vss {0.15f*wire_scale*cap_scale}
cw_mpulse mpulse vss {0.15f*wire_scale*cap_scale}
cw_mgate mgate vss {0.15f*wire_scale*cap_scale}
cw_dp dp vss {0.15f*wire_scale*cap_scale}
cw_dn dn vss {0.15f*wire_scale*cap_scale}
cw_rp rp vss {0.15f*wire_scale*cap_scale}
cw_rn rn vss {0.15f*wire_scale*cap_scale}
cw_oa oa vss {0.15f*wire_scale*cap_scale}
cw_ob ob vss {0.15f*wire_scale*cap_scale}
cw_bs bs vss {0.15f*wire_scale*cap_scale}
cw_bd bd vss {0.15f*wire_scale*cap_scale}
cw_refd refd vss {0.15f*wire_scale*cap_scale}
cw_ckb ckb vss {0.15f*wire_scale*cap_scale}
cw_rm1 rm1 vss {0.15f*wire_scale*cap_scale}
cw_rm rm vss {0.15f*wire_scale*cap_scale}
cw_rm2 rm2 vss {0.15f*wire_scale*cap_scale}
cw_rs1 rs1 vss {0.15f*wire_scale*cap_scale}
cw_rs rs vss {0.15f*wire_scale*cap_scale}
cw_rs2 rs2 vss {0.15f*wire_scale*cap_scale}
cw_rsb rsb vss {0.15f*wire_scale*cap_scale}
cw_kd kd vss {0.15f*wire_scale*cap_scale}
cw_kd2 kd2 vss {0.15f*wire_scale*cap_scale}
* the divider clock net of the top level
cw_ck ck vss {0.3f*wire_scale*cap_scale}
cw_ref_mark ref_mark vss {0.15f*wire_scale*cap_scale}
.ends

.subckt pulser_load node trim0 trim1 trim2 vdd vss
* An off bit's switch node rests at vdd through a resistor that is slow against the
* edges, so the node never floats.
nmnl0 l0 trim0 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ switch scaled with its capacitor
cl0 node l0 {0.15f*cap_scale}
rl0 l0 vdd {1meg*res_scale}
nmnl1 l1 trim1 vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ switch scaled with its capacitor
cl1 node l1 {0.26f*cap_scale}
rl1 l1 vdd {1meg*res_scale}
nmnl2 l2 trim2 vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ switch scaled with its capacitor
cl2 node l2 {0.435f*cap_scale}
rl2 l2 vdd {1meg*res_scale}
cw_l0 l0 vss {0.15f*wire_scale*cap_scale}
cw_l1 l1 vss {0.15f*wire_scale*cap_scale}
cw_l2 l2 vss {0.15f*wire_scale*cap_scale}
.ends
