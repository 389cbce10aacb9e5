* weyref bench fixture

* trim and test codes, default 1000000, 0111 and 000
.param tc_code=64 bias_code=7 test_code=0
vtc_code tc_code 0 {tc_code}
vbias_code bias_code 0 {bias_code}
vtest_code test_code 0 {test_code}

* supply through 1 Ohm, the deck sets vsup
rsup vsup vdd 1

xdut vdd 0 vref ibias test tc6 tc5 tc4 tc3 tc2 tc1 tc0 bt3 bt2 bt1 bt0 ts2 ts1 ts0 weyref

* static pins at the rail levels through 1 kOhm, so they follow a supply ramp
* each bit is taken from its code node, which a DC sweep or alter can step
btc6 tc6_rail 0 v = v(vdd) * (floor((v(tc_code) + 0.25) / 64) - 2 * floor((v(tc_code) + 0.25) / 128))
rtc6 tc6_rail tc6 1e3
btc5 tc5_rail 0 v = v(vdd) * (floor((v(tc_code) + 0.25) / 32) - 2 * floor((v(tc_code) + 0.25) / 64))
rtc5 tc5_rail tc5 1e3
btc4 tc4_rail 0 v = v(vdd) * (floor((v(tc_code) + 0.25) / 16) - 2 * floor((v(tc_code) + 0.25) / 32))
rtc4 tc4_rail tc4 1e3
btc3 tc3_rail 0 v = v(vdd) * (floor((v(tc_code) + 0.25) / 8) - 2 * floor((v(tc_code) + 0.25) / 16))
rtc3 tc3_rail tc3 1e3
btc2 tc2_rail 0 v = v(vdd) * (floor((v(tc_code) + 0.25) / 4) - 2 * floor((v(tc_code) + 0.25) / 8))
rtc2 tc2_rail tc2 1e3
btc1 tc1_rail 0 v = v(vdd) * (floor((v(tc_code) + 0.25) / 2) - 2 * floor((v(tc_code) + 0.25) / 4))
rtc1 tc1_rail tc1 1e3
btc0 tc0_rail 0 v = v(vdd) * (floor((v(tc_code) + 0.25) / 1) - 2 * floor((v(tc_code) + 0.25) / 2))
rtc0 tc0_rail tc0 1e3
bbt3 bt3_rail 0 v = v(vdd) * (floor((v(bias_code) + 0.25) / 8) - 2 * floor((v(bias_code) + 0.25) / 16))
rbt3 bt3_rail bt3 1e3
bbt2 bt2_rail 0 v = v(vdd) * (floor((v(bias_code) + 0.25) / 4) - 2 * floor((v(bias_code) + 0.25) / 8))
rbt2 bt2_rail bt2 1e3
bbt1 bt1_rail 0 v = v(vdd) * (floor((v(bias_code) + 0.25) / 2) - 2 * floor((v(bias_code) + 0.25) / 4))
rbt1 bt1_rail bt1 1e3
bbt0 bt0_rail 0 v = v(vdd) * (floor((v(bias_code) + 0.25) / 1) - 2 * floor((v(bias_code) + 0.25) / 2))
rbt0 bt0_rail bt0 1e3
bts2 ts2_rail 0 v = v(vdd) * (floor((v(test_code) + 0.25) / 4) - 2 * floor((v(test_code) + 0.25) / 8))
rts2 ts2_rail ts2 1e3
bts1 ts1_rail 0 v = v(vdd) * (floor((v(test_code) + 0.25) / 2) - 2 * floor((v(test_code) + 0.25) / 4))
rts1 ts1_rail ts1 1e3
bts0 ts0_rail 0 v = v(vdd) * (floor((v(test_code) + 0.25) / 1) - 2 * floor((v(test_code) + 0.25) / 2))
rts0 ts0_rail ts0 1e3

* 2 pF NMOS gate on VREF, 225 um2 of gate oxide
xvrefload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* next stage of IBIAS, a grounded NMOS diode behind an ammeter
vibias ibias ibias_meter 0
xibiasload ibias_meter ibias_meter 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* meter on TEST
rmeter test 0 10e9

* operating point hints; the kit's behavioural res_xhigh_po can otherwise
* land a DC solve on a false point with hundreds of microamperes
.nodeset v(xdut.gp)={vdd-0.4} v(xdut.gpc)={vdd-0.8} v(xdut.gc)={vdd-0.42}
.nodeset v(xdut.ng)=0.43 v(xdut.x)=0.58 v(xdut.vbe)=0.58 v(vref)=0.51
.nodeset v(xdut.vsub)=0.0125 v(xdut.vptat)=0.063

* string nodes along their DC slope
.nodeset v(xdut.xcore.c1)=0.5651 v(xdut.xcore.c2)=0.5501 v(xdut.xcore.c3)=0.5352 v(xdut.xcore.c4)=0.5203 v(xdut.xcore.c5)=0.5053 v(xdut.xcore.c6)=0.4904
.nodeset v(xdut.xcore.c7)=0.4755 v(xdut.xcore.c8)=0.4605 v(xdut.xcore.c9)=0.4456 v(xdut.xcore.c10)=0.4307 v(xdut.xcore.c11)=0.4157 v(xdut.xcore.c12)=0.4008
.nodeset v(xdut.xcore.c13)=0.3859 v(xdut.xcore.c14)=0.3709 v(xdut.xcore.c15)=0.3560 v(xdut.xcore.c16)=0.3411 v(xdut.xcore.c17)=0.3261 v(xdut.xcore.c18)=0.3112
.nodeset v(xdut.xcore.c19)=0.2962 v(xdut.xcore.c20)=0.2813 v(xdut.xcore.c21)=0.2664 v(xdut.xcore.c22)=0.2514 v(xdut.xcore.c23)=0.2365 v(xdut.xcore.c24)=0.2216
.nodeset v(xdut.xcore.c25)=0.2066 v(xdut.xcore.c26)=0.1917 v(xdut.xcore.c27)=0.1768 v(xdut.xcore.c28)=0.1618 v(xdut.xcore.c29)=0.1469 v(xdut.xcore.c30)=0.1320
.nodeset v(xdut.xcore.c31)=0.1170 v(xdut.xcore.c32)=0.1021 v(xdut.xcore.c33)=0.0872 v(xdut.xcore.c34)=0.0722 v(xdut.xcore.c35)=0.0573 v(xdut.xcore.c36)=0.0424
.nodeset v(xdut.xcore.c37)=0.0274 v(xdut.xcore.o1)=0.4817 v(xdut.xcore.o2)=0.4533 v(xdut.xcore.o3)=0.4250 v(xdut.xcore.o4)=0.3967 v(xdut.xcore.o5)=0.3683
.nodeset v(xdut.xcore.o6)=0.3400 v(xdut.xcore.o7)=0.3117 v(xdut.xcore.o8)=0.2833 v(xdut.xcore.o9)=0.2550 v(xdut.xcore.o10)=0.2267 v(xdut.xcore.o11)=0.1983
.nodeset v(xdut.xcore.o12)=0.1700 v(xdut.xcore.o13)=0.1417 v(xdut.xcore.o14)=0.1133 v(xdut.xcore.o15)=0.0850 v(xdut.xcore.o16)=0.0567 v(xdut.xcore.o17)=0.0283
.nodeset v(xdut.xcore.p1)=0.0529 v(xdut.xcore.p2)=0.0428 v(xdut.xcore.p3)=0.0327 v(xdut.xcore.p4)=0.0226 v(xdut.xtestmux.vbe_1)=0.58 v(xdut.xtestmux.vbe_2)=0.58
.nodeset v(xdut.xtestmux.vbe_3)=0.58 v(xdut.xtestmux.vbe_4)=0.58 v(xdut.xtestmux.vbe_s)=0.58 v(xdut.xtestmux.vsub_1)=0.0125 v(xdut.xtestmux.vsub_2)=0.0125 v(xdut.xtestmux.vsub_3)=0.0125
.nodeset v(xdut.xtestmux.vsub_4)=0.0125 v(xdut.xtestmux.vsub_s)=0.0125 v(xdut.xtestmux.vptat_1)=0.063 v(xdut.xtestmux.vptat_2)=0.063 v(xdut.xtestmux.vptat_3)=0.063 v(xdut.xtestmux.vptat_4)=0.063
.nodeset v(xdut.xtestmux.vptat_s)=0.063 v(xdut.xtestmux.vref_1)=0.51 v(xdut.xtestmux.vref_2)=0.51 v(xdut.xtestmux.vref_3)=0.51 v(xdut.xtestmux.vref_4)=0.51 v(xdut.xtestmux.vref_s)=0.51
