* weyref VREF shift under digital-edge supply ripple
.include spice/weyref.spice
.include benches/dut.spi
* The shift is a rectified DC of a few uV under 100 mVpp.  At the default reltol of
* 1e-3 the residual of each Newton solve adds up over 1000 edges into a figure of 0.4
* to 1.4 mV that follows the step; reltol 1e-4 still read 0.11 mV.  At 1e-5 the figure
* stays within 0.01 mV for gear or trap and for trtol 7 or 50; trtol 50 lets the step
* grow between edges and saves about a third of the time.
* chgtol back at ngspice's default, because this deck starts from an operating point and
* takes no supply ramp, and the configuration's 0.1 fC more than doubled its run time
.options num_threads=1 reltol=1e-5 method=gear trtol=50 chgtol=1e-14

* 100 mVpp square about vdd, 1 MHz, 2 ns edges
vmean vsup ripple {vdd}
vripple ripple 0 dc 0 pulse(-0.05 0.05 0 2n 2n 498n 1u)

* replica of an IC copy, the core's unit pair on an ideal copy of GC and on the live VDD
* Drawn blocks' devices are renumbered on extraction, so the copy can't be probed in place.
egc_copy gc_copy 0 xdut.gc 0 1
vcopy_supply vdd copy_source 0
vcopy_drain copy_drain 0 {vdd - 0.5}
xcopy_a copy_drain gc_copy copy_source copy_source sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcopy_b copy_drain gc_copy copy_source copy_source sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
* MPC's current is read across R2, because the drawn core's devices can't be probed
save vref i(vmean) xdut.x xdut.vsub i(vcopy_supply)

* settle at the mean supply and check it conducts
op
let idd = -i(vmean)
echo "op_idd_na = $&idd"
if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "error: operating point outside the conducting window"
  quit 1
end
wrdata ripple_dc.txt v(vref) v(xdut.x) v(xdut.vsub) i(vcopy_supply)
destroy all

* ripple for 500 us, 250 ns maximum step (two points a half period at the least)
tran 1n 500u 0 250n
wrdata ripple.txt v(vref) v(xdut.x) v(xdut.vsub) i(vcopy_supply)
.endc
.end
