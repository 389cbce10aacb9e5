* weyref start-up from supply ramps
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
* gear, because trapezoidal integration leaves the settled record alternating from step to step
.options method=gear
.param tramp=10m
vsup vsup 0 pwl(0 0 {tramp} {vdd})

.control
* run the 10 ms ramp to 30 ms after its end
save vref i(vsup) i(vibias) @m.xdut.xstartup.xmi2.msky130_fd_pr__pfet_01v8[id]
tran 2u 40m 0 20u
wrdata startup_10ms.txt v(vref) i(vibias) i(vsup) @m.xdut.xstartup.xmi2.msky130_fd_pr__pfet_01v8[id]
destroy all

* run the 10 us ramp to 30 ms after its end
alterparam tramp=10u
reset
save vref i(vsup) i(vibias)
tran 2u 30.01m 0 20u
wrdata startup_10us.txt v(vref) i(vibias) i(vsup)
destroy all
.endc
.end
