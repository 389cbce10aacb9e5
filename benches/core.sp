* weyref VREF on the drawn core
.include spice/weyref.spice
.include spice/weyref_ctat.spice
.include spice/weyref_tctrim.spice
.include spice/weyref_biastrim.spice
.include spice/weyref_startup.spice
.include spice/weyref_testmux.spice
.include benches/dut.spi
* gear, because trapezoidal steps tipped the string onto a false point of its behavioural
* resistor during the ramp (VREF 1.48 V, 0.96 mA at tt) once the cascodes were written as fingers
.options num_threads=1 method=gear

* ramp from zero in 10 us
vsup vsup 0 pwl(0 0 10u {vdd})

.control
save vref i(vsup)

* ramp from zero and settle
tran 2u 12m 0 20u
meas tran vref_end avg v(vref) from=11m to=12m
meas tran vref_early avg v(vref) from=9m to=10m
meas tran idd avg i(vsup) from=11m to=12m

* print VREF only when it has settled in the conducting window
let drift = abs(vref_end - vref_early) / vref_end
let supply = -idd
echo "core: VREF $&vref_end V, supply $&supply A, drift $&drift over 2 ms"
if drift < 1e-3 & vref_end > 0.3 & vref_end < 0.7 & supply > 50e-9 & supply < 600e-9
  echo "vref_v = $&vref_end"
else
  echo "core: VREF has not settled in the conducting window"
end
.endc
.end
