* weyref beta-multiplier core

.subckt weyref_core VDD VSS GP GPC GC NG X VSUB VPTAT VREF S4

* core mirror, PMOS side
* lvt because the 1.62 V stack can't carry the ~1 V long-channel pfet_01v8 threshold
* unit W=20 L=20 drawn as two w=10 halves: 400 um2 keeps one copy near 1 % sigma in weak inversion
xmp1_a s1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1_b s1 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* cascodes are the two-finger w=10 l=2 cell, written as its two fingers
xmp1c_a NG GPC s1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp1c_b NG GPC s1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_a GP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2_b GP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
* diode cascode sets GPC, so every mirror device sees the VDS of MP2
xmp2c_a GPC GPC GP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmp2c_b GPC GPC GP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pair MN1 : MN2 = 1 : 8
* 400 um2 a unit keeps the pair's dVT sigma near 0.18 mV
xmn1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2a n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2b n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2c n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2d n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2e n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2f n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2g n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2h n2 NG VPTAT VSS sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode on MN2 so that its drain stays still when VDD moves
* lvt with its gate on NG, leaving MN2 about 0.1 V of VDS
xmn2cas_a GPC NG n2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2cas_b GPC NG n2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* CTAT source MPC, driven by the forcing amplifier
xmpc_a s2 GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpc_b s2 GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpcc_a X GPC s2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpcc_b X GPC s2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* fixed summing copies into ROUT, a0 = 1 and b = 1
xmpa_a s3 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpa_b s3 GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpac_a VREF GPC s3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpac_b VREF GPC s3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* S4 is a port for TEST_SEL 110, which pulls it to VSS to take the b copy out of ROUT
* MPBC's gate stays on GPC: an lvt cascode held off at VSG = 0 still passes 9 % of b*IC
* at ff and 70 C
xmpb_a S4 GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpb_b S4 GC VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbc_a VREF GPC S4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmpbc_b VREF GPC S4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* gate line bypass
xcgp GP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcgpc GPC VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcng NG VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* string of 0.5 MOhm units, w=0.35 l=68
* R1 5 units, R3 2 units in parallel, R2 38 units, ROUT 18 units, one dummy at each end
* R3 at 0.25 MOhm: IC with X pulled to 1.98 V drops 26 mV on it, well under
* the 57 mV of dV at 0 C less 10 mV, so an overdriven CTAT branch can't starve the pair
xrdum1 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_1 VREF o1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_2 o1 o2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_3 o2 o3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_4 o3 o4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_5 o4 o5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_6 o5 o6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_7 o6 o7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_8 o7 o8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_9 o8 o9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_10 o9 o10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_11 o10 o11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_12 o11 o12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_13 o12 o13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_14 o13 o14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_15 o14 o15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_16 o15 o16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_17 o16 o17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrout_18 o17 VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr1_1 VPTAT p1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr1_2 p1 p2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr1_3 p2 p3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr1_4 p3 p4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr1_5 p4 VSUB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr3_1 VSUB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr3_2 VSUB VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_1 X c1 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_2 c1 c2 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_3 c2 c3 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_4 c3 c4 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_5 c4 c5 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_6 c5 c6 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_7 c6 c7 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_8 c7 c8 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_9 c8 c9 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_10 c9 c10 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_11 c10 c11 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_12 c11 c12 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_13 c12 c13 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_14 c13 c14 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_15 c14 c15 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_16 c15 c16 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_17 c16 c17 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_18 c17 c18 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_19 c18 c19 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_20 c19 c20 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_21 c20 c21 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_22 c21 c22 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_23 c22 c23 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_24 c23 c24 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_25 c24 c25 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_26 c25 c26 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_27 c26 c27 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_28 c27 c28 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_29 c28 c29 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_30 c29 c30 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_31 c30 c31 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_32 c31 c32 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_33 c32 c33 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_34 c33 c34 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_35 c34 c35 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_36 c35 c36 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_37 c36 c37 VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xr2_38 c37 VSUB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68
xrdum2 VSS VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=68

* drawn block: its wiring comes from extraction, so no cw_* loads here

.ends weyref_core
