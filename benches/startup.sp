* weyref start-up from supply ramps
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
* gear, because trapezoidal integration leaves the settled record alternating from step to step
* 10 us maximum step: with 20 us a Newton step at the core's turn-on after the fast ramp
* jumped to a false point of the string resistors at ss_cold (X near -470 V)
.options method=gear
.param tramp=10m
* the ramp is written as ten collinear segments so that each corner is a breakpoint; in one
* unbroken 10 us segment a 0.4 us step at ss, 0 C and 1.98 V landed on a false point of the
* string resistors (VSUB near 2.8 kV, VREF 2.07 V)
vsup vsup 0 pwl(0 0 {1*tramp/10} {1*vdd/10} {2*tramp/10} {2*vdd/10} {3*tramp/10} {3*vdd/10} {4*tramp/10} {4*vdd/10} {5*tramp/10} {5*vdd/10} {6*tramp/10} {6*vdd/10} {7*tramp/10} {7*vdd/10} {8*tramp/10} {8*vdd/10} {9*tramp/10} {9*vdd/10} {10*tramp/10} {10*vdd/10})

.control
* run the 10 ms ramp to 30 ms after its end
save vref i(vsup) i(vibias) @m.xdut.xstartup.xmi2.msky130_fd_pr__pfet_01v8[id]
tran 2u 40m 0 10u
wrdata startup_10ms.txt v(vref) i(vibias) i(vsup) @m.xdut.xstartup.xmi2.msky130_fd_pr__pfet_01v8[id]
destroy all

* run the 10 us ramp to 30 ms after its end
alterparam tramp=10u
reset
save vref i(vsup) i(vibias)
tran 2u 30.01m 0 10u
wrdata startup_10us.txt v(vref) i(vibias) i(vsup)
destroy all
.endc
.end
