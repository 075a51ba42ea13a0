write_pull
* ---------------------------------------------------------------------------
* write_pull.sp    write driver pull on the extracted column's bitlines
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies and timing
* ---------------------------------------------------------------------------
* The column precharges during the supply ramp and again between the two
* writes. wen rises 1 ns after pre_n, on bitlines that float at vdd, first
* with d low (bl pulled) and then with d high (blb pulled).
.param t_ramp = 2n
.param t_edge = 50p
.csparam rail = {vdd}

Vdd     vdd     0  pwl(0 0 {t_ramp} {vdd})
Vss     vss     0  0
Vbench  vbench  0  {vdd}

Vpre    pre_in  0  pwl(0 0 3n 0 {3n + t_edge} {vdd} 6.3n {vdd} {6.3n + t_edge} 0 8n 0 {8n + t_edge} {vdd})
Vwen    wen_in  0  pwl(0 0 4n 0 {4n + t_edge} {vdd} 6n {vdd} {6n + t_edge} 0 9n 0 {9n + t_edge} {vdd})
Vd      d_in    0  pwl(0 0 6.5n 0 {6.5n + t_edge} {vdd})

Xbpre   pre_n   pre_in  vbench vss sg13g2_buf_2
Xbd     d       d_in    vbench vss sg13g2_buf_1

* wen driver
* Sized as the self-timing's wen inverter, and loaded by the enable gates of
* the other fifteen drivers, their extracted wen wiring (1.6 fF each) and
* the array's 8 fF control-wire estimate.
Xbwen   wen_n   wen_in  vbench vss sg13g2_inv_1
Xnwen   wen     wen_n   vss    vss sg13_lv_nmos w=2.00u l=0.13u   $ as the self-timing's driver
Xpwen   wen     wen_n   vdd    vdd sg13_lv_pmos w=4.00u l=0.13u   $ as the self-timing's driver
Xwen_n  vss     wen     vss    vss sg13_lv_nmos w=30.0u l=0.13u   $ 15 x 2 x 1.0u enable gates
Cwen    wen     vss     32f

* ---------------------------------------------------------------------------
* Column and driver
* ---------------------------------------------------------------------------
* Every wordline and sae stay low, so the bitlines carry the cells' access
* drains, the precharge and the open isolation devices, as in a write.
Xcolumn bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+       pre_n vss out outb vdd vss column
Xwrite  bl blb d wen vdd vss write_driver

* ---------------------------------------------------------------------------
* Pull time
* ---------------------------------------------------------------------------
.control
save v(vdd) v(wen) v(pre_n) v(bl) v(blb)
tran 10p 10.5n
rusage time

let last = length(time) - 1
if time[last] lt 10.49n
  echo "write_pull: the run stopped early"
  quit 1
end
let half = 0.5 * rail
let low = 0.1 * rail
let high = 0.9 * rail

* Each measure starts from -1, which no time can take, because a failed
* measure keeps its old value.
let wen_bl = -1
let wen_blb = -1
let bl_low = -1
let blb_low = -1
let bl_start = -1
let blb_start = -1
let bl_held = -1
let blb_held = -1
meas tran wen_bl when v(wen)=$&half rise=1 from=3.5n to=6n > /dev/null
meas tran wen_blb when v(wen)=$&half rise=1 from=8.5n to=10.5n > /dev/null
meas tran bl_start find v(bl) at=3.9n > /dev/null
meas tran blb_start find v(blb) at=8.9n > /dev/null
if (wen_bl lt 0) | (wen_blb lt 0) | (bl_start lt 0) | (blb_start lt 0)
  echo "write_pull: wen or a precharged bitline is missing"
  quit 1
end
meas tran bl_low when v(bl)=$&low fall=1 from=$&wen_bl to=6n > /dev/null
meas tran blb_low when v(blb)=$&low fall=1 from=$&wen_blb to=10.5n > /dev/null
meas tran blb_held min v(blb) from=$&wen_bl to=6n > /dev/null
meas tran bl_held min v(bl) from=$&wen_blb to=10.5n > /dev/null
if (bl_low lt 0) | (blb_low lt 0) | (blb_held lt 0) | (bl_held lt 0)
  echo "write_pull: a bitline did not reach 10% of vdd while wen was high"
  quit 1
end
if (bl_start lt high) | (blb_start lt high) | (blb_held lt high) | (bl_held lt high)
  echo "write_pull: a bitline was not held above 90% of vdd, bl $&bl_start and $&bl_held V, blb $&blb_start and $&blb_held V"
  quit 1
end

let pull_bl_ps = 1e12 * (bl_low - wen_bl)
let pull_blb_ps = 1e12 * (blb_low - wen_blb)
let pull_ps = pull_bl_ps + (pull_blb_ps - pull_bl_ps) * (pull_blb_ps gt pull_bl_ps)
echo "pull_bl_ps = $&pull_bl_ps"
echo "pull_blb_ps = $&pull_blb_ps"
echo "pull_ps = $&pull_ps"
.endc
.end
