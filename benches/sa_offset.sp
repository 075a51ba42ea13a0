sa_offset
* ---------------------------------------------------------------------------
* sa_offset.sp    sense-amplifier offset as the macro fires it
* ---------------------------------------------------------------------------

* Configurations that list these blocks as cells drop the copies.
.include cells/write_driver.sp
.include cells/self_timing.sp
.include cells/output_latch.sp

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* Clock high covers clk to the sae rise at ss with code 0. sae holds until
* precharge is on again, so each decision is read at the end of its cycle.
.param t_ramp  = 2n
.param t_first = 4n
.param t_high  = 3.4n
.param period  = 7n
.param t_edge  = 50p
.csparam t_first = {t_first}
.csparam t_high  = {t_high}
.csparam period  = {period}
.csparam rail    = {vdd}

* supply ramp
* Every latch starts from 0 V, because an operating point would leave the
* done latch and the output latch at their metastable levels.
Vdd     vdd     0  pwl(0 0  {t_ramp} {vdd})
Vss     vss     0  0

* bench buffers
* The kit buffers of the bench run from their own steady supply, and the
* ramp takes 2 ns. With a 1 ns ramp the solver stopped on the clock buffer in
* one mismatch sample at ff, and with the steady supply alone in one at tt.
Vbench  vbench  0  {vdd}

* ---------------------------------------------------------------------------
* Self-timing
* ---------------------------------------------------------------------------
* Reads at code 0. The bitlines float from wle to sae, so the code sets only
* how long they float.
Vclk    clk_in  0  pulse(0 {vdd} {t_first} {t_edge} {t_edge} {t_high - t_edge} {period})
Xbclk   clk     clk_in  vbench vss sg13g2_buf_2
Xtiming clk vdd vss vss vss vss wle rowen pre_n sae wen vdd vss self_timing

* decoder inputs on wle and rowen
Xwle_n  vss  wle    vss vss sg13_lv_nmos w=19.2u l=0.13u   $ 16 x 1.2u NAND3 top
Xwle_p  vdd  wle    vdd vdd sg13_lv_pmos w=6.4u  l=0.13u   $ 16 x 0.4u NAND3 pull-up
Xrow_n  vss  rowen  vss vss sg13_lv_nmos w=19.2u l=0.13u   $ 16 x 1.2u NAND3 middle
Xrow_p  vdd  rowen  vdd vdd sg13_lv_pmos w=32.0u l=0.13u   $ 16 x 2.0u NAND3 pull-up
Cwle    wle    vss  10f
Crowen  rowen  vss  10f

* ---------------------------------------------------------------------------
* Loads of the other fifteen columns
* ---------------------------------------------------------------------------
* Gate widths are those of the amplifier, precharge and write-driver
* schematics. Wiring is the redrawn column's extracted 2.81 fF on sae and
* 0.82 fF on pre_n per column, plus the array's 8 fF control wires. The
* column devices carry pre_layout=0 as in the extraction, because the kit's
* default adds its own overlap and fringe estimate on top of the wiring.
Xsae_p  vdd  sae    vdd vdd sg13_lv_pmos w=34.5u l=0.13u pre_layout=0  $ 15 x (2 x 1.0u isolation + 0.3u inverter)
Xsae_n  vss  sae    vss vss sg13_lv_nmos w=21.0u l=0.13u pre_layout=0  $ 15 x (1.2u tail + 0.2u inverter)
Xpre_p  vdd  pre_n  vdd vdd sg13_lv_pmos w=33.6u l=0.13u pre_layout=0  $ 16 x (2 x 0.8u + 0.5u)
Xwen_n  vss  wen    vss vss sg13_lv_nmos w=32.0u l=0.13u               $ 16 x 2 x 1.0u write-driver enable
Csae    sae   vss  50.2f
Cpre_n  pre_n vss  21.1f
Cwen    wen   vss  8f

* ---------------------------------------------------------------------------
* Split on the bitlines
* ---------------------------------------------------------------------------
* The column under test is precharged by the clock itself, and a PMOS on
* each bitline passes its source level until wle rises. The bitlines hold the
* source split from the clock edge to wle at every corner, and float as the
* detector fires sae. The figure is the split that the bitlines hold at sae.
Xbpre   pre_column clk  vbench vss sg13g2_buf_2
Xbcut   isolate    wle  vbench vss sg13g2_buf_1
Vbl     vdd  bl_source   dc 0
Vblb    vdd  blb_source  dc 0
Xpbl    bl   isolate bl_source  vdd sg13_lv_pmos w=1.50u l=0.13u   $ settles the bitline within the window
Xpblb   blb  isolate blb_source vdd sg13_lv_pmos w=1.50u l=0.13u   $ same as Xpbl

* ---------------------------------------------------------------------------
* Column, idle write driver, output latch
* ---------------------------------------------------------------------------
Xcolumn bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+       pre_column sae out outb vdd vss column
Xwrite  bl blb vss vss vdd vss write_driver
Xlatch  out outb dout vdd vss output_latch

* dout load of the macro benches
* Two flip-flop D inputs of about 2 fF each and 10 fF of wire, lumped.
Cload   dout    vss  14f

* ---------------------------------------------------------------------------
* Successive approximation on the split
* ---------------------------------------------------------------------------
.control
* Each clock cycle fires the amplifier once. The run pauses at the end of the
* cycle, the split of the next cycle is set from this one's decision, and the
* run goes on, so the whole search is one transient.
* The bracket of 96 mV is about seven sigma of the offset either way, and six
* probes leave a bracket of 1.5 mV, which adds 0.43 mV rms to each sample
* and 0.2% to the sigma. It is shifted by a quarter of the last step so that
* no probe falls on a zero split. A search that never
* decides one way has its offset outside the bracket and gives no figure.
let probes = 6
let low  = -0.048 + 0.096 / 256
let high =  0.048 + 0.096 / 256
let split_low  = -1
let split_high = 1
let half = rail / 2
let probe = 0
let value = (low + high) / 2
alter vblb dc = $&value
let finish = t_first + probes * period
let decide = t_first + period - 0.1e-9
stop when time = $&decide
tran 20p $&finish 0 80p

while probe lt probes
  let start  = t_first + probe * period
  let decide = start + period - 0.1e-9

  * sae pulse and isolation
  * Each measure starts from -1000, which no time or node voltage can take,
  * because a failed measure keeps the value that it had.
  let sae_up = -1e3
  let sae_down = -1e3
  let cut = -1e3
  meas tran sae_up   when v(sae)=$&half rise=1 from=$&start to=$&decide > /dev/null
  meas tran sae_down when v(sae)=$&half fall=1 from=$&start to=$&decide > /dev/null
  meas tran cut      when v(isolate)=$&half rise=1 from=$&start to=$&decide > /dev/null
  if sae_up lt -1 or sae_down lt -1
    echo "sa_offset: no whole sae pulse in the cycle of probe $&probe"
    quit 1
  end
  if cut lt -1 or cut gt sae_up
    echo "sa_offset: the bitline sources are still on at sae in probe $&probe"
    quit 1
  end

  * split at the 50% point of the sae rise, latch nodes at its fall
  let bl_up = -1e3
  let blb_up = -1e3
  let sense_down = -1e3
  let senseb_down = -1e3
  let out_peak = -1e3
  let outb_peak = -1e3
  meas tran bl_up       find v(bl) at=$&sae_up > /dev/null
  meas tran blb_up      find v(blb) at=$&sae_up > /dev/null
  meas tran sense_down  find v(xcolumn.xsense.sense) at=$&sae_down > /dev/null
  meas tran senseb_down find v(xcolumn.xsense.senseb) at=$&sae_down > /dev/null
  meas tran out_peak    max v(out) from=$&sae_up to=$&sae_down > /dev/null
  meas tran outb_peak   max v(outb) from=$&sae_up to=$&sae_down > /dev/null
  if bl_up lt -1 or blb_up lt -1 or sense_down lt -1 or senseb_down lt -1 or out_peak lt -1 or outb_peak lt -1
    echo "sa_offset: a measure failed in probe $&probe"
    quit 1
  end
  let input   = bl_up - blb_up
  let latched = sense_down - senseb_down

  * decision
  * A clean decision has the latch nodes half the supply apart as sae falls,
  * the losing output below 20% of the supply and the winning output above
  * it. The bracket ends must decide cleanly.
  let won  = (latched gt half) and (outb_peak lt 0.2 * rail) and (out_peak gt outb_peak)
  let lost = (latched lt -half) and (out_peak lt 0.2 * rail) and (outb_peak gt out_peak)
  let shown = 1000 * input
  echo "sa_offset: probe $&probe, source $&value V, split at sae $&shown mV, one $&won, zero $&lost"
  echo "sa_offset: latch nodes $&latched V apart at the sae fall, output peaks $&out_peak V and $&outb_peak V"

  * Inside the bracket a probe within about a millivolt of the offset leaves
  * the latch still deciding as sae falls. The sign of the latch split
  * decides it once the nodes stand 50 mV apart, and closer than that the
  * probe sits on the offset itself, which ends the search there.
  let balanced = 0
  if won = lost
    if latched ge 0.05
      let won = 1
      let lost = 0
    else
      if latched le -0.05
        let won = 0
        let lost = 1
      else
        let balanced = 1
      end
    end
    echo "sa_offset: probe $&probe decided on the latch split, one $&won, zero $&lost, balanced $&balanced"
  end
  if balanced = 1
    let split_low  = input
    let split_high = input + 1e-6
    break
  end

  * bracket
  if won = 1
    let high = value
    let split_high = input
  else
    let low = value
    let split_low = input
  end

  * next probe
  let probe = probe + 1
  if probe ge probes
    break
  end
  let value = (low + high) / 2
  let drop_bl  = 0
  let drop_blb = 0
  if value lt 0
    let drop_bl = -value
  else
    let drop_blb = value
  end
  alter vbl dc = $&drop_bl
  alter vblb dc = $&drop_blb
  let decide = t_first + (probe + 1) * period - 0.1e-9
  stop when time = $&decide
  resume
end

* The offset is the middle of the last bracket as the bitlines held it, or
* the split of a balanced probe.
if split_low = -1 or split_high = 1
  echo "sa_offset: every probe decided the same way, so the offset lies outside the bracket"
  quit 1
end
if split_high le split_low
  echo "sa_offset: the split at sae does not rise with the source split"
  quit 1
end
let offset = 1000 * (split_low + split_high) / 2
echo "offset_mv = $&offset"
quit 0
.endc

.end
