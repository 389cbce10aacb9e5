* weyref IBIAS compliance over the output range
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear

* supply ramp from zero in ten 10 us segments, as in the start-up bench: one 100 us segment ended
* on false states (string nodes at kV) under mismatch
vsup vsup 0 dc {vdd} pwl(0 0 10u {0.1*vdd} 20u {0.2*vdd} 30u {0.3*vdd} 40u {0.4*vdd} 50u {0.5*vdd} 60u {0.6*vdd} 70u {0.7*vdd} 80u {0.8*vdd} 90u {0.9*vdd} 100u {vdd})

* holding source on the IBIAS node, left open for the load point
vhold hold 0 dc 0 pwl(0 0 100u 0)
rhold hold ibias_meter 1e15

.control
save vref vsup hold ibias_meter i(vsup) i(vibias)

* take IBIAS into its own load
op
let idd = -i(vsup)
let load_vref = v(vref)
let load_idd = idd
let load_ibias = i(vibias)
let load_voltage = v(ibias_meter)
let resolved = 0
set supply = "$&v(vsup)"

* solve a false point again from a supply ramp
if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "false DC point with the load alone (VREF $&load_vref V, supply $&load_idd A); solving it from a supply ramp"
  destroy all
  tran 10u 40m 0 10u
  meas tran vref_early find v(vref) at=36m
  meas tran vref_late find v(vref) at=40m
  meas tran idd_late find i(vsup) at=40m
  meas tran ibias_late find i(vibias) at=40m
  meas tran voltage_late find v(ibias_meter) at=40m
  let load_vref = vref_late
  let load_idd = -idd_late
  let load_ibias = ibias_late
  let load_voltage = voltage_late
  let load_drift = vref_late - vref_early
  let resolved = 1
end
echo "load_vref = $&load_vref" > compliance_load.txt
echo "load_idd = $&load_idd" >> compliance_load.txt
echo "load_ibias = $&load_ibias" >> compliance_load.txt
echo "load_voltage = $&load_voltage" >> compliance_load.txt
echo "resolved = $&resolved" >> compliance_load.txt
if resolved > 0.5
  echo "load_vref_drift = $&load_drift" >> compliance_load.txt
end

* build the staircase after a supply ramp: the load voltage up to 20 ms, then
* 23 levels from 0.2 V to VDD - 0.5 V, each 50 us behind a 1 us edge
* The ramp sets the start, so the staircase never rests on a DC solve.
let step = ($supply - 0.7) / 22
set load = "$&load_voltage"
set points = ( 0 0 100u $load 20m $load )
let k = 0
while k < 23
  let level = 0.2 + k * step
  let edge = 20e-3 + k * 50e-6 + 1e-6
  let held = 20e-3 + (k + 1) * 50e-6
  set points = ( $points $&edge $&level $&held $&level )
  let k = k + 1
end
echo "IBIAS load at $load V, held from 0.2 V in steps of $&step V"
destroy all

* step the held node through 1 Ohm
alter rhold = 1
alter vsup dc = 0
alter @vhold[pwl] = [ $points ]
tran 10u 21.15m 0 10u
wrdata compliance.txt v(hold) v(vref) i(vsup) i(vibias) v(ibias_meter) v(vsup)
.endc
.end
