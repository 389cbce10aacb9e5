* weyref supply current
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear
.param tramp=10u
* gear, ten collinear ramp segments and a 10 us maximum step, as in the start-up bench; with one
* 10 us segment and 20 us steps the ramp at sf and 27 C settled on a false point (VREF 1.80 V)
vsup vsup 0 pwl(0 0 {1*tramp/10} {1*vdd/10} {2*tramp/10} {2*vdd/10} {3*tramp/10} {3*vdd/10} {4*tramp/10} {4*vdd/10} {5*tramp/10} {5*vdd/10} {6*tramp/10} {6*vdd/10} {7*tramp/10} {7*vdd/10} {8*tramp/10} {8*vdd/10} {9*tramp/10} {9*vdd/10} {10*tramp/10} {10*vdd/10})

.control
save vref i(vsup) i(vibias)

* ramp from zero and settle
tran 2u 12m 0 10u
wrdata supply.txt v(vref) i(vibias) i(vsup)
.endc
.end
