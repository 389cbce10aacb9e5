* weyref VREF at every TC code
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
vsup vsup 0 {vdd}

.control
save vref i(vsup)

* check the default code conducts
op
let idd = -i(vsup)
echo "op_idd_na = $&idd"
if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "error: operating point outside the conducting window"
  quit 1
end
destroy all

* step the code from 0 to 127
dc vtc_code 0 127 1
wrdata tc_trim.txt v(vref)
.endc
.end
