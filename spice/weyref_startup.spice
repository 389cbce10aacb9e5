* weyref start-up

.subckt weyref_startup VDD VSS GP NG

* release detector, IP/16 from eight of the core's w=10 l=20 halves in series
* It releases once IP/16 beats the hold current and (IP + injection)/80.
xmdet1 sd1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet2 sd2 GP sd1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet3 sd3 GP sd2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet4 sd4 GP sd3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet5 sd5 GP sd4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet6 sd6 GP sd5 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet7 sd7 GP sd6 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdet8 SEN GP sd7 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NG divider, 1/80 of MN1
* Two devices only: a deeper stack of nodes carrying tens of pA sent the DC sweeps
* into gmin stepping.
xmref1 SEN NG ref1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmref2 ref1 NG VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold reference, an off copy of a quarter of the detector into an nfet diode
* The hold follows the detector's own off current over process, temperature and supply,
* and draws almost nothing once the core runs. Two halves in series leak about 3.6 times
* what the detector's eight do (3.1 at tt, 70 C, 1.98 V), and two sinks double it: the
* margin is needed because a dead core that creeps (GP 90 mV under VDD at tt, 70 C,
* 1.98 V) makes the detector carry more than its own off current.
xmhl1 hl1 VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhl2 HB VDD hl1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmhb HB HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold sink on SEN, two copies of the diode
xmhs1 SEN HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmhs2 SEN HB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58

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

.ends weyref_startup
