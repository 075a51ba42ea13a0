* ---------------------------------------------------------------------------
* latch_delay.sp    amplifier output to dout delay of the output latch
* ---------------------------------------------------------------------------

* amplifier output edge
.param t_edge = 50p

* supply ramp, then outb sets dout low before a read of 1 and out sets it
* high before a read of 0
Vdd    vdd   0  PWL(0 0 2n {vdd})
Vout   out   0  PWL(0 0 7n 0 {7n + t_edge} {vdd} 9n {vdd} {9n + t_edge} 0)
Voutb  outb  0  PWL(0 0 3n 0 {3n + t_edge} {vdd} 5n {vdd} {5n + t_edge} 0
+                   11n 0 {11n + t_edge} {vdd} 13n {vdd} {13n + t_edge} 0)
Xdut   out outb dout vdd 0 output_latch

* twice the datasheet's dout load
Cpins  dout  0  4f
Cload  dout  0  10f

.tran 2p 15n

.control
save v(out) v(outb) v(dout) v(vdd)
run
let supply = v(vdd)[length(time) - 1]

* each read starts from the opposite state
meas tran before_one FIND v(dout) AT=6.9n
meas tran before_zero FIND v(dout) AT=10.9n
if before_one > 0.1 * supply
  echo "latch_delay: dout not low before the read of 1"
  quit 1
end
if before_zero < 0.9 * supply
  echo "latch_delay: dout not high before the read of 0"
  quit 1
end

* A failed measure keeps its start value of -1, and the run then ends with
* an error so that no figure is printed.
let one = -1
let zero = -1
meas tran one TRIG v(out) VAL=$&supply/2 TD=6n RISE=1 TARG v(dout) VAL=$&supply/2 TD=6n RISE=1
meas tran zero TRIG v(outb) VAL=$&supply/2 TD=10n RISE=1 TARG v(dout) VAL=$&supply/2 TD=10n FALL=1
if (one lt 0) | (zero lt 0)
  echo "latch_delay: an edge of out, outb or dout is missing"
  quit 1
end
let one_ns = one * 1e9
let zero_ns = zero * 1e9
let delay_ns = max(one_ns, zero_ns)

echo "one_ns = $&one_ns"
echo "zero_ns = $&zero_ns"
echo "delay_ns = $&delay_ns"
.endc
.end
