* weyref supply rejection at 10 Hz
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear

* DC and AC levels for the rejection, a ramp from zero for a point solved again
* gear, because trapezoidal steps ring after the ramp and keep VREF moving by tens of uV
* the ramp rises in ten 10 us segments, as in the start-up bench: one 100 us segment ended on
* false states (string nodes at kV) under mismatch
vsup vsup 0 dc {vdd} ac 1 pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})
.end
