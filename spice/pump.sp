.subckt pump up upb dn dnb park preset vctrl vbp vbn vdd vss

* reference current
rref vdd nref {40k*res_scale}
nmnref nref nref vss vss nmos_lvt l=42n nfin=2 asej=2.4e-15 adej=2.4e-15 $ sets every fixed bias
nmnpr pref nref vss vss nmos_lvt l=42n nfin=2 asej=2.4e-15 adej=2.4e-15 $ copies the reference to the pmos side
nmppr pref pref vdd vdd pmos_lvt l=42n nfin=2 asej=2.4e-15 adej=2.4e-15 $ pmos reference for the amplifier and start-up

* replica half-stage, a tenth of a ring stage
nmnrt rt vbn vss vss nmos_lvt l=42n nfin=3 asej=3.6e-15 adej=3.6e-15 $ ring tail at a tenth
nmnri r1 vdd rt vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ ring pair at a tenth, held on
nmprd r1 r1 vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ ring diode load at a tenth
nmprb r1 vctrl vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ ring bias load at a tenth

* bias amplifier
nmpat at pref vdd vdd pmos_lvt l=42n nfin=4 asej=4.8e-15 adej=4.8e-15 $ wide, little headroom at the window top
nmpa1 a1 vctrl at vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ small gate area on vctrl
nmpa2 a2 r1 at vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ matches its pair
nmna1 a1 a1 vss vss nmos_lvt l=42n nfin=2 asej=2.4e-15 adej=2.4e-15 $ mirror load
nmna2 a2 a1 vss vss nmos_lvt l=42n nfin=2 asej=2.4e-15 adej=2.4e-15 $ mirror load
nmnao vbn a2 vss vss nmos_lvt l=42n nfin=4 asej=4.8e-15 adej=4.8e-15 $ density of the mirror, no systematic offset
nmpao vbn pref vdd vdd pmos_lvt l=42n nfin=4 asej=4.8e-15 adej=4.8e-15 $ output stage current
cvbn vbn vss {3p*cap_scale}

* start-up
nmnsd su vbn vss vss nmos_lvt l=42n nfin=6 asej=7.2e-15 adej=7.2e-15 $ a fifth of the stage current
nmpsd su pref vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ half the reference, trips near 25 ua a stage
nmnsi vdd su vbn vss nmos_lvt l=21n nfin=6 asej=7.2e-15 adej=7.2e-15 $ outruns the amplifier, so the trip point is the floor

* vbp buffer
nmnbt bt vbn vss vss nmos_lvt l=42n nfin=3 asej=3.6e-15 adej=3.6e-15 $ ring tail at a tenth
nmnbi vbp vdd bt vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ ring pair at a tenth, held on
nmpbd vbp vbp vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ ring diode load at a tenth
nmpbb vbp vbp vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ ring bias load at a tenth

* vctrl follower
nmnft ft vbn vss vss nmos_lvt l=42n nfin=3 asej=3.6e-15 adej=3.6e-15 $ ring tail at a tenth
nmnfi vfol vdd ft vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ ring pair at a tenth, held on
nmpfd vfol vfol vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ ring diode load at a tenth
nmpfb vfol vfol vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ ring bias load at a tenth

* park gating
nmnpk parkb park vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives gate loads only
nmppk parkb park vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives gate loads only
nmpu1 upon_1 upb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nor
nmpu2 upon park upon_1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nor
nmnu1 upon upb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmnu2 upon park vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmpu3 upoff up vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmpu4 upoff parkb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmnu3 upoff up upoff_1 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmnu4 upoff_1 parkb vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmpd1 dnonb dn vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmpd2 dnonb parkb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmnd1 dnonb dn dnonb_1 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmnd2 dnonb_1 parkb vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmpd3 dnoffb_1 dnb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nor
nmpd4 dnoffb park dnoffb_1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nor
nmnd3 dnoffb dnb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmnd4 dnoffb park vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum

* pump bias, cut when parked
nmnkn vbn parkb vbnp vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes a static bias
nmpkn vbn park vbnp vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes a static bias
nmnkz vbnp park vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ holds the sinks off
nmnkp r1 parkb r1p vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes a static bias
nmpkp r1 park r1p vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes a static bias
nmpkz r1p parkb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ holds the sources off
nmpkm m1p parkb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ defines the idle mirror
nmnkm m1n park vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ defines the idle mirror

* integral pump
nmn1r m1 vbnp vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ share of the ring tail
nmn1c m1p vdd m1 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ input pair density
nmp1r1 m1p_1 m1p vdd vdd pmos_lvt l=42n nfin=3 asej=3.6e-15 adej=3.6e-15 $ divides the tail share
nmp1r2 m1p m1p m1p_1 vdd pmos_lvt l=42n nfin=3 asej=3.6e-15 adej=3.6e-15 $ stacked for output resistance
nmp1m1 m1n_1 m1p vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ stacked for output resistance
nmp1m2 m1n m1p m1n_1 vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ stacked for output resistance
nmn1m1 m1n_2 m1n vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ stacked for output resistance
nmn1m2 m1n m1n m1n_2 vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ stacked for output resistance
nmn1s1 i1n_1 m1n vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ sink
nmn1s2 i1n m1n i1n_1 vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ stacked for output resistance
nmp1s1 i1p_1 m1p vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ source
nmp1s2 i1p m1p i1p_1 vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ stacked for output resistance
nmn1u vctrl upon i1n vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ off with zero volts when parked
nmn1f vfol upoff i1n vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ same as its vctrl switch
nmp1d vctrl dnonb i1p vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ off with zero volts when parked
nmp1f vfol dnoffb i1p vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ same as its vctrl switch

* proportional pump
nmn2t i2n vbnp vss vss nmos_lvt l=42n nfin=3 asej=3.6e-15 adej=3.6e-15 $ share of the ring tail
nmn2u vbp upon i2n vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input pair density
nmn2f vfol upoff i2n vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ same as its vbp switch
nmp2s i2p r1p vdd vdd pmos_lvt l=42n nfin=2 asej=2.4e-15 adej=2.4e-15 $ share of the ring load
nmp2d vbp dnonb i2p vdd pmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ wide, so the source keeps its load's vds
nmp2f vfol dnoffb i2p vdd pmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ same as its vbp switch

* mid-window bias, on only with preset
* vmid is the diode's vgs less the follower's. A low supply and high resistors starve the diode,
* and heat lowers the follower's vgs by as much, so vmid holds at slow-hot and fast-cold but not at slow-cold.
nmpmh mh presetb vdd vdd pmos_lvt l=21n nfin=32 asej=38.4e-15 adej=38.4e-15 $ wide, since its drop moves vmid
rmid mh mx {7.5k*res_scale}
nmnmx mx mx vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ 20 ua in one fin
nmnmf mh mx vmid vss nmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ a sixth of the diode's density
rsink vmid vss {8.2k*res_scale}

* preset switch
nmnpi presetb preset vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives gate loads only
nmppi presetb preset vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, drives gate loads only
nmnsa vmid preset pm vss nmos_lvt l=21n nfin=10 asej=12.0e-15 adej=12.0e-15 $ nmos carries the low window at low supply
nmpsa vmid presetb pm vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ helps near the window top
nmnsb vctrl preset pm vss nmos_lvt l=21n nfin=6 asej=7.2e-15 adej=7.2e-15 $ off with zero volts when parked, narrow since its gidl sets the droop
nmpsb vctrl presetb pm vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ off with zero volts when parked
nmnsc vfol presetb pm vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ only holds the middle node
nmpsc vfol preset pm vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ only holds the middle node

* loop capacitor
cloop vctrl vss {5p*cap_scale}

* wire loads
cw_nref nref vss {0.15f*wire_scale*cap_scale}
cw_pref pref vss {0.15f*wire_scale*cap_scale}
cw_rt rt vss {0.15f*wire_scale*cap_scale}
cw_r1 r1 vss {0.15f*wire_scale*cap_scale}
cw_at at vss {0.15f*wire_scale*cap_scale}
cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
cw_su su vss {0.15f*wire_scale*cap_scale}
cw_bt bt vss {0.15f*wire_scale*cap_scale}
cw_ft ft vss {0.15f*wire_scale*cap_scale}
cw_vfol vfol vss {0.15f*wire_scale*cap_scale}
cw_parkb parkb vss {0.15f*wire_scale*cap_scale}
cw_upon upon vss {0.15f*wire_scale*cap_scale}
cw_upon_1 upon_1 vss {0.15f*wire_scale*cap_scale}
cw_upoff upoff vss {0.15f*wire_scale*cap_scale}
cw_upoff_1 upoff_1 vss {0.15f*wire_scale*cap_scale}
cw_dnonb dnonb vss {0.15f*wire_scale*cap_scale}
cw_dnonb_1 dnonb_1 vss {0.15f*wire_scale*cap_scale}
cw_dnoffb dnoffb vss {0.15f*wire_scale*cap_scale}
cw_dnoffb_1 dnoffb_1 vss {0.15f*wire_scale*cap_scale}
cw_vbnp vbnp vss {0.15f*wire_scale*cap_scale}
cw_r1p r1p vss {0.15f*wire_scale*cap_scale}
cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
cw_m1p m1p vss {0.15f*wire_scale*cap_scale}
cw_m1p_1 m1p_1 vss {0.15f*wire_scale*cap_scale}
cw_m1n m1n vss {0.15f*wire_scale*cap_scale}
cw_m1n_1 m1n_1 vss {0.15f*wire_scale*cap_scale}
cw_m1n_2 m1n_2 vss {0.15f*wire_scale*cap_scale}
cw_i1n i1n vss {0.15f*wire_scale*cap_scale}
cw_i1n_1 i1n_1 vss {0.15f*wire_scale*cap_scale}
cw_i1p i1p vss {0.15f*wire_scale*cap_scale}
cw_i1p_1 i1p_1 vss {0.15f*wire_scale*cap_scale}
cw_i2n i2n vss {0.15f*wire_scale*cap_scale}
cw_i2p i2p vss {0.15f*wire_scale*cap_scale}
cw_mh mh vss {0.15f*wire_scale*cap_scale}
cw_mx mx vss {0.15f*wire_scale*cap_scale}
cw_vmid vmid vss {0.15f*wire_scale*cap_scale}
cw_presetb presetb vss {0.15f*wire_scale*cap_scale}
cw_pm pm vss {0.15f*wire_scale*cap_scale}
cw_vctrl vctrl vss {0.15f*wire_scale*cap_scale}
cw_vbp vbp vss {0.15f*wire_scale*cap_scale}
cw_vbn vbn vss {0.15f*wire_scale*cap_scale}
.ends
