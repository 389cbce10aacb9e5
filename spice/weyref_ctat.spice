* weyref CTAT stage

.subckt weyref_ctat VDD VSS GP GPC NG GC X VBE

* PTAT bias of the PNP, a unit copy of IP drawn as two w=10 halves
xmpe_a s1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpe_b s1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascode as the core's two-finger cell
xmpec_a VBE GPC s1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpec_b VBE GPC s1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xq1 VSS VSS VBE sky130_fd_pr__pnp_05v5_W3p40L3p40

* tail, 1/8 of MN1 on NG for about 2.6 nA
* a low tail current keeps the GC pole dominant with a small capacitor
xmt tail NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=20 ad=0.725 as=0.725 pd=5.58 ps=5.58

* input pair, lvt so the inputs at VBE leave the tail in saturation
* 50 um2 each for an offset sigma near 1 mV, drawn as halves in a cross quad
xmi1_a d1 X tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmi1_b d1 X tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmi2_a GC VBE tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmi2_b GC VBE tail VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=10 ad=0.725 as=0.725 pd=5.58 ps=5.58

* load mirror, 200 um2 to keep its offset share under the pair's
* drawn as halves in a cross quad
xml1_a d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xml1_b d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xml2_a GC d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xml2_b GC d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compensation from GC to VDD, no Miller path to X
* 40 x 40 um drawn as four 20 x 20 units, since the kit's MIM stops at 30 um a side
xcc_a GC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc_b GC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc_c GC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcc_d GC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.ends weyref_ctat
