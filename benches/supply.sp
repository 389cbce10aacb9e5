* weyref supply current
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
vsup vsup 0 pwl(0 0 10u {vdd})

.control
save vref i(vsup) i(vibias)

* ramp from zero and settle
tran 2u 12m 0 20u
wrdata supply.txt v(vref) i(vibias) i(vsup)
.endc
.end
