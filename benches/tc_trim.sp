* weyref VREF at every TC code
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear

* DC level for the sweep, a ramp from zero for a point solved again
* the ramp rises in ten 10 us segments and the re-solve steps at most 10 us, as in the start-up bench:
* one 100 us segment with 20 us steps ended on false states (string nodes at kV) under mismatch
* gear, because trapezoidal steps ring after the ramp and keep VREF moving by tens of uV
vsup vsup 0 dc {vdd} pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})

.control
save vref i(vsup) xdut.vsub xdut.vptat

* step the code from 0 to 127
dc vtc_code 0 127 1
let idd = -i(vsup)
wrdata tc_trim.txt v(vref) idd v(xdut.vsub) v(xdut.vptat)
let sweep_vref = v(vref)
let sweep_idd = idd
echo "swept" > tc_trim_ramps.txt

* solve each false point again from a supply ramp
* the loop keeps its count in a shell variable, since each tran makes a new current plot
let code = 0
while code < 128
  let vref_point = sweep_vref[code]
  let idd_point = sweep_idd[code]
  if vref_point < 0.3 or vref_point > 0.7 or idd_point < 50e-9 or idd_point > 600e-9
    set point = "$&code"
    echo "false point at code $point: VREF $&vref_point V, supply $&idd_point A"
    alter vtc_code dc = $point
    * start from a zero supply, since a transient begins at the operating point of the DC value
    alter vsup dc = 0
    tran 10u 40m 0 10u
    meas tran ramp_early find v(vref) at=36m
    meas tran ramp_vref find v(vref) at=40m
    meas tran ramp_idd find i(vsup) at=40m
    meas tran ramp_vsub find v(xdut.vsub) at=40m
    meas tran ramp_vptat find v(xdut.vptat) at=40m
    echo "$point $&ramp_vref $&ramp_early $&ramp_idd $&ramp_vsub $&ramp_vptat" >> tc_trim_ramps.txt
    setplot dc1
  end
  let code = code + 1
end
.endc
.end
