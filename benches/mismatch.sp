* weyref untrimmed VREF under mismatch
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear

* ramp from zero for every sample
* An operating point of the extracted blocks took gmin steps under mismatch, and their
* intermediate points overflowed the behavioural string's power law ("out of range for ^"),
* which voids the run, so each sample is solved from a supply ramp instead.
* the ramp rises in ten 10 us segments and the solve steps at most 10 us, as in the start-up
* bench: one 100 us segment with 20 us steps ended on false states (string nodes at kV)
* gear, because trapezoidal steps ring after the ramp and keep VREF moving by tens of uV
vsup vsup 0 pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})

.control
save vref i(vsup) xdut.vsub xdut.vptat
tran 10u 40m 0 10u
meas tran ramp_early find v(vref) at=36m
meas tran ramp_vref find v(vref) at=40m
meas tran ramp_idd find i(vsup) at=40m
let idd = -ramp_idd
let drift = abs(ramp_vref - ramp_early)
let idd_na = idd * 1e9
echo "ramp_idd_na = $&idd_na"
if ramp_vref < 0.3 or ramp_vref > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "error: the supply ramp ends outside the conducting window"
  quit 1
end
if drift > 5e-6
  echo "error: VREF still moves at the end of the supply ramp"
  quit 1
end
let vref_op = ramp_vref
echo "vref_v = $&vref_op"
.endc
.end
