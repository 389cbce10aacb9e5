* weyref test multiplexer
* typed out by spice/gen_testmux.py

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
* 10 MOhm ahead of every tap switch keeps the 50 pF of pad and meter off the core's
* string, where it would raise the beta multiplier's loop gain
* five segments, each the body length of four string units, to keep transients quick
xrvbe_1 VBE vbe_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvbe_2 vbe_1 vbe_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvbe_3 vbe_2 vbe_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvbe_4 vbe_3 vbe_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvbe_5 vbe_4 vbe_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xmswvben TEST vbe_on vbe_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswvbep TEST vbe_on_n vbe_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VSUB tap
xrvsub_1 VSUB vsub_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvsub_2 vsub_1 vsub_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvsub_3 vsub_2 vsub_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvsub_4 vsub_3 vsub_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvsub_5 vsub_4 vsub_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xmswvsubn TEST vsub_on vsub_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswvsubp TEST vsub_on_n vsub_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VPTAT tap
xrvptat_1 VPTAT vptat_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvptat_2 vptat_1 vptat_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvptat_3 vptat_2 vptat_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvptat_4 vptat_3 vptat_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvptat_5 vptat_4 vptat_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xmswvptatn TEST vptat_on vptat_s VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmswvptatp TEST vptat_on_n vptat_s VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VREF tap
xrvref_1 VREF vref_1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvref_2 vref_1 vref_2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvref_3 vref_2 vref_3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvref_4 vref_3 vref_4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
xrvref_5 vref_4 vref_s VSS sky130_fd_pr__res_xhigh_po w=0.35 l=271.82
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
cw_vbe_s vbe_s VSS 5f
cw_vsub_1 vsub_1 VSS 5f
cw_vsub_2 vsub_2 VSS 5f
cw_vsub_3 vsub_3 VSS 5f
cw_vsub_4 vsub_4 VSS 5f
cw_vsub_s vsub_s VSS 5f
cw_vptat_1 vptat_1 VSS 5f
cw_vptat_2 vptat_2 VSS 5f
cw_vptat_3 vptat_3 VSS 5f
cw_vptat_4 vptat_4 VSS 5f
cw_vptat_s vptat_s VSS 5f
cw_vref_1 vref_1 VSS 5f
cw_vref_2 vref_2 VSS 5f
cw_vref_3 vref_3 VSS 5f
cw_vref_4 vref_4 VSS 5f
cw_vref_s vref_s VSS 5f

.ends weyref_testmux
