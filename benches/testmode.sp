* weyref test modes with pad and meter on TEST
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
vsup vsup 0 {vdd}
.ic v(test)=0

* pad and tester capacitance, the meter is in the fixture
cpad test 0 50p

* tester source that holds TEST at the load voltage in the IBIAS mode
vtester tester_node 0 0.5
rtester test tester_node 1e15

.control
save vref ibias test i(vsup) i(vibias) i(vtester) xdut.vbe xdut.vsub xdut.vptat

* read every code at DC
foreach code 0 1 2 3 4 5 6 7
  alter vtest_code dc = $code
  if $code = 5
    alter rtester = 1
  else
    alter rtester = 1e15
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

* select VPTAT onto a discharged pad, then watch VREF recover
alter vtest_code dc = 3
alter rtester = 1e15
tran 1u 6m 0 5u
wrdata testmode_step.txt v(vref) v(test)
.endc
.end
