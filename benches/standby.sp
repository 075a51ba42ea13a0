* ---------------------------------------------------------------------------
* standby.sp    idle supply current with the clock stopped
* ---------------------------------------------------------------------------

.include levels/column.sp
.include levels/array.sp
.include levels/brusram.sp

* supplies
Vmacro vdd    0 PWL(0 0 2n {vdd})
Vbench vbench 0 PWL(0 0 2n {vdd})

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
+ vdd 0 brusram

.options method=gear reltol=1e-3 klu

.control
save i(vmacro)
tran 100p 40n
meas tran idle avg i(vmacro) from=30n to=40n
let idd_ua = -idle * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
