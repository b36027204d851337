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

.subckt divider_retime d clk q vdd vss
* static-output master-slave, so fb never carries the tspc output glitch
nmp1 clkb clk vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ local clock inverter
nmn1 clkb clk vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ local clock inverter

* master, open while clk is low
nmp2 m1 d vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate
nmp3 m clk m1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate
nmn2 m clkb m2 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate
nmn3 m2 d vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ master at full clk rate

* slave, open while clk is high
nmp4 s1 m vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate
nmp5 s clkb s1 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate
nmn4 s clk s2 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate
nmn5 s2 m vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ slave at full clk rate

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
* 2/3 prescaler, qa high one clk cycle in every two or three
xa da clk an vdd vss divider_flop
xb an clk qb vdd vss divider_flop
nmp1 qa an vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ qa into the aoi only
nmn1 qa an vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ qa into the aoi only
nmp2 n9 qb vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop
nmp3 n9 mc vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop
nmp4 da qa n9 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop
nmn2 da qa vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ aoi in the 2/3 loop
nmn3 da qb n10 vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop, series pair
nmn4 n10 mc vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ aoi in the 2/3 loop, series pair
nmp5 cclk an vdd vdd pmos_lvt l=21n nfin=3 asej=3.6e-15 adej=3.6e-15 $ sixteen counter clock gates
nmn5 cclk an vss vss nmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ sixteen counter clock gates

* seven-state johnson counter on the prescaler output
x0 d0 cclk o0 vdd vss divider_count_flop
x1 o0 cclk o1 vdd vss divider_count_flop
x2 o1 cclk o2 vdd vss divider_count_flop
x3 o2 cclk o3 vdd vss divider_count_flop

* feedback, rstb low shifts in zeros
nmp6 i2 o2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp7 i2 rstb vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn6 i2 o2 n1 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn7 n1 rstb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp8 n2 i2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp9 d0 o3 n2 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmn8 d0 i2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn9 d0 o3 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate

* modulus control, mc high makes the prescaler count three
nmp10 n2b nsel2 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static
nmn10 n2b nsel2 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ static
nmp11 o3b o3 vdd vdd pmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn11 o3b o3 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp12 n3 i2 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp13 n3 nsel1 vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp14 mb o2 n3 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp15 mb nsel0 n3 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmn12 mb i2 n4 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn13 n4 nsel1 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn14 mb o2 n5 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn15 n5 nsel0 vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmp16 n6 o3b vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp17 n6 n2b vdd vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp18 mc o3 n6 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmp19 mc mb n6 vdd pmos_lvt l=21n nfin=2 asej=2.4e-15 adej=2.4e-15 $ series pull-up
nmn16 mc o3b n7 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn17 n7 n2b vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn18 mc o3 n8 vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate
nmn19 n8 mb vss vss nmos_lvt l=21n nfin=1 asej=1.2e-15 adej=1.2e-15 $ counter rate

* output retimed on clk
xr o1 clk fb vdd vss divider_retime
cw_qa qa vss {0.15f*wire_scale*cap_scale}
cw_da da vss {0.15f*wire_scale*cap_scale}
cw_n9 n9 vss {0.15f*wire_scale*cap_scale}
cw_n10 n10 vss {0.15f*wire_scale*cap_scale}
cw_qb qb vss {0.15f*wire_scale*cap_scale}
cw_an an vss {0.15f*wire_scale*cap_scale}
cw_cclk cclk vss {0.15f*wire_scale*cap_scale}
cw_d0 d0 vss {0.15f*wire_scale*cap_scale}
cw_o0 o0 vss {0.15f*wire_scale*cap_scale}
cw_o1 o1 vss {0.15f*wire_scale*cap_scale}
cw_o2 o2 vss {0.15f*wire_scale*cap_scale}
cw_o3 o3 vss {0.15f*wire_scale*cap_scale}
cw_i2 i2 vss {0.15f*wire_scale*cap_scale}
cw_n1 n1 vss {0.15f*wire_scale*cap_scale}
cw_n2 n2 vss {0.15f*wire_scale*cap_scale}
cw_n2b n2b vss {0.15f*wire_scale*cap_scale}
cw_o3b o3b vss {0.15f*wire_scale*cap_scale}
cw_n3 n3 vss {0.15f*wire_scale*cap_scale}
cw_mb mb vss {0.15f*wire_scale*cap_scale}
cw_n4 n4 vss {0.15f*wire_scale*cap_scale}
cw_n5 n5 vss {0.15f*wire_scale*cap_scale}
cw_n6 n6 vss {0.15f*wire_scale*cap_scale}
cw_n7 n7 vss {0.15f*wire_scale*cap_scale}
cw_n8 n8 vss {0.15f*wire_scale*cap_scale}
cw_mc mc vss {0.15f*wire_scale*cap_scale}
cw_fb fb vss {0.15f*wire_scale*cap_scale}
.ends
