* weyref TEST reading of VREF after a supply ramp
.include spice/weyref.spice
.include spice/weyref_core.spice
.include spice/weyref_ctat.spice
.include spice/weyref_tctrim.spice
.include spice/weyref_biastrim.spice
.include spice/weyref_startup.spice
.include spice/weyref_testmux.spice
.include benches/dut.spi
.options num_threads=1 method=gear
vsup vsup 0 pwl(0 0 10u {vdd})

* pad and tester capacitance, the meter is in the fixture
cpad test 0 50p

.control
save vref test i(vsup)

* select 100 before the ramp, then settle
alter vtest_code dc = 4
tran 2u 14m 0 20u
meas tran test_end avg v(test) from=13m to=14m
meas tran test_early avg v(test) from=11m to=12m
meas tran vref_end avg v(vref) from=13m to=14m
meas tran idd avg i(vsup) from=13m to=14m

* print the reading only when it has settled in the conducting window
let drift = abs(test_end - test_early) / test_end
let supply = -idd
let error_mv = abs(test_end - vref_end) * 1e3
echo "testmux: TEST $&test_end V, VREF $&vref_end V, error $&error_mv mV, supply $&supply A, drift $&drift over 2 ms"
if drift < 1e-3 & vref_end > 0.3 & vref_end < 0.7 & supply > 50e-9 & supply < 600e-9
  echo "test_vref_v = $&test_end"
else
  echo "testmux: TEST has not settled in the conducting window"
end
.endc
.end
