* weyref supply rejection at 10 Hz
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear

* DC and AC levels for the rejection, a ramp from zero for a point solved again
* gear, because trapezoidal steps ring after the ramp and keep VREF moving by tens of uV
vsup vsup 0 dc {vdd} ac 1 pwl(0 0 100u {vdd})
.end
