* weyref start-up from supply ramps
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
.param tramp=10m
vsup vsup 0 pwl(0 0 {tramp} {vdd})

.control
save vref i(vsup) i(vibias) @m.xdut.xstartup.xmi.msky130_fd_pr__nfet_01v8[id]

* run the 10 ms ramp to 30 ms after its end
tran 2u 40m 0 20u
wrdata startup_10ms.txt v(vref) i(vibias) i(vsup) @m.xdut.xstartup.xmi.msky130_fd_pr__nfet_01v8[id]
destroy all

* run the 10 us ramp to 30 ms after its end
alterparam tramp=10u
reset
tran 2u 30.01m 0 20u
wrdata startup_10us.txt v(vref) i(vibias) i(vsup)
destroy all
.endc
.end
