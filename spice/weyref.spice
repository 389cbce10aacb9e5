* weyref top

.subckt weyref VDD VSS VREF IBIAS TEST TC_TRIM6 TC_TRIM5 TC_TRIM4 TC_TRIM3 TC_TRIM2 TC_TRIM1 TC_TRIM0
+ BIAS_TRIM3 BIAS_TRIM2 BIAS_TRIM1 BIAS_TRIM0 TEST_SEL2 TEST_SEL1 TEST_SEL0

xcore VDD VSS GP GPC GC NG X VSUB VPTAT VREF S4 weyref_core
xctat VDD VSS GP GPC NG GC X VBE weyref_ctat
xstartup VDD VSS GP NG weyref_startup
xtctrim VDD VSS GP GPC VREF TC_TRIM6 TC_TRIM5 TC_TRIM4 TC_TRIM3 TC_TRIM2 TC_TRIM1 TC_TRIM0 weyref_tctrim
xbiastrim VDD VSS GP GPC GC IBO BIAS_TRIM3 BIAS_TRIM2 BIAS_TRIM1 BIAS_TRIM0 weyref_biastrim
xtestmux VDD VSS VBE VSUB VPTAT VREF S4 IBO IBIAS TEST TEST_SEL2 TEST_SEL1 TEST_SEL0 weyref_testmux

* wire loads between blocks
cw_gp GP VSS 20f
cw_gpc GPC VSS 20f
cw_gc GC VSS 20f
cw_ng NG VSS 20f
cw_x X VSS 20f
cw_vbe VBE VSS 20f
cw_vsub VSUB VSS 20f
cw_vptat VPTAT VSS 20f
cw_vref VREF VSS 20f
cw_s4 S4 VSS 20f
cw_ibo IBO VSS 20f
cw_ibias IBIAS VSS 20f
cw_test TEST VSS 20f

.ends weyref
