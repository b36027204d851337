.subckt ring_stage inp inn outp outn vbp vbn vdd vss
* differential pair
nmpairp outn inp tail vss nmos_lvt l=21n nfin=20 asej=2.4e-14 adej=2.4e-14 $ pulls the low side to vbp at the fast end of the window
nmpairn outp inn tail vss nmos_lvt l=21n nfin=20 asej=2.4e-14 adej=2.4e-14 $ pulls the low side to vbp at the fast end of the window

* tail
nmtail tail vbn vss vss nmos_lvt l=42n nfin=30 asej=3.6e-14 adej=3.6e-14 $ 80 to 390 uA over the window and corners, long for flicker noise

* symmetric loads
nmdiodep outp outp vdd vdd pmos_lvt l=42n nfin=10 asej=1.2e-14 adej=1.2e-14 $ sets the current per stage, long for flicker noise
nmbiasp outp vbp vdd vdd pmos_lvt l=42n nfin=10 asej=1.2e-14 adej=1.2e-14 $ equal to the diode device for a symmetric load
nmdioden outn outn vdd vdd pmos_lvt l=42n nfin=10 asej=1.2e-14 adej=1.2e-14 $ sets the current per stage, long for flicker noise
nmbiasn outn vbp vdd vdd pmos_lvt l=42n nfin=10 asej=1.2e-14 adej=1.2e-14 $ equal to the diode device for a symmetric load

cw_tail tail vss {0.15f*wire_scale*cap_scale}
.ends

.subckt ring_bank node band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss
* fixed load
cfix node vss {4.75f*cap_scale}

* coarse bank
* Every switch node of the bank rests at vdd through 2 Mohm while its bit is off. Left floating, the node
* swings below ground, the off switch conducts on those peaks, and the bit loads the ring by
* an amount that drifts for tens of nanoseconds and grows with temperature.
cband0 node xband0 {3.14f*cap_scale}
nmband0 xband0 band0 vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ on resistance small against a 30 ps stage delay
rrestband0 xband0 vdd {2meg*res_scale}
cband1 node xband1 {6.28f*cap_scale}
nmband1 xband1 band1 vss vss nmos_lvt l=21n nfin=8 asej=9.6e-15 adej=9.6e-15 $ scaled with its capacitor
rrestband1 xband1 vdd {2meg*res_scale}
cband2 node xband2 {12.56f*cap_scale}
nmband2 xband2 band2 vss vss nmos_lvt l=21n nfin=16 asej=1.92e-14 adej=1.92e-14 $ scaled with its capacitor
rrestband2 xband2 vdd {2meg*res_scale}

* fine bank
* The fine capacitors are smaller than their switch node's 0.16 fF, so an off bit still
* couples part of its capacitor and the change is not proportional to the value. The values
* were fitted in transient so that each bit doubles the last and the step from 63 to 64
* stays between 0.5 and 1.1 LSB at the three corners.
cfine0 node xfine0 {21.8a*cap_scale}
nmfine0 xfine0 fine0 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one fin for every bit keeps the switch nodes equal
rrestfine0 xfine0 vdd {2meg*res_scale}
cfine1 node xfine1 {31.9a*cap_scale}
nmfine1 xfine1 fine1 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one fin for every bit keeps the switch nodes equal
rrestfine1 xfine1 vdd {2meg*res_scale}
cfine2 node xfine2 {47.0a*cap_scale}
nmfine2 xfine2 fine2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one fin for every bit keeps the switch nodes equal
rrestfine2 xfine2 vdd {2meg*res_scale}
cfine3 node xfine3 {70.5a*cap_scale}
nmfine3 xfine3 fine3 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one fin for every bit keeps the switch nodes equal
rrestfine3 xfine3 vdd {2meg*res_scale}
cfine4 node xfine4 {108.0a*cap_scale}
nmfine4 xfine4 fine4 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one fin for every bit keeps the switch nodes equal
rrestfine4 xfine4 vdd {2meg*res_scale}
cfine5 node xfine5 {171.6a*cap_scale}
nmfine5 xfine5 fine5 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one fin for every bit keeps the switch nodes equal
rrestfine5 xfine5 vdd {2meg*res_scale}
cfine6 node xfine6 {285.3a*cap_scale}
nmfine6 xfine6 fine6 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one fin for every bit keeps the switch nodes equal
rrestfine6 xfine6 vdd {2meg*res_scale}

cw_xband0 xband0 vss {0.15f*wire_scale*cap_scale}
cw_xband1 xband1 vss {0.15f*wire_scale*cap_scale}
cw_xband2 xband2 vss {0.15f*wire_scale*cap_scale}
cw_xfine0 xfine0 vss {0.15f*wire_scale*cap_scale}
cw_xfine1 xfine1 vss {0.15f*wire_scale*cap_scale}
cw_xfine2 xfine2 vss {0.15f*wire_scale*cap_scale}
cw_xfine3 xfine3 vss {0.15f*wire_scale*cap_scale}
cw_xfine4 xfine4 vss {0.15f*wire_scale*cap_scale}
cw_xfine5 xfine5 vss {0.15f*wire_scale*cap_scale}
cw_xfine6 xfine6 vss {0.15f*wire_scale*cap_scale}
.ends

.subckt ring vbp vbn band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 s1p s1n s3p s3n vdd vss
* four stages, crossed at the loop closure
xstage1 s4n s4p s1p s1n vbp vbn vdd vss ring_stage
xstage2 s1p s1n s2p s2n vbp vbn vdd vss ring_stage
xstage3 s2p s2n s3p s3n vbp vbn vdd vss ring_stage
xstage4 s3p s3n s4p s4n vbp vbn vdd vss ring_stage

* capacitor banks
xbank1p s1p band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank1n s1n band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank2p s2p band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank2n s2n band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank3p s3p band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank3n s3n band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank4p s4p band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank
xbank4n s4n band0 band1 band2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 vdd vss ring_bank

* dummy injection switches
* Stage 1 carries the pulser's switch, so stages 2 to 4 get the same device held off.
nmswitch2 s2p vdd s2n vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ copy of the pulser switch, gate at vdd
nmswitch3 s3p vdd s3n vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ copy of the pulser switch, gate at vdd
nmswitch4 s4p vdd s4n vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ copy of the pulser switch, gate at vdd

* dummy buffer inputs
* Stages 1 and 3 drive the buffers, so stages 2 and 4 carry a copy of the buffer's input:
* coupling capacitor, bias resistor and self-biased inverter. Bare gates tied to a rail
* made the matrix singular at ff_cold.
cdummy2p s2p dummyg2p {5f*cap_scale}
rdummy2p dummyg2p dummyo2p {1meg*res_scale}
nmdummyn2p dummyo2p dummyg2p vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
nmdummyp2p dummyo2p dummyg2p vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
cw_dummyg2p dummyg2p vss {0.15f*wire_scale*cap_scale}
cw_dummyo2p dummyo2p vss {0.15f*wire_scale*cap_scale}
cdummy2n s2n dummyg2n {5f*cap_scale}
rdummy2n dummyg2n dummyo2n {1meg*res_scale}
nmdummyn2n dummyo2n dummyg2n vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
nmdummyp2n dummyo2n dummyg2n vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
cw_dummyg2n dummyg2n vss {0.15f*wire_scale*cap_scale}
cw_dummyo2n dummyo2n vss {0.15f*wire_scale*cap_scale}
cdummy4p s4p dummyg4p {5f*cap_scale}
rdummy4p dummyg4p dummyo4p {1meg*res_scale}
nmdummyn4p dummyo4p dummyg4p vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
nmdummyp4p dummyo4p dummyg4p vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
cw_dummyg4p dummyg4p vss {0.15f*wire_scale*cap_scale}
cw_dummyo4p dummyo4p vss {0.15f*wire_scale*cap_scale}
cdummy4n s4n dummyg4n {5f*cap_scale}
rdummy4n dummyg4n dummyo4n {1meg*res_scale}
nmdummyn4n dummyo4n dummyg4n vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
nmdummyp4n dummyo4n dummyg4n vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ as the buffer input
cw_dummyg4n dummyg4n vss {0.15f*wire_scale*cap_scale}
cw_dummyo4n dummyo4n vss {0.15f*wire_scale*cap_scale}

cw_s1p s1p vss {0.15f*wire_scale*cap_scale}
cw_s1n s1n vss {0.15f*wire_scale*cap_scale}
cw_s2p s2p vss {0.15f*wire_scale*cap_scale}
cw_s2n s2n vss {0.15f*wire_scale*cap_scale}
cw_s3p s3p vss {0.15f*wire_scale*cap_scale}
cw_s3n s3n vss {0.15f*wire_scale*cap_scale}
cw_s4p s4p vss {0.15f*wire_scale*cap_scale}
cw_s4n s4n vss {0.15f*wire_scale*cap_scale}
.ends
