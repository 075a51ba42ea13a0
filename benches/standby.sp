* ---------------------------------------------------------------------------
* standby.sp    idle supply current with the clock stopped
* ---------------------------------------------------------------------------

.include levels/array.sp
.include levels/brusram.sp

* supplies, one for each branch of the macro and one for the bench
Vreg   vdd_reg 0 PWL(0 0 2n {vdd})
Vper   vdd_per 0 PWL(0 0 2n {vdd})
Varr   vdd_arr 0 PWL(0 0 2n {vdd})
Vbench vbench  0 {vdd}

* inputs through kit buffers, clock low, trim at code 3
Xlow  low_pin  0      vbench 0 sg13g2_buf_1
Xhigh high_pin vbench vbench 0 sg13g2_buf_1

Xmacro low_pin low_pin low_pin
+ low_pin low_pin low_pin low_pin
+ low_pin low_pin low_pin low_pin low_pin low_pin low_pin low_pin
+ low_pin low_pin low_pin low_pin low_pin low_pin low_pin low_pin
+ high_pin high_pin low_pin
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15
+ vdd_reg vdd_per vdd_arr 0 brusram_core


* The current is averaged over the last 10 ns of a 40 ns run from the supply
* ramp, so no operating point can leave a latch at its metastable level.
.control
save i(vreg) i(vper) i(varr)
tran 100p 40n
meas tran reg avg i(vreg) from=30n to=40n
meas tran per avg i(vper) from=30n to=40n
meas tran arr avg i(varr) from=30n to=40n
let idd_array_ua = -arr * 1e6
let idd_periphery_ua = -(per + reg) * 1e6
let idd_ua = idd_array_ua + idd_periphery_ua
echo "idd_ua = $&idd_ua"
echo "idd_array_ua = $&idd_array_ua"
echo "idd_periphery_ua = $&idd_periphery_ua"
.endc
.end
