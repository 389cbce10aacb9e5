* weyref start-up

.subckt weyref_startup VDD VSS GP NG

* release detector, IP/10 from the PMOS core mirror against (IP + injection)/40 from MN1
* SEN rises only once the core's own loop carries more than a third of the injection
xmdet SEN GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmref1 SEN NG r1 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmref2 r1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold SEN low while the supply ramps
xcsen SEN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* leak SEN to VSS, so a dead core with the supply up enables the injector again
* the off lvt nfet leaks about 5 times the off copy on GP, and 0.2 nA at ff_hot against IP/10 of 2 nA
xmleak SEN VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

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
cw_en EN VSS 5f
cw_d D VSS 5f
cw_i1 i1 VSS 5f

.ends weyref_startup
