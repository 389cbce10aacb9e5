* weyref start-up from supply ramps
.include spice/weyref.spice
.include spice/weyref_core.spice
.include spice/weyref_ctat.spice
.include spice/weyref_tctrim.spice
.include spice/weyref_biastrim.spice
.include spice/weyref_startup.spice
.include spice/weyref_testmux.spice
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

* replica of the start-up on the live GP and NG, with meters on its supply and injector
* A drawn start-up's devices are renumbered, so its currents are read from a copy instead
egp_copy gp_copy 0 xdut.gp 0 1
eng_copy ng_copy 0 xdut.ng 0 1
vreplica_supply vdd replica_vdd 0
vreplica_inject replica_ng ng_copy 0
xreplica replica_vdd 0 gp_copy replica_ng weyref_startup

.control
* run the 10 ms ramp to 30 ms after its end
save vref i(vsup) i(vibias) i(vreplica_inject) i(vreplica_supply)
tran 2u 40m 0 10u
wrdata startup_10ms.txt v(vref) i(vibias) i(vsup) i(vreplica_inject) i(vreplica_supply)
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
