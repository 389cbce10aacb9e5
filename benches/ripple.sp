* weyref VREF shift under digital-edge supply ripple
.include spice/weyref.spice
.include benches/dut.spi
.options num_threads=1

* 100 mVpp square about vdd, 1 MHz, 2 ns edges
vmean vsup ripple {vdd}
vripple ripple 0 dc 0 pulse(-0.05 0.05 0 2n 2n 498n 1u)

.control
save vref i(vmean) @m.xdut.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]

* settle at the mean supply and check it conducts
op
let idd = -i(vmean)
echo "op_idd_na = $&idd"
if v(vref) < 0.3 or v(vref) > 0.7 or idd < 50e-9 or idd > 600e-9
  echo "error: operating point outside the conducting window"
  quit 1
end
wrdata ripple_dc.txt v(vref) @m.xdut.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
destroy all

* ripple for 500 us, 35 ns maximum step for about 26,000 points
tran 1n 500u 0 35n
wrdata ripple.txt v(vref) @m.xdut.xcore.xmpc.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
.end
