* ---------------------------------------------------------------------------
* latch_power_up.sp    output latch state after a supply ramp
* ---------------------------------------------------------------------------

* supply ramp and held amplifier outputs
Vdd    vdd   0  PWL(0 0 {ramp} {vdd})
Vout   out   0  0
Voutb  outb  0  0
Xdut   out outb dout vdd 0 output_latch

* twice the datasheet's dout load
Cpins  dout  0  4f
Cload  dout  0  10f

* The step is a fixed share of the ramp, so a 1 ms ramp costs no more than a
* 2 ns one. dout is read 20 ns after the ramp ends.
.tran {ramp/400} {ramp + 20n} 0 {ramp/400}

.control
save v(dout) v(vdd) v(xdut.q) v(xdut.qb)
run
let last = length(time) - 1
let supply = v(vdd)[last]
if supply < 0.9
  echo "latch_power_up: supply did not reach its level"
  quit 1
end
let dout_pct = 100 * v(dout)[last] / supply
let q_pct = 100 * v(xdut.q)[last] / supply
let qb_pct = 100 * v(xdut.qb)[last] / supply
let state_ok = (dout_pct gt 90) * (q_pct gt 90) * (qb_pct lt 10)

* time at which q and qb first stand half the supply apart, either way, as a
* share of the ramp
let apart = abs(v(xdut.q) - v(xdut.qb)) gt 0.5 * v(vdd)
let part = vecmin(time + 1 - apart)
let ramp_end = vecmin(time + 1 - (v(vdd) ge 0.999 * supply))
if part >= 1
  echo "latch_power_up: q and qb never parted"
  quit 1
end
let part_pct = 100 * part / ramp_end

echo "state_ok = $&state_ok"
echo "dout_pct = $&dout_pct"
echo "part_pct = $&part_pct"
.endc
.end
