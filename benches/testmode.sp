* weyref test modes with pad and meter on TEST
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear
* gear, because trapezoidal steps make the tester current through 1 Ohm into the
* 50 pF pad alternate by 8 % from one time step to the next

* DC level for the code readings, a ramp from zero for the selects
vsup vsup 0 dc {vdd} pwl(0 0 100u {vdd})

* pad and tester capacitance, the meter is in the fixture
cpad test 0 50p

* tester source that holds TEST at the load voltage in the IBIAS mode
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vtester tester_node 0 0.5
stester test tester_node tester_on 0 tester_switch

* select schedule: case k selects code k/2 at 15 ms + 8 ms * k and holds it for 6 ms,
* from 111 for code 000 and from 000 for every other code; in the last 10 us before each
* select the pad is pre-charged to 0 V for even k and to VDD for odd k through 100 Ohm
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
bprecharge precharge_node 0 v = v(precharge_level) * v(vdd)
sprecharge test precharge_node precharge_on 0 precharge_switch
vprecharge_on precharge_on 0 dc 0 pwl(0 0 14.99m 0 14.990001m 1 14.999999m 1 15m 0
+ 22.99m 0 22.990001m 1 22.999999m 1 23m 0 30.99m 0 30.990001m 1 30.999999m 1 31m 0
+ 38.99m 0 38.990001m 1 38.999999m 1 39m 0 46.99m 0 46.990001m 1 46.999999m 1 47m 0
+ 54.99m 0 54.990001m 1 54.999999m 1 55m 0 62.99m 0 62.990001m 1 62.999999m 1 63m 0
+ 70.99m 0 70.990001m 1 70.999999m 1 71m 0 78.99m 0 78.990001m 1 78.999999m 1 79m 0
+ 86.99m 0 86.990001m 1 86.999999m 1 87m 0 94.99m 0 94.990001m 1 94.999999m 1 95m 0
+ 102.99m 0 102.990001m 1 102.999999m 1 103m 0 110.99m 0 110.990001m 1 110.999999m 1
+ 111m 0 118.99m 0 118.990001m 1 118.999999m 1 119m 0 126.99m 0 126.990001m 1
+ 126.999999m 1 127m 0 134.99m 0 134.990001m 1 134.999999m 1 135m 0)
vprecharge_level precharge_level 0 dc 0 pwl(0 0 21m 0 21.000001m 1 29m 1 29.000001m 0
+ 37m 0 37.000001m 1 45m 1 45.000001m 0 53m 0 53.000001m 1 61m 1 61.000001m 0 69m 0
+ 69.000001m 1 77m 1 77.000001m 0 85m 0 85.000001m 1 93m 1 93.000001m 0 101m 0
+ 101.000001m 1 109m 1 109.000001m 0 117m 0 117.000001m 1 125m 1 125.000001m 0 133m 0
+ 133.000001m 1)
vtester_on tester_on 0 dc 0 pwl(0 0 95m 0 95.000001m 1 101m 1 101.000001m 0 103m 0
+ 103.000001m 1 109m 1 109.000001m 0)

.control
save vref ibias test i(vsup) i(vibias) i(vtester) xdut.vbe xdut.vsub xdut.vptat

* read every code at DC
foreach code 0 1 2 3 4 5 6 7
  alter vtest_code dc = $code
  if $code = 5
    alter vtester_on dc = 1
  else
    alter vtester_on dc = 0
  end
  op
  let idd = -i(vsup)
  if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
    echo "error: operating point at test code $code outside the conducting window"
    quit 1
  end
  if $code = 0
    let load = v(ibias)
    alter vtester dc = $&load
  end
  echo "code$code vref $&v(vref) test $&v(test) ibias $&i(vibias) tester $&i(vtester) vbe $&v(xdut.vbe) vsub $&v(xdut.vsub) vptat $&v(xdut.vptat)"
  wrdata testmode_code$code v(vref) v(test) i(vibias) i(vtester) v(xdut.vbe) v(xdut.vsub) v(xdut.vptat)
  destroy all
end

* run every select in one transient from a supply ramp, so that no false operating
* point can start it
alter vsup dc = 0
alter vtester_on dc = 0
alter vtest_code dc = 7
alter @vtest_code[pwl] = [ 0 7 0.015 7 0.015000001 0 0.021 0 0.021000001 7 0.023 7 0.023000001 0 0.029 0 0.029000001 0 0.031 0 0.031000001 1 0.037 1 0.037000001 0 0.039 0 0.039000001 1 0.045 1 0.045000001 0 0.047 0 0.047000001 2 0.053 2 0.053000001 0 0.055 0 0.055000001 2 0.061 2 0.061000001 0 0.063 0 0.063000001 3 0.069 3 0.069000001 0 0.071 0 0.071000001 3 0.077 3 0.077000001 0 0.079 0 0.079000001 4 0.085 4 0.085000001 0 0.087 0 0.087000001 4 0.093 4 0.093000001 0 0.095 0 0.095000001 5 0.101 5 0.101000001 0 0.103 0 0.103000001 5 0.109 5 0.109000001 0 0.111 0 0.111000001 6 0.117 6 0.117000001 0 0.119 0 0.119000001 6 0.125 6 0.125000001 0 0.127 0 0.127000001 7 0.133 7 0.133000001 0 0.135 0 0.135000001 7 ]
* a step across a switching edge can land the kit's behavioural resistors on a false
* solution with string nodes at kV; run again once with another maximum step if it does
set solved = 0
foreach max_step 50e-6 40e-6
  tran 10u 141m 0 $max_step
  let last_time = time[length(time) - 1]
  if last_time < 0.141
    echo "error: the selects stopped at $&last_time s"
    quit 1
  end
  let low = vecmin(v(vref)) gt -0.2 and vecmin(v(test)) gt -0.2 and vecmin(v(xdut.vbe)) gt -0.2 and vecmin(v(xdut.vsub)) gt -0.2 and vecmin(v(xdut.vptat)) gt -0.2
  let high = vecmax(v(vref)) lt 2.2 and vecmax(v(test)) lt 2.2 and vecmax(v(xdut.vbe)) lt 2.2 and vecmax(v(xdut.vsub)) lt 2.2 and vecmax(v(xdut.vptat)) lt 2.2
  if low and high
    set solved = 1
    break
  end
  echo "false transient solution with a maximum step of $max_step s"
  destroy all
end
if $solved = 0
  echo "error: every select run left the physical range"
  quit 1
end
wrdata testmode_select.txt v(vref) v(test) i(vtester) v(xdut.vbe) v(xdut.vsub) v(xdut.vptat)
.endc
.end
