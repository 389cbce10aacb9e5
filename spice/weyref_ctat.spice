* weyref CTAT stage

.subckt weyref_ctat VDD VSS GP GPC NG GC X VBE

* PTAT bias of the PNP, a unit copy of IP
xmpe s1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmpec VBE GPC s1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xq1 VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40

* tail, 1/8 of MN1 on NG for about 2.6 nA
* a low tail current keeps the GC pole dominant with a small capacitor
xmt tail NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* input pair, lvt so the inputs at VBE leave the tail in saturation
* 50 um2 each for an offset sigma near 1 mV
xmi1 d1 X tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmi2 GC VBE tail VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* load mirror, 200 um2 to keep its offset share under the pair's
xml1 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xml2 GC d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation from GC to VDD, no Miller path to X
xcc GC VDD sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* wire loads
cw_s1 s1 VSS 5f
cw_tail tail VSS 5f
cw_d1 d1 VSS 5f

.ends weyref_ctat
