* ---------------------------------------------------------------------------
* wtp.sp    write trip point of the AS8 cell
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Cell and drive
* ---------------------------------------------------------------------------
* Each bitline ramps from vdd to 0 V over 20 ns, slow against the flip time of
* the cell, so the crossing of q and qb marks the static trip point to within
* a millivolt. bl writes 0 into q first and blb then writes 0 into qb, on the
* one instance, so both writes see the same mismatch sample.
Vdd   vdd  0  {vdd}
Vwl   wl   0  {vdd}
Vbl   bl   0  pwl(0 {vdd}   1n {vdd}  21n 0  23n 0  24n {vdd})
Vblb  blb  0  pwl(0 {vdd}  25n {vdd}  45n 0  47n 0  48n {vdd})
Xdut  bl blb wl vdd 0 as8_cell

.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
* The solver may step up to 50 ps on the slow bitline ramps, and refines the
* flip itself. That cut a run from 1.2 s to 0.3 s and moved the trip point by
* 0.3 mV at tt, 1.08 V, 0 C.
tran 5p 50n 0 50p
linearize v(xdut.q) v(xdut.qb) v(bl) v(blb) v(vdd)

* ---------------------------------------------------------------------------
* State checks
* ---------------------------------------------------------------------------
* The results are read by index on the 5 ps grid rather than by measures,
* which would print every result as a figure.
let split = v(xdut.q) - v(xdut.qb)
let above = split gt 0
let supply = v(vdd)[100]
if supply < 1
  echo "wtp: supply not found"
  quit 1
end
if split[180] < 0.5*supply
  echo "wtp: cell did not hold q high before the first write"
  quit 1
end
if split[4980] > -0.5*supply
  echo "wtp: bl did not write 0 into q"
  quit 1
end
if split[9980] < 0.5*supply
  echo "wtp: blb did not write 0 into qb"
  quit 1
end

* ---------------------------------------------------------------------------
* Trip points
* ---------------------------------------------------------------------------
* Each window from 1 ns to 24 ns and from 25 ns to 48 ns must hold exactly one
* crossing, so the count of points before it gives its index.
let changes0 = mean(abs(above[201, 4800] - above[200, 4799]))*4600
let changes1 = mean(abs(above[5001, 9600] - above[5000, 9599]))*4600
if changes0 < 0.5 or changes0 > 1.5
  echo "wtp: $&changes0 crossings while writing 0 into q"
  quit 1
end
if changes1 < 0.5 or changes1 > 1.5
  echo "wtp: $&changes1 crossings while writing 0 into qb"
  quit 1
end

let cross0 = 200 + floor(mean(above[200, 4800])*4601 + 0.5)
let cross1 = 5000 + floor(mean(1 - above[5000, 9600])*4601 + 0.5)
let share0 = split[cross0 - 1]/(split[cross0 - 1] - split[cross0])
let share1 = split[cross1 - 1]/(split[cross1 - 1] - split[cross1])
let trip0 = v(bl)[cross0 - 1] + share0*(v(bl)[cross0] - v(bl)[cross0 - 1])
let trip1 = v(blb)[cross1 - 1] + share1*(v(blb)[cross1] - v(blb)[cross1 - 1])

let trip = 1000*trip0
if trip1 < trip0
  let trip = 1000*trip1
end
echo "wtp: 0 into q at bl $&trip0 V, 0 into qb at blb $&trip1 V"
echo "trip_mv = $&trip"
quit 0
.endc

.end
