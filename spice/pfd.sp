.subckt pfd_edge clk rst q vdd vss
* clock phases
nmnc1 ckn clk vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives four gates
nmpc1 ckn clk vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives four gates
nmnc2 ckp ckn vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives three gates
nmpc2 ckp ckn vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives three gates

* master loads a one while clk is low
nmnm1 x ckn vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ data is tied high
nmpm1 ym x vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nor
nmpm2 y rst ym vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nor
nmnm2 y x vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmnm3 y rst vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmpm3 xp y vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmpm4 x ckn xp vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmnm4 x ckp xn vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmnm5 xn y vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum

* slave passes the master while clk is high
nmps1 sp y vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clears the slave in reset
nmps2 qb ckn sp vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clears the slave in reset
nmns1 qb ckp sn vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ sets the slave on the edge
nmns2 sn y vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ sets the slave on the edge
nmps3 qm qb vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ series pair of the output nor
nmps4 q rst qm vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ series pair of the output nor
nmns3 q qb vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ output nor
nmns4 q rst vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ fast clear
nmps5 kp q vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmps6 qb ckp kp vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmns5 qb ckn kn vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmns6 kn q vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum

cw_ckn ckn vss {0.15f*wire_scale*cap_scale}
cw_ckp ckp vss {0.15f*wire_scale*cap_scale}
cw_x x vss {0.15f*wire_scale*cap_scale}
cw_y y vss {0.15f*wire_scale*cap_scale}
cw_ym ym vss {0.15f*wire_scale*cap_scale}
cw_xp xp vss {0.15f*wire_scale*cap_scale}
cw_xn xn vss {0.15f*wire_scale*cap_scale}
cw_sp sp vss {0.15f*wire_scale*cap_scale}
cw_sn sn vss {0.15f*wire_scale*cap_scale}
cw_qb qb vss {0.15f*wire_scale*cap_scale}
cw_qm qm vss {0.15f*wire_scale*cap_scale}
cw_kp kp vss {0.15f*wire_scale*cap_scale}
cw_kn kn vss {0.15f*wire_scale*cap_scale}
cw_q q vss {0.15f*wire_scale*cap_scale}
.ends

.subckt pfd_sample d clk q vdd vss
* clock phases
nmnc1 ckn clk vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives four gates
nmpc1 ckn clk vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives four gates
nmnc2 ckp ckn vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives four gates
nmpc2 ckp ckn vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives four gates

* master open while clk is low
nmnm1 m1 ckn d vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input gate
nmpm1 m1 ckp d vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input gate
nmnm2 m2 m1 vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ regenerates the sample
nmpm2 m2 m1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ regenerates the sample
nmpm3 mp m2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmpm4 m1 ckn mp vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmnm3 m1 ckp mn vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmnm4 mn m2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum

* slave open while clk is high
nmns1 s1 ckp m2 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ transfer gate
nmps1 s1 ckn m2 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ transfer gate
nmns2 s2 s1 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmps2 s2 s1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmps3 sp s2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmps4 s1 ckp sp vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmns3 s1 ckn sn vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum
nmns4 sn s2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, minimum

* output
nmno1 q s1 vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ one synchroniser input and its wire
nmpo1 q s1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ one synchroniser input and its wire

cw_ckn ckn vss {0.15f*wire_scale*cap_scale}
cw_ckp ckp vss {0.15f*wire_scale*cap_scale}
cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
cw_m2 m2 vss {0.15f*wire_scale*cap_scale}
cw_mp mp vss {0.15f*wire_scale*cap_scale}
cw_mn mn vss {0.15f*wire_scale*cap_scale}
cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
cw_sp sp vss {0.15f*wire_scale*cap_scale}
cw_sn sn vss {0.15f*wire_scale*cap_scale}
.ends

.subckt pfd_arbiter first second win vdd vss
* cross-coupled nand, cleared while both inputs are low
nmna1 a first am vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmna2 am b vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmpa1 a first vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clears the latch
nmpa2 a b vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ regeneration
nmnb1 b second bm vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmnb2 bm a vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmpb1 b second vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clears the latch
nmpb2 b a vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ regeneration

* output, and an equal load on the other side to keep the latch balanced
nmno1 win a vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one flip-flop input
nmpo1 win a vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ one flip-flop input
nmno2 lose b vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ balance load
nmpo2 lose b vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ balance load

cw_a a vss {0.15f*wire_scale*cap_scale}
cw_b b vss {0.15f*wire_scale*cap_scale}
cw_am am vss {0.15f*wire_scale*cap_scale}
cw_bm bm vss {0.15f*wire_scale*cap_scale}
cw_win win vss {0.15f*wire_scale*cap_scale}

* stands in for the hold flip-flop's input gate on win
cw_lose lose vss {0.4f*wire_scale*cap_scale}
.ends

.subckt pfd_drive q out outb vdd vss
* matched true and complement
nmna1 qi q vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ first of two inversions
nmpa1 qi q vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ first of two inversions
nmna2 out qi vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ pump switch gates and wire
nmpa2 out qi vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ pump switch gates and wire
nmnb1 qt vdd q vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ pass gate matches one inversion
nmpb1 qt vss q vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ pass gate matches one inversion
nmnb2 outb qt vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ pump switch gates and wire
nmpb2 outb qt vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ pump switch gates and wire

* crossing alignment
nmnx1 outb out vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, pulls the crossings together
nmpx1 outb out vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, pulls the crossings together
nmnx2 out outb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, pulls the crossings together
nmpx2 out outb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ weak, pulls the crossings together

cw_qi qi vss {0.15f*wire_scale*cap_scale}
cw_qt qt vss {0.15f*wire_scale*cap_scale}
.ends

.subckt pfd ref fb run up upb dn dnb early late vdd vss
* input buffers
nmni1 refb ref vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ light load on the marker
nmpi1 refb ref vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ light load on the marker
nmni2 refi refb vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ flip-flop, arbiter, delay and hold loads
nmpi2 refi refb vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ flip-flop, arbiter, delay and hold loads
nmni3 fbb fb vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ light load on the divider
nmpi3 fbb fb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ light load on the divider
nmni4 fbi fbb vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ flip-flop, arbiter, delay and hold loads
nmpi4 fbi fbb vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ flip-flop, arbiter, delay and hold loads

* phase-frequency flops
xup refi rst qup vdd vss pfd_edge
xdn fbi rst qdn vdd vss pfd_edge

* release after the divider
* While the divider is held, every reference edge would set qup and the first fb edge would pair with
* a stale one. The flops stay cleared until about a nanosecond after run (the divider's rstb) rises,
* after the marker of the releasing reference edge and well before the divider's first edge.
rrun run rund {130k*res_scale}
crun rund vss {10f*cap_scale}
nmnq1 runb rund vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, one gate load
nmpq1 runb rund vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum, one gate load

* reset through a delay
nmnr1 rn qup rm vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmnr2 rm qdn vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pair of the nand
nmnr8 rn runb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ holds the reset while the divider is held
nmpr8 rp runb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ in series with the nand's pull-up, kept wide
nmpr1 rn qup rp vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmpr2 rn qdn rp vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmnr3 r1 rn vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmpr3 r1 rn vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmnr4 r2 r1 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmpr4 r2 r1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmnr5 r3 r2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmpr5 r3 r2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmnr6 r4 r3 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmpr6 r4 r3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ delay stage
nmnr7 rst r4 vss vss nmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ six reset gates
nmpr7 rst r4 vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ six reset gates

* pump switch drivers
xdup qup up upb vdd vss pfd_drive
xddn qdn dn dnb vdd vss pfd_drive

* window detector
nmnd1 fbd1 fbi vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
nmpd1 fbd1 fbi vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
nmnd2 fbd fbd1 vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
nmpd2 fbd fbd1 vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
nmnd3 refd1 refi vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
nmpd3 refd1 refi vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
nmnd4 refd refd1 vss vss nmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
nmpd4 refd refd1 vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sets the half window
xearlyarb fbd refi fbfirst vdd vss pfd_arbiter
xlatearb refd fbi reffirst vdd vss pfd_arbiter

* hold the decisions for a cycle
nmnh1 hold1 refi vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmph1 hold1 refi vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmnh2 hold2 hold1 vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmph2 hold2 hold1 vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmnh3 hold3 hold2 vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmph3 hold3 hold2 vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmnh4 hold4 hold3 vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmph4 hold4 hold3 vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmnh5 hold5 hold4 vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmph5 hold5 hold4 vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmnh6 hold6 hold5 vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmph6 hold6 hold5 vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmnh7 hold7 hold6 vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmph7 hold7 hold6 vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ long, samples after both arbiters settle
nmnh8 hold hold7 vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ two flip-flop clocks
nmph8 hold hold7 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ two flip-flop clocks
nmnh9 fbload fbi vss vss nmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ matches the hold chain's load on refi
nmph9 fbload fbi vdd vdd pmos_lvt l=42n nfin=1 asej=1.2e-15 adej=1.2e-15 $ matches the hold chain's load on refi
xearly fbfirst hold early vdd vss pfd_sample
xlate reffirst hold late vdd vss pfd_sample

cw_refb refb vss {0.15f*wire_scale*cap_scale}
cw_refi refi vss {0.15f*wire_scale*cap_scale}
cw_fbb fbb vss {0.15f*wire_scale*cap_scale}
cw_fbi fbi vss {0.15f*wire_scale*cap_scale}
cw_qup qup vss {0.15f*wire_scale*cap_scale}
cw_qdn qdn vss {0.15f*wire_scale*cap_scale}
cw_rn rn vss {0.15f*wire_scale*cap_scale}
cw_rp rp vss {0.15f*wire_scale*cap_scale}
cw_runb runb vss {0.15f*wire_scale*cap_scale}
cw_rm rm vss {0.15f*wire_scale*cap_scale}
cw_r1 r1 vss {0.15f*wire_scale*cap_scale}
cw_r2 r2 vss {0.15f*wire_scale*cap_scale}
cw_r3 r3 vss {0.15f*wire_scale*cap_scale}
cw_r4 r4 vss {0.15f*wire_scale*cap_scale}
cw_rst rst vss {0.15f*wire_scale*cap_scale}
cw_fbd1 fbd1 vss {0.15f*wire_scale*cap_scale}
cw_fbd fbd vss {0.15f*wire_scale*cap_scale}
cw_refd1 refd1 vss {0.15f*wire_scale*cap_scale}
cw_refd refd vss {0.15f*wire_scale*cap_scale}
cw_fbfirst fbfirst vss {0.15f*wire_scale*cap_scale}
cw_reffirst reffirst vss {0.15f*wire_scale*cap_scale}
cw_hold1 hold1 vss {0.15f*wire_scale*cap_scale}
cw_hold2 hold2 vss {0.15f*wire_scale*cap_scale}
cw_hold3 hold3 vss {0.15f*wire_scale*cap_scale}
cw_hold4 hold4 vss {0.15f*wire_scale*cap_scale}
cw_hold5 hold5 vss {0.15f*wire_scale*cap_scale}
cw_hold6 hold6 vss {0.15f*wire_scale*cap_scale}
cw_hold7 hold7 vss {0.15f*wire_scale*cap_scale}
cw_hold hold vss {0.15f*wire_scale*cap_scale}
cw_fbload fbload vss {0.15f*wire_scale*cap_scale}

* routed to the pump switches
cw_up up vss {0.5f*wire_scale*cap_scale}
cw_upb upb vss {0.5f*wire_scale*cap_scale}
cw_dn dn vss {0.5f*wire_scale*cap_scale}
cw_dnb dnb vss {0.5f*wire_scale*cap_scale}

* routed to the logic synchronisers
cw_early early vss {1f*wire_scale*cap_scale}
cw_late late vss {1f*wire_scale*cap_scale}
.ends
