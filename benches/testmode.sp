* weyref test modes with pad and meter on TEST
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1 method=gear
* gear, because trapezoidal steps make the tester current through 1 Ohm into the
* 50 pF pad alternate by 8 % from one time step to the next

vsup vsup 0 {vdd}

* pad and tester capacitance, the meter is in the fixture
cpad test 0 50p

* tester source that holds TEST at the load voltage in the IBIAS mode
.model tester_switch sw vt=0.5 vh=0.1 ron=1 roff=1e15
vtester tester_node 0 0.5
vtester_on tester_on 0 0
stester test tester_node tester_on 0 tester_switch

* pad pre-charge to 0 V or VDD through 100 Ohm, from 1 us to 1 ns before the select
* every source starts at its DC value of the code 000 reading, so that each select run
* starts from that same checked operating point
.model precharge_switch sw vt=0.5 vh=0.1 ron=100 roff=1e15
vprecharge_level precharge_level 0 0
bprecharge precharge_node 0 v = v(precharge_level) * v(vdd)
vprecharge_on precharge_on 0 0
sprecharge test precharge_node precharge_on 0 precharge_switch

* probe of the b copy: holds S4 at VREF, so that MPBC has no VDS and passes nothing into ROUT
.model probe_switch sw vt=0.5 vh=0.1 ron=0.01 roff=1e15
eprobe probe_node 0 vref 0 1
vprobe_on probe_on 0 0
sprobe xdut.s4 probe_node probe_on 0 probe_switch

.control
save vref ibias test i(vsup) i(vibias) i(vtester) xdut.vbe xdut.vsub xdut.vptat xdut.s4 xdut.xtestmux.vref_sw

* read every code at DC
foreach code 0 1 2 3 4 5 6 7
  alter vtest_code dc = $code
  if $code = 5
    alter vtester_on dc = 1
  else
    alter vtester_on dc = 0
  end

  * code 110 takes b*IC out of ROUT, which leaves VREF near half its value
  if $code = 6
    set vref_low = 0.1
    set vref_high = 0.4
  else
    set vref_low = 0.3
    set vref_high = 0.7
  end
  op
  let idd = -i(vsup)
  if v(vref) < $vref_low or v(vref) > $vref_high or idd < 50e-9 or idd > 600e-9
    if $code = 0
      echo "error: operating point at test code 0 outside the conducting window"
      quit 1
    end

    * solve a false point again from the code 000 point, 20 ms after selecting the code
    echo "false point at test code $code: VREF $&v(vref) V, supply $&idd A, solved again from code 000"
    destroy all
    alter vtest_code dc = 0
    alter @vtest_code[pwl] = [ 0 0 11e-6 0 11.001e-6 $code ]
    tran 10u 20.011m 0 50u
    let last = length(time) - 1
    let idd = -i(vsup)
    let late = time ge 16.011e-3
    let drift = vecmax(abs(v(vref) - v(vref)[last]) * late)
    if time[last] < 20e-3 or v(vref)[0] < 0.3 or v(vref)[0] > 0.7 or idd[0] < 50e-9 or idd[0] > 600e-9
      echo "error: the run that solves test code $code again failed"
      quit 1
    end
    if v(vref)[last] < $vref_low or v(vref)[last] > $vref_high or idd[last] < 50e-9 or idd[last] > 600e-9 or drift > 5e-6
      echo "error: test code $code solved again is outside the conducting window or still moving"
      quit 1
    end
    let vref_end = v(vref)[last]
    let test_end = v(test)[last]
    let ibias_end = i(vibias)[last]
    let tester_end = i(vtester)[last]
    let vbe_end = v(xdut.vbe)[last]
    let vsub_end = v(xdut.vsub)[last]
    let vptat_end = v(xdut.vptat)[last]
    echo "code$code vref $&vref_end test $&test_end ibias $&ibias_end tester $&tester_end vbe $&vbe_end vsub $&vsub_end vptat $&vptat_end"
    echo "0 $&vref_end 0 $&test_end 0 $&ibias_end 0 $&tester_end 0 $&vbe_end 0 $&vsub_end 0 $&vptat_end" > testmode_code$code
  else
    if $code = 0
      let load = v(ibias)
      alter vtester dc = $&load
    end
    echo "code$code vref $&v(vref) test $&v(test) ibias $&i(vibias) tester $&i(vtester) vbe $&v(xdut.vbe) vsub $&v(xdut.vsub) vptat $&v(xdut.vptat)"
    wrdata testmode_code$code v(vref) v(test) i(vibias) i(vtester) v(xdut.vbe) v(xdut.vsub) v(xdut.vptat)
  end
  destroy all
end

* read VREF at 100 and 110 with S4 held at VREF, which leaves ROUT*a*IP alone
alter vprobe_on dc = 1
foreach code 4 6
  alter vtest_code dc = $code
  op
  let idd = -i(vsup)
  if v(vref) < 0.1 or v(vref) > 0.4 or idd < 50e-9 or idd > 600e-9
    echo "error: operating point at test code $code with S4 held at VREF outside the conducting window"
    quit 1
  end
  echo "code$code with S4 at VREF: vref $&v(vref) s4 $&v(xdut.s4)"
  wrdata testmode_probe$code v(vref) v(xdut.s4)
  destroy all
end
alter vprobe_on dc = 0

* select each code from off with the pad left at 0 V and at VDD
* code 000 is selected from 111, every other code from 000
let select_stop = 6.011e-3
foreach code 0 1 2 3 4 5 6 7
  if $code = 0
    let start = 7
  else
    let start = 0
  end
  alter vtest_code dc = $&start
  alter @vtest_code[pwl] = [ 0 $&start 11e-6 $&start 11.001e-6 $code ]
  alter @vprecharge_on[pwl] = [ 0 0 1e-6 0 1.001e-6 1 10.999e-6 1 11e-6 0 ]
  if $code = 5
    alter @vtester_on[pwl] = [ 0 0 11e-6 0 11.001e-6 1 ]
  else
    alter @vtester_on[pwl] = [ 0 0 1 0 ]
  end
  foreach level 0 1
    alter @vprecharge_level[pwl] = [ 0 0 0.5e-6 0 0.501e-6 $level ]

    * a step across a switching edge can land the kit's behavioural resistors on a
    * false solution with string nodes at kV; run again with another maximum step if so
    set solved = 0
    foreach max_step 50e-6 40e-6
      tran 10u $&select_stop 0 $max_step
      let idd = -i(vsup)
      if v(vref)[0] < 0.3 or v(vref)[0] > 0.7 or idd[0] < 50e-9 or idd[0] > 600e-9
        echo "error: start of the code $code select from pad level $level outside the conducting window"
        quit 1
      end
      let last_time = time[length(time) - 1]
      if last_time < select_stop
        echo "error: the code $code select from pad level $level stopped at $&last_time s"
        quit 1
      end
      let low = vecmin(v(vref)) gt -0.2 and vecmin(v(test)) gt -0.2 and vecmin(v(xdut.vbe)) gt -0.2 and vecmin(v(xdut.vsub)) gt -0.2 and vecmin(v(xdut.vptat)) gt -0.2
      let high = vecmax(v(vref)) lt 2.2 and vecmax(v(test)) lt 2.2 and vecmax(v(xdut.vbe)) lt 2.2 and vecmax(v(xdut.vsub)) lt 2.2 and vecmax(v(xdut.vptat)) lt 2.2
      if low and high
        set solved = 1
        break
      end
      echo "false transient solution of the code $code select from pad level $level with a maximum step of $max_step s"
      destroy all
    end
    if $solved = 0
      echo "error: every run of the code $code select from pad level $level left the physical range"
      quit 1
    end
    wrdata testmode_select{$code}_{$level} v(vref) v(test) i(vtester) v(xdut.vbe) v(xdut.vsub) v(xdut.vptat) v(xdut.xtestmux.vref_sw)
    destroy all
  end
end
.endc
.end
