* weyref start-up

.subckt weyref_startup VDD VSS GP NG

* release detector, a unit copy of IP from GP against the hold current and (IP + injection)/80
* the hold current is 0.45 nA at tt and 4.4 nA at ff_hot, against IP of about 20 nA
xmdet SEN GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmref1 SEN NG r1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref2 r1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold reference, a pfet and two nfet diodes from VDD, each five w=0.5 l=20 in series
* A dead core is told apart by this current against the off current of xmdet, which it
* exceeds 3 times at ff, 70 C and 1.62 V. It comes from the rails, so it is there with the core dead.
xmhp1 hp1 HP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhp2 hp2 HP hp1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhp3 hp3 HP hp2 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhp4 hp4 HP hp3 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhp5 HP HP hp4 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhn1 HP HP hn1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhn2 hn1 HP hn2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhn3 hn2 HP hn3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhn4 hn3 HP hn4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhn5 hn4 HP HB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhb1 HB HB hb1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhb2 hb1 HB hb2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhb3 hb2 HB hb3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhb4 hb3 HB hb4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhb5 hb4 HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold sink on SEN, three copies of the bottom diode
xmhsa1 SEN HB hsa1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsa2 hsa1 HB hsa2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsa3 hsa2 HB hsa3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsa4 hsa3 HB hsa4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsa5 hsa4 HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsb1 SEN HB hsb1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsb2 hsb1 HB hsb2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsb3 hsb2 HB hsb3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsb4 hsb3 HB hsb4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsb5 hsb4 HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsc1 SEN HB hsc1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsc2 hsc1 HB hsc2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsc3 hsc2 HB hsc3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsc4 hsc3 HB hsc4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhsc5 hsc4 HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold SEN low while the supply ramps
xcsen SEN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* enable, long channels to limit the crossing current while SEN moves slowly
xmenp EN SEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmenn EN SEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* setting current, 1.8 to 3.6 uA while enabled and none once released
xmset D EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmdio D D VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=2 ad=1.22 as=1.22 pd=9.38 ps=9.38

* injector into MN1's diode NG, 27 to 40 nA while enabled
* pfet_01v8, not lvt, for a low off current at ff and 70 C
* w=0.5: the kit's w=0.42 l=20 pfet_01v8 bin stops ngspice at ss (Pclm negative)
xmi1 i1 D VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmi2 NG D i1 VDD sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads
cw_sen SEN VSS 5f
cw_r1 r1 VSS 5f
cw_hp1 hp1 VSS 5f
cw_hp HP VSS 5f
cw_hp2 hp2 VSS 5f
cw_hp3 hp3 VSS 5f
cw_hp4 hp4 VSS 5f
cw_hn1 hn1 VSS 5f
cw_hn2 hn2 VSS 5f
cw_hn3 hn3 VSS 5f
cw_hn4 hn4 VSS 5f
cw_hb HB VSS 5f
cw_hb1 hb1 VSS 5f
cw_hb2 hb2 VSS 5f
cw_hb3 hb3 VSS 5f
cw_hb4 hb4 VSS 5f
cw_hsa1 hsa1 VSS 5f
cw_hsa2 hsa2 VSS 5f
cw_hsa3 hsa3 VSS 5f
cw_hsa4 hsa4 VSS 5f
cw_hsb1 hsb1 VSS 5f
cw_hsb2 hsb2 VSS 5f
cw_hsb3 hsb3 VSS 5f
cw_hsb4 hsb4 VSS 5f
cw_hsc1 hsc1 VSS 5f
cw_hsc2 hsc2 VSS 5f
cw_hsc3 hsc3 VSS 5f
cw_hsc4 hsc4 VSS 5f
cw_en EN VSS 5f
cw_d D VSS 5f
cw_i1 i1 VSS 5f

.ends weyref_startup
