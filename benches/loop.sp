* weyref forcing loop gain by double injection at X
.options num_threads=1
.param vac=1 iac=0
vsup vdd 0 dc {vdd}

* the reference with its X node opened between MPC and the amplifier input
xcore vdd 0 gp gpc gc ng xcore vsub vptat vref weyref_core
xctat vdd 0 gp gpc ng gc xamp vbe weyref_ctat
xstartup vdd 0 ng gpc weyref_startup
xtctrim vdd 0 gp gpc vref vdd 0 0 0 0 0 0 weyref_tctrim
xbiastrim vdd 0 gp gpc gc ibo 0 vdd vdd vdd weyref_biastrim
xtestmux vdd 0 vbe vsub vptat vref ibo ibias test 0 0 0 weyref_testmux
cw_x xcore 0 20f
cw_vbe vbe 0 20f
xvrefload 0 vref 0 0 sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58
xibiasload ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
rmeter test 0 10e9

* series voltage and shunt current injection
vinj xamp xcore dc 0 ac {vac}
iinj 0 xamp dc 0 ac {iac}
.nodeset v(gp)={vdd-0.4} v(gpc)={vdd-0.8} v(gc)={vdd-0.42} v(ng)=0.43 v(xcore)=0.58 v(vbe)=0.58 v(vref)=0.51 v(vsub)=0.0125 v(vptat)=0.063

.control
save xcore xamp vref i(vsup) i(vinj)

* check the operating point conducts
op
let idd = -i(vsup)
echo "op_idd_na = $&idd"
if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "error: operating point outside the conducting window"
  quit 1
end
destroy all

* inject a voltage
ac dec 20 1 100meg
wrdata loop_voltage.txt v(xcore) v(xamp)
destroy all

* inject a current
alterparam vac=0
alterparam iac=1
reset
ac dec 20 1 100meg
wrdata loop_current.txt i(vinj)
.endc
.end
