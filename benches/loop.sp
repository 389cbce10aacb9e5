* weyref forcing loop gain by double injection at X
.options num_threads=1 method=gear
.param vac=1 iac=0

* DC level for the loop gain, a ramp from zero for a point solved again
* gear, because trapezoidal steps ring after the ramp and keep VREF moving by tens of uV
* the ramp rises in ten 10 us segments, as in the start-up bench: one 100 us segment ended on
* false states (string nodes at kV) under mismatch
vsup vdd 0 dc {vdd} pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})

* the reference with its X node opened between MPC and the amplifier input
xcore vdd 0 gp gpc gc ng xcore vsub vptat vref s4 weyref_core
xctat vdd 0 gp gpc ng gc xamp vbe weyref_ctat
xstartup vdd 0 gp ng weyref_startup
xtctrim vdd 0 gp gpc vref vdd 0 0 0 0 0 0 weyref_tctrim
xbiastrim vdd 0 gp gpc gc ibo 0 vdd vdd vdd weyref_biastrim
xtestmux vdd 0 vbe vsub vptat vref s4 ibo ibias test 0 0 0 weyref_testmux
cw_x xcore 0 20f
cw_vbe vbe 0 20f
xvrefload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xibiasload ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
rmeter test 0 10e9

* series voltage and shunt current injection
vinj xamp xcore dc 0 ac {vac}
iinj 0 xamp dc 0 ac {iac}

* operating point hints for the first solve
.nodeset v(gp)={vdd-0.4} v(gpc)={vdd-0.8} v(gc)={vdd-0.42} v(ng)=0.43 v(xcore)=0.58 v(vbe)=0.58 v(vref)=0.51 v(vsub)=0.0125 v(vptat)=0.063
.nodeset v(xcore.c1)=0.5651 v(xcore.c2)=0.5501 v(xcore.c3)=0.5352 v(xcore.c4)=0.5203 v(xcore.c5)=0.5053 v(xcore.c6)=0.4904
.nodeset v(xcore.c7)=0.4755 v(xcore.c8)=0.4605 v(xcore.c9)=0.4456 v(xcore.c10)=0.4307 v(xcore.c11)=0.4157 v(xcore.c12)=0.4008
.nodeset v(xcore.c13)=0.3859 v(xcore.c14)=0.3709 v(xcore.c15)=0.3560 v(xcore.c16)=0.3411 v(xcore.c17)=0.3261 v(xcore.c18)=0.3112
.nodeset v(xcore.c19)=0.2962 v(xcore.c20)=0.2813 v(xcore.c21)=0.2664 v(xcore.c22)=0.2514 v(xcore.c23)=0.2365 v(xcore.c24)=0.2216
.nodeset v(xcore.c25)=0.2066 v(xcore.c26)=0.1917 v(xcore.c27)=0.1768 v(xcore.c28)=0.1618 v(xcore.c29)=0.1469 v(xcore.c30)=0.1320
.nodeset v(xcore.c31)=0.1170 v(xcore.c32)=0.1021 v(xcore.c33)=0.0872 v(xcore.c34)=0.0722 v(xcore.c35)=0.0573 v(xcore.c36)=0.0424
.nodeset v(xcore.c37)=0.0274 v(xcore.o1)=0.4817 v(xcore.o2)=0.4533 v(xcore.o3)=0.4250 v(xcore.o4)=0.3967 v(xcore.o5)=0.3683
.nodeset v(xcore.o6)=0.3400 v(xcore.o7)=0.3117 v(xcore.o8)=0.2833 v(xcore.o9)=0.2550 v(xcore.o10)=0.2267 v(xcore.o11)=0.1983
.nodeset v(xcore.o12)=0.1700 v(xcore.o13)=0.1417 v(xcore.o14)=0.1133 v(xcore.o15)=0.0850 v(xcore.o16)=0.0567 v(xcore.o17)=0.0283
.nodeset v(xcore.p1)=0.0529 v(xcore.p2)=0.0428 v(xcore.p3)=0.0327 v(xcore.p4)=0.0226 v(xtestmux.vbe_1)=0.58 v(xtestmux.vbe_2)=0.58
.nodeset v(xtestmux.vbe_3)=0.58 v(xtestmux.vbe_4)=0.58 v(xtestmux.vbe_s)=0.58 v(xtestmux.vsub_1)=0.0125 v(xtestmux.vsub_2)=0.0125 v(xtestmux.vsub_3)=0.0125
.nodeset v(xtestmux.vsub_4)=0.0125 v(xtestmux.vsub_s)=0.0125 v(xtestmux.vptat_1)=0.063 v(xtestmux.vptat_2)=0.063 v(xtestmux.vptat_3)=0.063 v(xtestmux.vptat_4)=0.063
.nodeset v(xtestmux.vptat_s)=0.063 v(xtestmux.vref_1)=0.51 v(xtestmux.vref_2)=0.51 v(xtestmux.vref_3)=0.51 v(xtestmux.vref_4)=0.51 v(xtestmux.vref_s)=0.51

.end
