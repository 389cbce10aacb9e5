* weyref start-up

.subckt weyref_startup VDD VSS NG GPC

* pull-up of the enable node, three long pfet_01v8 diodes
* carries only subthreshold current once SEN is pulled low
xmu1 u1 u1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu2 u2 u2 u1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmu3 SEN SEN u2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42

* release detector, 1/8 of MN1 on NG
xmd SEN NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* injector pulls the cascode gate line low, which opens the cascodes and, through the MP2C diode, the PMOS mirror
* long channel for a low off current at ff and 70 C
xmi GPC SEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
cw_u1 u1 VSS 5f
cw_u2 u2 VSS 5f
cw_sen SEN VSS 5f

.ends weyref_startup
