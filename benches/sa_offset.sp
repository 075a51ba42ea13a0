sa_offset
* ---------------------------------------------------------------------------
* sa_offset.sp    sense-amplifier input offset in the column
* ---------------------------------------------------------------------------

* The write driver is part of the bitline load. Configurations that list it
* as a cell drop this copy.
.include cells/write_driver.sp

.param split = 0

* ---------------------------------------------------------------------------
* Supply and stimulus
* ---------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vss    vss    0  0

* precharge released at 0.4 ns, sae fired at 1.2 ns, both through kit buffers
Vpre   pre_in 0  pwl(0 0  0.4n 0  0.45n {vdd})
Vsae   sae_in 0  pwl(0 0  1.2n 0  1.25n {vdd})
Xbpre  pre_n  pre_in vdd vss sg13g2_buf_4
Xbsae  sae    sae_in vdd vss sg13g2_buf_8

* The low side is pulled down by the split through 2 kohm after precharge
* is released, and the high side stays at vdd. The 0.6 ns before sae is
* about twelve time constants of 2 kohm on the bitline of about 25 fF, so the
* split has settled far below the 0.5 mV resolution.
Vbl    bl_in  0  pwl(0 {vdd}  0.5n {vdd}  0.6n {vdd - max(0, -split)})
Vblb   blb_in 0  pwl(0 {vdd}  0.5n {vdd}  0.6n {vdd - max(0, split)})
Rbl    bl_in  bl   2k
Rblb   blb_in blb  2k

* ---------------------------------------------------------------------------
* Column, write driver idle, output latch
* ---------------------------------------------------------------------------
Xcolumn bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+       pre_n sae out outb vdd vss column
Xwrite  bl blb vss vss vdd vss write_driver
Xset    q     out  qb vdd vss sg13g2_nor2_1
Xreset  qb    outb q  vdd vss sg13g2_nor2_2

* ---------------------------------------------------------------------------
* Bisection on the split
* ---------------------------------------------------------------------------
.control
* The bracket of 64 mV is about six sigma of the offset. Eight halvings give
* 0.5 mV, which is all that a 15 mV limit needs. The bracket is shifted by a
* quarter of the last step so that no probe falls on a zero split, where a
* matched latch can stay metastable.
let low  = -0.064 + 0.128 / 1024
let high =  0.064 + 0.128 / 1024

* The outputs are read on the last time point, 2 ns after sae. A probe that
* lands within microvolts of the offset can hang the latch for most of a
* nanosecond, so the window is long. Outputs still not at the rails are an
* error, never a decision.

* bracket, the top must read 1 and the bottom 0
alterparam split = $&high
reset
tran 10p 3.2n
let last = length(time) - 1
let rail = v(vdd)[last]
let one  = (v(out)[last] gt 0.8 * rail) and (v(outb)[last] lt 0.2 * rail)
set top = $&one
setplot const
destroy all

alterparam split = $&low
reset
tran 10p 3.2n
let last = length(time) - 1
let rail = v(vdd)[last]
let zero = (v(outb)[last] gt 0.8 * rail) and (v(out)[last] lt 0.2 * rail)
set bottom = $&zero
setplot const
destroy all

if $top = 0
  echo "sa_offset: no clean 1 at the top of the bracket"
  quit 1
end
if $bottom = 0
  echo "sa_offset: no clean 0 at the bottom of the bracket"
  quit 1
end

* bisection, 8 steps
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam split = $&middle
  reset
  tran 10p 3.2n
  let last = length(time) - 1
  let rail = v(vdd)[last]
  let one  = (v(out)[last] gt 0.8 * rail) and (v(outb)[last] lt 0.2 * rail)
  let zero = (v(outb)[last] gt 0.8 * rail) and (v(out)[last] lt 0.2 * rail)
  set won = $&one
  set lost = $&zero
  setplot const
  destroy all
  if $won = 1
    let high = middle
  else
    if $lost = 1
      let low = middle
    else
      echo "sa_offset: outputs unresolved"
      quit 1
    end
  end
  let step = step + 1
end

let offset = 1000 * (low + high) / 2
echo "offset_mv = $&offset"
quit 0
.endc

.end
