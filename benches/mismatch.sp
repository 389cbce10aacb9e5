* weyref untrimmed VREF under mismatch
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
vsup vsup 0 {vdd}

.control
save vref i(vsup)
op
let idd = -i(vsup)
echo "op_idd_na = $&idd"
if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "error: operating point outside the conducting window"
  quit 1
end
echo "vref_v = $&v(vref)"
.endc
.end
