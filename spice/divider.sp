.subckt divider_flop d ck q vdd vss
nmp1 n1 d vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up, 6 ghz at ff_cold
nmp2 x ck n1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up, 6 ghz at ff_cold
nmn1 x d vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input stage at full clk rate
nmp3 y ck vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ precharge at full clk rate
nmn2 y x n2 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ evaluate at full clk rate
nmn3 n2 ck vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ evaluate at full clk rate
nmp4 q y vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ drives flop b, aoi and clock inverters
nmn4 q ck n3 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ output pull-down
nmn5 n3 y vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ output pull-down
cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
cw_n2 n2 vss {0.15f*wire_scale*cap_scale}
cw_n3 n3 vss {0.15f*wire_scale*cap_scale}
cw_x x vss {0.15f*wire_scale*cap_scale}
cw_y y vss {0.15f*wire_scale*cap_scale}
.ends

.subckt divider_count_flop d ck q vdd vss
nmp1 n1 d vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmp2 x ck n1 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmn1 x d vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmp3 y ck vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmn2 y x n2 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmn3 n2 ck vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmp4 q y vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmn4 q ck n3 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
nmn5 n3 y vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ a third of clk at most
cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
cw_n2 n2 vss {0.15f*wire_scale*cap_scale}
cw_n3 n3 vss {0.15f*wire_scale*cap_scale}
cw_x x vss {0.15f*wire_scale*cap_scale}
cw_y y vss {0.15f*wire_scale*cap_scale}
.ends

.subckt divider_retime_reset d clk run held q vdd vss
* static-output master-slave flop, so fb never carries the tspc output glitch; its two storage nodes are
* held while the divider is held, so fb rests low with the clock stopped
nmp1 clkb clk vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ local clock inverter
nmn1 clkb clk vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ local clock inverter

* master, open while clk is low
nmp2 m1 d vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate
nmp3 m clk m1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate
nmn2 m clkb m2 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate
nmn3 m2 d vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate
nmp8 m run vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ holds m high, d is low then

* slave, open while clk is high
nmp4 s1 m vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate
nmp5 s clkb s1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate
nmn4 s clk s2 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate
nmn5 s2 m vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate
nmn8 s held vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ holds s low, one fin on the fb path

* output drive
nmp6 sb s vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ fan-out of three into the driver
nmn6 sb s vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ fan-out of three into the driver
nmp7 q sb vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ drives pfd, logic and wire
nmn7 q sb vss vss nmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ drives pfd, logic and wire
cw_clkb clkb vss {0.15f*wire_scale*cap_scale}
cw_m1 m1 vss {0.15f*wire_scale*cap_scale}
cw_m2 m2 vss {0.15f*wire_scale*cap_scale}
cw_m m vss {0.15f*wire_scale*cap_scale}
cw_s1 s1 vss {0.15f*wire_scale*cap_scale}
cw_s2 s2 vss {0.15f*wire_scale*cap_scale}
cw_s s vss {0.15f*wire_scale*cap_scale}
cw_sb sb vss {0.15f*wire_scale*cap_scale}
.ends

.subckt divider clk nsel0 nsel1 nsel2 rstb fb vdd vss
* release latch on rel, open while clk is low and cleared at once by rstb low
nmp1 rstbb rstb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ input inverter
nmn1 rstbb rstb vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ input inverter, fast to release
nmp2 n1 rstbb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ sets rel while clk is low
nmp3 rel clk n1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ sets rel while clk is low
nmn2 rel rstbb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ clears rel at once
nmp4 n2 rstbb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper, cut by rstb low
nmp5 n3 relb n2 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper
nmp6 rel clkb n3 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper
nmn3 rel clk n4 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper
nmn4 n4 relb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper
nmpl1 relb rel vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper feedback
nmnl1 relb rel vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper feedback

* one clk cycle more, through a latch open while clk is high and one open while clk is low
* In lock the release comes about 80 ps before the clk edge that lines up with the reference, and the
* first fb edge must come N clk edges after that edge, as every later one does.
nmpl2 n20 rel vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes rel while clk is high
nmpl3 mhb clkb n20 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes rel while clk is high
nmnl2 mhb clk n21 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes rel while clk is high
nmnl3 n21 rel n22 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes rel while clk is high
nmnl4 n22 rstb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ cut while held
nmpl4 mhb rstb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ clears mh while held
nmpl5 n23 mh vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is low
nmpl6 mhb clk n23 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is low
nmnl5 mhb clkb n24 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is low
nmnl6 n24 mh n25 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is low
nmnl7 n25 rstb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ cut while held
nmpl7 mh mhb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmnl8 mh mhb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ minimum
nmpl8 n26 mh vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes mh while clk is low
nmpl9 gateb clk n26 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes mh while clk is low
nmnl9 gateb clkb n27 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes mh while clk is low
nmnl10 n27 mh n28 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ passes mh while clk is low
nmnl11 n28 rstb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ cut while held
nmpl10 gateb rstb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ clears gate while held
nmpl11 n29 gate vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is high
nmpl12 gateb clkb n29 vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is high
nmnl12 gateb clk n30 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is high
nmnl13 n30 gate n31 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ keeper while clk is high
nmnl14 n31 rstb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ cut while held
nmpl13 gate gateb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clock gate, holds and run
nmnl15 gate gateb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ clock gate, holds and run
nmp7 held gate vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ nmos holds and run
nmn5 held gate vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ nmos holds and run
nmp8 run held vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ pmos holds and the fb gating
nmn6 run held vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ pmos holds and the fb gating

* prescaler clock, stopped low while held
* gate changes only while clk is low, half a cycle before the clock it lets pass. A release in the last
* 12 to 25 ps before a clk edge misses the first latch and waits one cycle.
nmp9 clkb clk vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ latch clock and gate delay
nmn7 clkb clk vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ latch clock and gate delay
nmp10 clkd clkb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ gate delay
nmn8 clkd clkb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ gate delay
nmp11 pclkb clkd vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clock gate
nmp12 pclkb gate vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clock gate
nmn9 pclkb clkd n5 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clock gate, clock at the output
nmn10 n5 gate vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ clock gate
nmp13 pclk pclkb vdd vdd pmos_lvt l=21n nfin=4 asej=4.8e-15 adej=4.8e-15 $ sixteen fins of prescaler clock
nmn11 pclk pclkb vss vss nmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ sixteen fins of prescaler clock

* 2/3 prescaler, qa high one clk cycle in every two or three
xa da pclk an vdd vss divider_flop
xb an pclk qb vdd vss divider_flop
nmp14 qa an vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ qa into the aoi only
nmn12 qa an vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ qa into the aoi only
nmp15 n6 qb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop
nmp16 n6 mc vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop
nmp17 da qa n6 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop
nmn13 da qa vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ aoi in the 2/3 loop
nmn14 da qb n7 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop, series pair
nmn15 n7 mc vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop, series pair
nmp18 cclk an vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ sixteen counter clock gates
nmn16 cclk an vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ sixteen counter clock gates
nmp19 an run vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ holds qa low, so cclk rests low
nmp20 qb run vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ holds qb high, the state after an fb edge

* seven-state johnson counter on the prescaler output
x0 d0 cclk o0 vdd vss divider_count_flop
x1 o0 cclk o1 vdd vss divider_count_flop
x2 o1 cclk o2 vdd vss divider_count_flop
x3 o2 cclk o3 vdd vss divider_count_flop

* counter held at 0011 while cclk rests low, where only the held outputs would float
nmn17 o0 held vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static hold
nmp21 o1 run vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static hold
nmp22 o2 run vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static hold
nmn18 o3 held vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static hold

* feedback
nmp23 i2 o2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn19 i2 o2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp24 n8 i2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp25 d0 o3 n8 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmn20 d0 i2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn21 d0 o3 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate

* modulus control, mc high makes the prescaler count three
nmp26 n2b nsel2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static
nmn22 n2b nsel2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static
nmp27 o3b o3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn23 o3b o3 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp28 n9 i2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp29 n9 nsel1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp30 mb o2 n9 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp31 mb nsel0 n9 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmn24 mb i2 n10 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn25 n10 nsel1 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn26 mb o2 n11 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn27 n11 nsel0 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp32 n12 o3b vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp33 n12 n2b vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp34 mc o3 n12 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp35 mc mb n12 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmn28 mc o3b n13 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn29 n13 n2b vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn30 mc o3 n14 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn31 n14 mb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate

* fb waits for c1 to fall once after the release, as the held state has c1 high
nmp36 armed o1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp37 armed armedb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn32 armed o1 n15 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn33 n15 armedb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp38 armedb run vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp39 armedb armed vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn34 armedb run n16 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn35 n16 armed vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate

* retime input, c1 and armed and run, so that the entry into the hold puts no pulse on fb
nmp40 fbdb o1 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp41 fbdb armed vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp42 fbdb run vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn36 fbdb o1 n17 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ three in series
nmn37 n17 armed n18 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ three in series
nmn38 n18 run vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ three in series
nmp43 fbd fbdb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ retime master input
nmn39 fbd fbdb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ retime master input

* output retimed on clk
xr fbd clk run held fb vdd vss divider_retime_reset
cw_rstbb rstbb vss {0.15f*wire_scale*cap_scale}
cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
cw_gate gate vss {0.15f*wire_scale*cap_scale}
cw_n2 n2 vss {0.15f*wire_scale*cap_scale}
cw_n3 n3 vss {0.15f*wire_scale*cap_scale}
cw_held held vss {0.15f*wire_scale*cap_scale}
cw_clkb clkb vss {0.15f*wire_scale*cap_scale}
cw_n4 n4 vss {0.15f*wire_scale*cap_scale}
cw_run run vss {0.15f*wire_scale*cap_scale}
cw_clkd clkd vss {0.15f*wire_scale*cap_scale}
cw_pclkb pclkb vss {0.15f*wire_scale*cap_scale}
cw_n5 n5 vss {0.15f*wire_scale*cap_scale}
cw_pclk pclk vss {0.15f*wire_scale*cap_scale}
cw_da da vss {0.15f*wire_scale*cap_scale}
cw_an an vss {0.15f*wire_scale*cap_scale}
cw_qb qb vss {0.15f*wire_scale*cap_scale}
cw_qa qa vss {0.15f*wire_scale*cap_scale}
cw_n6 n6 vss {0.15f*wire_scale*cap_scale}
cw_mc mc vss {0.15f*wire_scale*cap_scale}
cw_n7 n7 vss {0.15f*wire_scale*cap_scale}
cw_cclk cclk vss {0.15f*wire_scale*cap_scale}
cw_d0 d0 vss {0.15f*wire_scale*cap_scale}
cw_o0 o0 vss {0.15f*wire_scale*cap_scale}
cw_o1 o1 vss {0.15f*wire_scale*cap_scale}
cw_o2 o2 vss {0.15f*wire_scale*cap_scale}
cw_o3 o3 vss {0.15f*wire_scale*cap_scale}
cw_i2 i2 vss {0.15f*wire_scale*cap_scale}
cw_n8 n8 vss {0.15f*wire_scale*cap_scale}
cw_n2b n2b vss {0.15f*wire_scale*cap_scale}
cw_o3b o3b vss {0.15f*wire_scale*cap_scale}
cw_n9 n9 vss {0.15f*wire_scale*cap_scale}
cw_mb mb vss {0.15f*wire_scale*cap_scale}
cw_n10 n10 vss {0.15f*wire_scale*cap_scale}
cw_n11 n11 vss {0.15f*wire_scale*cap_scale}
cw_n12 n12 vss {0.15f*wire_scale*cap_scale}
cw_n13 n13 vss {0.15f*wire_scale*cap_scale}
cw_n14 n14 vss {0.15f*wire_scale*cap_scale}
cw_armed armed vss {0.15f*wire_scale*cap_scale}
cw_armedb armedb vss {0.15f*wire_scale*cap_scale}
cw_n15 n15 vss {0.15f*wire_scale*cap_scale}
cw_n16 n16 vss {0.15f*wire_scale*cap_scale}
cw_fbdb fbdb vss {0.15f*wire_scale*cap_scale}
cw_n17 n17 vss {0.15f*wire_scale*cap_scale}
cw_n18 n18 vss {0.15f*wire_scale*cap_scale}
cw_fbd fbd vss {0.15f*wire_scale*cap_scale}
cw_fb fb vss {0.15f*wire_scale*cap_scale}
cw_rel rel vss {0.15f*wire_scale*cap_scale}
cw_relb relb vss {0.15f*wire_scale*cap_scale}
cw_mh mh vss {0.15f*wire_scale*cap_scale}
cw_mhb mhb vss {0.15f*wire_scale*cap_scale}
cw_gateb gateb vss {0.15f*wire_scale*cap_scale}
cw_n20 n20 vss {0.15f*wire_scale*cap_scale}
cw_n21 n21 vss {0.15f*wire_scale*cap_scale}
cw_n22 n22 vss {0.15f*wire_scale*cap_scale}
cw_n23 n23 vss {0.15f*wire_scale*cap_scale}
cw_n24 n24 vss {0.15f*wire_scale*cap_scale}
cw_n25 n25 vss {0.15f*wire_scale*cap_scale}
cw_n26 n26 vss {0.15f*wire_scale*cap_scale}
cw_n27 n27 vss {0.15f*wire_scale*cap_scale}
cw_n28 n28 vss {0.15f*wire_scale*cap_scale}
cw_n29 n29 vss {0.15f*wire_scale*cap_scale}
cw_n30 n30 vss {0.15f*wire_scale*cap_scale}
cw_n31 n31 vss {0.15f*wire_scale*cap_scale}
.ends
