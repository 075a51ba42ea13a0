* ---------------------------------------------------------------------------
* rsnm.sp    read static noise margin of the AS8 cell
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Cell in read
* ---------------------------------------------------------------------------
Vdd   vdd  0  {vdd}
Vwl   wl   0  {vdd}
Vbl   bl   0  {vdd}
Vblb  blb  0  {vdd}
Xdut  bl blb wl vdd 0 as8_cell

* ---------------------------------------------------------------------------
* Half-cell forcing
* ---------------------------------------------------------------------------
* The loop is opened by forcing one storage node at a time through a 1 mohm
* resistor, while the other forcing resistor is 1 Tohm. The forced node is
* held on the 45 degree line q - qb = w, so both half-cell curves come out on
* the same sweep of w and the side of the largest square in a lobe is their
* largest difference in q. The forced cell has one solution at every w, so
* no operating point of the bistable is trusted.
Vw    w    0  0
Bfq   fq   0  v = v(xdut.qb) + v(w)
Bfqb  fqb  0  v = v(xdut.q) - v(w)
Rfq   fq   xdut.q   1e12
Rfqb  fqb  xdut.qb  1e12

.control
* A 5 mV step is enough, because each lobe's widest gap lies where the gap is
* flat. It moved the figure by 0.04 mV from a 2 mV step at tt, 1.08 V, 0 C.
* right half, input q
alter rfq  = 1e-3
alter rfqb = 1e12
dc vw -1.3 1.3 5m
let qright = v(xdut.q)

* left half, input qb
alter rfq  = 1e12
alter rfqb = 1e-3
dc vw -1.3 1.3 5m
let qleft = v(xdut.q)
wrdata butterfly.txt dc1.qright qleft

* ---------------------------------------------------------------------------
* Lobes
* ---------------------------------------------------------------------------
* The curves must cross exactly three times, at the two stored states and the
* metastable point. The crossings are found by a scan of the gap rather than
* by measures, which would print every result as a figure.
let gap = dc1.qright - qleft
let size = abs(gap)
let above = gap gt 0
let points = length(gap)
let supply = v(vdd)[0]
let crossings = 0
let first = -1
let middle = -1
let last = -1
let i = 1
while i < points
  if above[i] ne above[i - 1]
    let crossings = crossings + 1
    if crossings eq 1
      let first = i
    end
    if crossings eq 2
      let middle = i
    end
    if crossings eq 3
      let last = i
    end
  end
  let i = i + 1
end
if supply < 1
  echo "rsnm: supply not found"
  quit 1
end
if crossings ne 3
  echo "rsnm: butterfly crosses $&crossings times, not three"
  quit 1
end

let lobe1 = vecmax(size[first, middle - 1])
let lobe2 = vecmax(size[middle, last - 1])
let snm = 1000*lobe1
if lobe2 < lobe1
  let snm = 1000*lobe2
end
echo "rsnm: lobes $&lobe1 V and $&lobe2 V"
echo "snm_mv = $&snm"
quit 0
.endc

.end
