* weyref test multiplexer

.subckt weyref_testmux VDD VSS VBE VSUB VPTAT VREF IBO IBIAS TEST TS2 TS1 TS0

* buffer the select pins
xmibn2p ts2_n TS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibn2n ts2_n TS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp2p ts2_p ts2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp2n ts2_p ts2_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibn1p ts1_n TS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibn1n ts1_n TS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp1p ts1_p ts1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp1n ts1_p ts1_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibn0p ts0_n TS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibn0n ts0_n TS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp0p ts0_p ts0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmibp0n ts0_p ts0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* decode
* 001 VBE
xmdecvbepa vbe_on_n ts2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvbepb vbe_on_n ts1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvbepc vbe_on_n ts0_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvbena vbe_on_n ts2_n decvbe_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvbenb decvbe_1 ts1_n decvbe_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvbenc decvbe_2 ts0_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvbep vbe_on vbe_on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvben vbe_on vbe_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 010 VSUB
xmdecvsubpa vsub_on_n ts2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvsubpb vsub_on_n ts1_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvsubpc vsub_on_n ts0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvsubna vsub_on_n ts2_n decvsub_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvsubnb decvsub_1 ts1_p decvsub_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvsubnc decvsub_2 ts0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvsubp vsub_on vsub_on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvsubn vsub_on vsub_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 011 VPTAT
xmdecvptatpa vptat_on_n ts2_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvptatpb vptat_on_n ts1_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvptatpc vptat_on_n ts0_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvptatna vptat_on_n ts2_n decvptat_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvptatnb decvptat_1 ts1_p decvptat_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvptatnc decvptat_2 ts0_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvptatp vptat_on vptat_on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvptatn vptat_on vptat_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 100 VREF
xmdecvrefpa vref_on_n ts2_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvrefpb vref_on_n ts1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvrefpc vref_on_n ts0_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvrefna vref_on_n ts2_p decvref_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvrefnb decvref_1 ts1_n decvref_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecvrefnc decvref_2 ts0_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvrefp vref_on vref_on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdrvrefn vref_on vref_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* 101 IBO to TEST
xmdecibopa ibo_on_n ts2_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecibopb ibo_on_n ts1_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecibopc ibo_on_n ts0_p VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecibona ibo_on_n ts2_p decibo_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecibonb decibo_1 ts1_n decibo_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdecibonc decibo_2 ts0_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdribop ibo_on ibo_on_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdribon ibo_on ibo_on_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBE tap
* 10 MOhm of string units ahead of every tap switch keep the 50 pF of pad and meter
* off the core's string, where it would raise the beta multiplier's loop gain
xrvbe_1 VBE vbe_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_2 vbe_1 vbe_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_3 vbe_2 vbe_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_4 vbe_3 vbe_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_5 vbe_4 vbe_5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_6 vbe_5 vbe_6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_7 vbe_6 vbe_7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_8 vbe_7 vbe_8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_9 vbe_8 vbe_9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_10 vbe_9 vbe_10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_11 vbe_10 vbe_11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_12 vbe_11 vbe_12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_13 vbe_12 vbe_13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_14 vbe_13 vbe_14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_15 vbe_14 vbe_15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_16 vbe_15 vbe_16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_17 vbe_16 vbe_17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_18 vbe_17 vbe_18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_19 vbe_18 vbe_19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvbe_20 vbe_19 vbe_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xmswvben TEST vbe_on vbe_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswvbep TEST vbe_on_n vbe_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VSUB tap
xrvsub_1 VSUB vsub_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_2 vsub_1 vsub_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_3 vsub_2 vsub_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_4 vsub_3 vsub_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_5 vsub_4 vsub_5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_6 vsub_5 vsub_6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_7 vsub_6 vsub_7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_8 vsub_7 vsub_8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_9 vsub_8 vsub_9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_10 vsub_9 vsub_10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_11 vsub_10 vsub_11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_12 vsub_11 vsub_12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_13 vsub_12 vsub_13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_14 vsub_13 vsub_14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_15 vsub_14 vsub_15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_16 vsub_15 vsub_16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_17 vsub_16 vsub_17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_18 vsub_17 vsub_18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_19 vsub_18 vsub_19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvsub_20 vsub_19 vsub_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xmswvsubn TEST vsub_on vsub_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswvsubp TEST vsub_on_n vsub_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VPTAT tap
xrvptat_1 VPTAT vptat_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_2 vptat_1 vptat_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_3 vptat_2 vptat_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_4 vptat_3 vptat_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_5 vptat_4 vptat_5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_6 vptat_5 vptat_6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_7 vptat_6 vptat_7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_8 vptat_7 vptat_8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_9 vptat_8 vptat_9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_10 vptat_9 vptat_10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_11 vptat_10 vptat_11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_12 vptat_11 vptat_12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_13 vptat_12 vptat_13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_14 vptat_13 vptat_14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_15 vptat_14 vptat_15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_16 vptat_15 vptat_16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_17 vptat_16 vptat_17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_18 vptat_17 vptat_18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_19 vptat_18 vptat_19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvptat_20 vptat_19 vptat_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xmswvptatn TEST vptat_on vptat_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswvptatp TEST vptat_on_n vptat_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF tap
xrvref_1 VREF vref_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_2 vref_1 vref_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_3 vref_2 vref_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_4 vref_3 vref_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_5 vref_4 vref_5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_6 vref_5 vref_6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_7 vref_6 vref_7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_8 vref_7 vref_8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_9 vref_8 vref_9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_10 vref_9 vref_10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_11 vref_10 vref_11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_12 vref_11 vref_12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_13 vref_12 vref_13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_14 vref_13 vref_14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_15 vref_14 vref_15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_16 vref_15 vref_16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_17 vref_16 vref_17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_18 vref_17 vref_18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_19 vref_18 vref_19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrvref_20 vref_19 vref_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xmswvrefn TEST vref_on vref_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswvrefp TEST vref_on_n vref_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias current steering
* IBO feeds IBIAS in every code but 101
xmswibiasn IBIAS ibo_on_n IBO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswibiasp IBIAS ibo_on IBO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswibon TEST ibo_on IBO VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswibop TEST ibo_on_n IBO VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_ts2_n ts2_n VSS 5f
cw_ts2_p ts2_p VSS 5f
cw_ts1_n ts1_n VSS 5f
cw_ts1_p ts1_p VSS 5f
cw_ts0_n ts0_n VSS 5f
cw_ts0_p ts0_p VSS 5f
cw_decvbe_1 decvbe_1 VSS 5f
cw_decvbe_2 decvbe_2 VSS 5f
cw_vbe_on_n vbe_on_n VSS 5f
cw_vbe_on vbe_on VSS 5f
cw_decvsub_1 decvsub_1 VSS 5f
cw_decvsub_2 decvsub_2 VSS 5f
cw_vsub_on_n vsub_on_n VSS 5f
cw_vsub_on vsub_on VSS 5f
cw_decvptat_1 decvptat_1 VSS 5f
cw_decvptat_2 decvptat_2 VSS 5f
cw_vptat_on_n vptat_on_n VSS 5f
cw_vptat_on vptat_on VSS 5f
cw_decvref_1 decvref_1 VSS 5f
cw_decvref_2 decvref_2 VSS 5f
cw_vref_on_n vref_on_n VSS 5f
cw_vref_on vref_on VSS 5f
cw_decibo_1 decibo_1 VSS 5f
cw_decibo_2 decibo_2 VSS 5f
cw_ibo_on_n ibo_on_n VSS 5f
cw_ibo_on ibo_on VSS 5f
cw_vbe_1 vbe_1 VSS 5f
cw_vbe_2 vbe_2 VSS 5f
cw_vbe_3 vbe_3 VSS 5f
cw_vbe_4 vbe_4 VSS 5f
cw_vbe_5 vbe_5 VSS 5f
cw_vbe_6 vbe_6 VSS 5f
cw_vbe_7 vbe_7 VSS 5f
cw_vbe_8 vbe_8 VSS 5f
cw_vbe_9 vbe_9 VSS 5f
cw_vbe_10 vbe_10 VSS 5f
cw_vbe_11 vbe_11 VSS 5f
cw_vbe_12 vbe_12 VSS 5f
cw_vbe_13 vbe_13 VSS 5f
cw_vbe_14 vbe_14 VSS 5f
cw_vbe_15 vbe_15 VSS 5f
cw_vbe_16 vbe_16 VSS 5f
cw_vbe_17 vbe_17 VSS 5f
cw_vbe_18 vbe_18 VSS 5f
cw_vbe_19 vbe_19 VSS 5f
cw_vbe_s vbe_s VSS 5f
cw_vsub_1 vsub_1 VSS 5f
cw_vsub_2 vsub_2 VSS 5f
cw_vsub_3 vsub_3 VSS 5f
cw_vsub_4 vsub_4 VSS 5f
cw_vsub_5 vsub_5 VSS 5f
cw_vsub_6 vsub_6 VSS 5f
cw_vsub_7 vsub_7 VSS 5f
cw_vsub_8 vsub_8 VSS 5f
cw_vsub_9 vsub_9 VSS 5f
cw_vsub_10 vsub_10 VSS 5f
cw_vsub_11 vsub_11 VSS 5f
cw_vsub_12 vsub_12 VSS 5f
cw_vsub_13 vsub_13 VSS 5f
cw_vsub_14 vsub_14 VSS 5f
cw_vsub_15 vsub_15 VSS 5f
cw_vsub_16 vsub_16 VSS 5f
cw_vsub_17 vsub_17 VSS 5f
cw_vsub_18 vsub_18 VSS 5f
cw_vsub_19 vsub_19 VSS 5f
cw_vsub_s vsub_s VSS 5f
cw_vptat_1 vptat_1 VSS 5f
cw_vptat_2 vptat_2 VSS 5f
cw_vptat_3 vptat_3 VSS 5f
cw_vptat_4 vptat_4 VSS 5f
cw_vptat_5 vptat_5 VSS 5f
cw_vptat_6 vptat_6 VSS 5f
cw_vptat_7 vptat_7 VSS 5f
cw_vptat_8 vptat_8 VSS 5f
cw_vptat_9 vptat_9 VSS 5f
cw_vptat_10 vptat_10 VSS 5f
cw_vptat_11 vptat_11 VSS 5f
cw_vptat_12 vptat_12 VSS 5f
cw_vptat_13 vptat_13 VSS 5f
cw_vptat_14 vptat_14 VSS 5f
cw_vptat_15 vptat_15 VSS 5f
cw_vptat_16 vptat_16 VSS 5f
cw_vptat_17 vptat_17 VSS 5f
cw_vptat_18 vptat_18 VSS 5f
cw_vptat_19 vptat_19 VSS 5f
cw_vptat_s vptat_s VSS 5f
cw_vref_1 vref_1 VSS 5f
cw_vref_2 vref_2 VSS 5f
cw_vref_3 vref_3 VSS 5f
cw_vref_4 vref_4 VSS 5f
cw_vref_5 vref_5 VSS 5f
cw_vref_6 vref_6 VSS 5f
cw_vref_7 vref_7 VSS 5f
cw_vref_8 vref_8 VSS 5f
cw_vref_9 vref_9 VSS 5f
cw_vref_10 vref_10 VSS 5f
cw_vref_11 vref_11 VSS 5f
cw_vref_12 vref_12 VSS 5f
cw_vref_13 vref_13 VSS 5f
cw_vref_14 vref_14 VSS 5f
cw_vref_15 vref_15 VSS 5f
cw_vref_16 vref_16 VSS 5f
cw_vref_17 vref_17 VSS 5f
cw_vref_18 vref_18 VSS 5f
cw_vref_19 vref_19 VSS 5f
cw_vref_s vref_s VSS 5f

.ends weyref_testmux
