* weyref supply rejection at 10 Hz
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1
vsup vsup 0 dc {vdd} ac 1

.control
save vref i(vsup)

* check the operating point conducts
op
let idd = -i(vsup)
echo "op_vref = $&v(vref)"
echo "op_idd_na = $&idd"
if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "error: operating point outside the conducting window"
  quit 1
end

* take the rejection from VDD to VREF
ac lin 1 10 10
let psrr = -db(v(vref))
echo "psrr_10hz_db = $&psrr"
.endc
.end
