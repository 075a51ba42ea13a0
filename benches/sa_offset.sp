sa_offset
* ---------------------------------------------------------------------------
* sa_offset.sp    sense-amplifier offset as the macro fires it
* ---------------------------------------------------------------------------

* The write driver is part of the bitline load. Configurations that list it
* as a cell drop this copy.
.include cells/write_driver.sp

.param split = 0

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
.param t_ramp    = 0.2n
.param t_clear   = 0.4n
.param t_release = 0.8n
.param t_isolate = 1.6n
.param t_detect  = 1.8n
.param t_edge    = 50p

* supply ramp
* The column and the output latch start from 0 V, because an operating point
* would leave the set-reset latch at its metastable level.
Vdd     vdd     0  pwl(0 0  {t_ramp} {vdd})
Vss     vss     0  0

* ---------------------------------------------------------------------------
* Precharge driver of the self-timing
* ---------------------------------------------------------------------------
Vpre    pre_in  0  pwl(0 0  {t_ramp} {vdd}  {t_release} {vdd}  {t_release + t_edge} 0)
Xbpre   pre     pre_in  vdd vss sg13g2_buf_2
Xnpre   pre_n   pre     vss vss sg13_lv_nmos w=2.00u l=0.13u
Xppre   pre_n   pre     vdd vdd sg13_lv_pmos w=4.00u l=0.13u

* ---------------------------------------------------------------------------
* sae path of the self-timing, from the detector on
* ---------------------------------------------------------------------------
* read phase, low through the ramp to clear the done latch, and detector
Vread   read_in 0  pwl(0 0  {t_clear} 0  {t_clear + t_edge} {vdd})
Vdet    det_in  0  pwl(0 0  {t_detect} 0  {t_detect + t_edge} {vdd})
Xbread  read    read_in vdd vss sg13g2_buf_1
Xbdet   det     det_in  vdd vss sg13g2_buf_4

* done latch
Xnlt1   done_n    det       done_m    vss  sg13_lv_nmos w=1.00u l=0.13u
Xnlt2   done_n    done      done_m    vss  sg13_lv_nmos w=0.50u l=0.13u
Xnlt3   done_m    read      vss       vss  sg13_lv_nmos w=1.00u l=0.13u
Xplt1   done_p    det       vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xplt2   done_n    done      done_p    vdd  sg13_lv_pmos w=0.50u l=0.13u
Xplt3   done_n    read      vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xndone  done      done_n    vss       vss  sg13_lv_nmos w=0.60u l=0.13u
Xpdone  done      done_n    vdd       vdd  sg13_lv_pmos w=2.00u l=0.13u

* row enable gate and wle NAND4 input, as loads on det, done and done_n
Xnrw1   rowen     det       rowen_m   vss  sg13_lv_nmos w=5.00u l=0.13u
Xnrw2   rowen     done      rowen_m   vss  sg13_lv_nmos w=1.00u l=0.13u
Xnrw3   rowen_m   read      vss       vss  sg13_lv_nmos w=5.00u l=0.13u
Xprw1   rowen_p   det       vdd       vdd  sg13_lv_pmos w=1.00u l=0.13u
Xprw2   rowen     done      rowen_p   vdd  sg13_lv_pmos w=1.00u l=0.13u
Xprw3   rowen     read      vdd       vdd  sg13_lv_pmos w=1.50u l=0.13u
Xnwle   vss       done_n    vss       vss  sg13_lv_nmos w=2.00u l=0.13u
Xpwle   vdd       done_n    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u

* pulse width delay
Xnpw0   width1    done      vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw0   width1    done      vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw1   width2    width1    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw1   width2    width1    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw2   width3    width2    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw2   width3    width2    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw3   width4    width3    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw3   width4    width3    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw4   width5    width4    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw4   width5    width4    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw5   width6    width5    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw5   width6    width5    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw6   width7    width6    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw6   width7    width6    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw7   width8    width7    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw7   width8    width7    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw8   width9    width8    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw8   width9    width8    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw9   width10   width9    vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw9   width10   width9    vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw10  width11   width10   vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw10  width11   width10   vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw11  width12   width11   vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw11  width12   width11   vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw12  width13   width12   vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw12  width13   width12   vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u
Xnpw13  done_late width13   vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xppw13  done_late width13   vdd       vdd  sg13_lv_pmos w=0.50u l=0.13u

* sense window, we and clk_n low as in a read
Xpsw1   window_m1 vss       vdd       vdd  sg13_lv_pmos w=1.00u l=0.13u
Xpsw2   window_m2 vss       window_m1 vdd  sg13_lv_pmos w=1.00u l=0.13u
Xpsw3   window    done_late window_m2 vdd  sg13_lv_pmos w=1.00u l=0.13u
Xnsw1   window    vss       vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xnsw2   window    vss       vss       vss  sg13_lv_nmos w=0.30u l=0.13u
Xnsw3   window    done_late vss       vss  sg13_lv_nmos w=1.00u l=0.13u

* sae NAND2 and driver
Xnsa1   sae_n     done      sae_m     vss  sg13_lv_nmos w=6.00u  l=0.13u
Xnsa3   sae_m     window    vss       vss  sg13_lv_nmos w=6.00u  l=0.13u
Xpsa1   sae_n     done      vdd       vdd  sg13_lv_pmos w=1.00u  l=0.13u
Xpsa3   sae_n     window    vdd       vdd  sg13_lv_pmos w=1.00u  l=0.13u
Xnsae   sae       sae_n     vss       vss  sg13_lv_nmos w=4.00u  l=0.13u
Xpsae   sae       sae_n     vdd       vdd  sg13_lv_pmos w=12.00u l=0.13u

* ---------------------------------------------------------------------------
* Loads of the other fifteen columns and the replica
* ---------------------------------------------------------------------------
* Gate widths are those of the amplifier and precharge schematics. Wiring is
* the redrawn column's extracted 2.81 fF on sae and 0.82 fF on pre_n per
* column, plus the array's 8 fF control wire. The column devices carry
* pre_layout=0 as in the extraction, because the kit's default adds its own
* overlap and fringe estimate on top of the extracted wiring.
Xsae_p  vdd  sae    vdd vdd sg13_lv_pmos w=34.5u l=0.13u pre_layout=0  $ 15 x (2 x 1.0u isolation + 0.3u inverter)
Xsae_n  vss  sae    vss vss sg13_lv_nmos w=21.0u l=0.13u pre_layout=0  $ 15 x (1.2u tail + 0.2u inverter)
Xpre_p  vdd  pre_n  vdd vdd sg13_lv_pmos w=31.5u l=0.13u pre_layout=0  $ 15 x (2 x 0.8u + 0.5u)
Xpre_r  vdd  pre_n  vdd vdd sg13_lv_pmos w=1.0u  l=0.13u               $ replica precharge, schematic
Csae    sae   vss  50.2f
Cpre_n  pre_n vss  20.3f

* ---------------------------------------------------------------------------
* Split on the floating bitlines
* ---------------------------------------------------------------------------
* A PMOS on each bitline passes its source level, and turns off 0.2 ns before
* the detector fires, so that the bitlines float with their own load as the
* latch samples. The figure is the split that the bitlines hold at sae, so
* the charge that the pass devices release on turn-off counts as input.
Vinj    isolate_in 0  pwl(0 0  {t_isolate} 0  {t_isolate + t_edge} {vdd})
Xbinj   isolate    isolate_in vdd vss sg13g2_buf_1
Vbl     bl_source  0  pwl(0 0  {t_ramp} {vdd - max(0, -split)})
Vblb    blb_source 0  pwl(0 0  {t_ramp} {vdd - max(0, split)})
Xpbl    bl   isolate bl_source  vdd sg13_lv_pmos w=0.50u l=0.13u
Xpblb   blb  isolate blb_source vdd sg13_lv_pmos w=0.50u l=0.13u

* ---------------------------------------------------------------------------
* Column, idle write driver, output stage
* ---------------------------------------------------------------------------
Xcolumn bl blb vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+       pre_n sae out outb vdd vss column
Xwrite  bl blb vss vss vdd vss write_driver

* set-reset latch and dout driver, with the macro's output wires
Xset    latch   outb   doutb  vdd vss sg13g2_nor2_1
Xreset  doutb   out    latch  vdd vss sg13g2_nor2_2
Xdout   dout    doutb  vdd vss sg13g2_inv_1
Cout    out     vss  4f
Coutb   outb    vss  4f

* dout load of the macro benches
* Two flip-flop D inputs of about 2 fF each and 10 fF of wire, lumped,
* because the load sits behind the inverter and never reaches the amplifier.
* The two flip-flops themselves cost a quarter of the run time.
Cload   dout    vss  14f

* ---------------------------------------------------------------------------
* Bisection on the split
* ---------------------------------------------------------------------------
.control
* The bracket of 128 mV is about six sigma of the offset either way, and
* eight halvings give 0.5 mV. The bracket is shifted by a quarter of the last
* step so that no probe falls on a zero split.
let low  = -0.064 + 0.128 / 1024
let high =  0.064 + 0.128 / 1024
let split_low  = 0
let split_high = 0

* Probes 0 and 1 are the ends of the bracket, the rest bisect it.
let probe = 0
while probe lt 10
  if probe = 0
    let value = high
  else
    if probe = 1
      let value = low
    else
      let value = (low + high) / 2
    end
  end
  alterparam split = $&value
  reset
  * The 20 ps print step is only the grid of linearize, so the solver may take
  * up to 80 ps where nothing moves. That cut a probe by a quarter and moved
  * the nominal offset at tt by 0.002 mV.
  tran 20p 4.5n 0 80p
  linearize v(sae) v(bl) v(blb) v(xcolumn.xsense.sense) v(xcolumn.xsense.senseb) v(out) v(outb) v(vdd)

  * sae pulse
  let last = length(time) - 1
  let rail = v(vdd)[last]
  let half = rail / 2
  let rise = 0
  while rise lt last
    if v(sae)[rise] gt half
      break
    end
    let rise = rise + 1
  end
  let fall = rise
  while fall lt last
    if v(sae)[fall] lt half
      break
    end
    let fall = fall + 1
  end
  let settled = 1
  if rise lt 1 or fall ge last or time[last] - time[fall] lt 0.5e-9
    let settled = 0
  end
  set pulse = $&settled

  * split at the 50% point of the sae rise
  let input = 0
  if settled = 1
    let before = v(sae)[rise - 1]
    let after  = v(sae)[rise]
    let weight = (half - before) / (after - before)
    let early  = v(bl)[rise - 1] - v(blb)[rise - 1]
    let late   = v(bl)[rise] - v(blb)[rise]
    let input  = early + weight * (late - early)
  end

  * decision
  * A clean decision has the latch nodes half the supply apart as sae falls,
  * the losing output below 20% of the supply and the winning output above
  * it. The bracket ends must decide cleanly. The output latch is left out,
  * because the amplifier's outputs rise slowly within a millivolt or so of
  * the offset, which a read with its 120 mV split never meets.
  let one  = 0
  let zero = 0
  let latched   = 0
  let out_peak  = 0
  let outb_peak = 0
  if settled = 1
    let latched   = v(xcolumn.xsense.sense)[fall] - v(xcolumn.xsense.senseb)[fall]
    let out_peak  = vecmax(v(out)[rise,last])
    let outb_peak = vecmax(v(outb)[rise,last])
    let one  = (latched gt half) and (outb_peak lt 0.2 * rail) and (out_peak gt outb_peak)
    let zero = (latched lt -half) and (out_peak lt 0.2 * rail) and (outb_peak gt out_peak)
  end
  set won = $&one
  set lost = $&zero
  set measured = $&input
  set latch_split = $&latched
  set out_top = $&out_peak
  set outb_top = $&outb_peak
  setplot const
  destroy all

  if $pulse = 0
    echo "sa_offset: no whole sae pulse within the run at probe $&probe"
    quit 1
  end
  let input = $measured
  let shown = 1000 * input
  echo "sa_offset: probe $&probe, source $&value V, split at sae $&shown mV, one $won, zero $lost"
  echo "sa_offset: latch nodes $latch_split V apart at the sae fall, output peaks $out_top V and $outb_top V"
  * Inside the bracket a probe within about a millivolt of the offset leaves
  * the latch still deciding as sae falls. The sign of the latch split
  * decides it once the nodes stand 50 mV apart, and closer than that the
  * probe sits on the offset itself, which ends the search there.
  let balanced = 0
  if $won = $lost
    if probe lt 2
      echo "sa_offset: outputs not resolved at the bracket end, probe $&probe"
      quit 1
    end
    let nodes = $latch_split
    if nodes ge 0.05
      set won = 1
      set lost = 0
    else
      if nodes le -0.05
        set won = 0
        set lost = 1
      else
        let balanced = 1
      end
    end
    echo "sa_offset: probe $&probe decided on the latch split, one $won, zero $lost, balanced $&balanced"
  end
  if balanced = 1
    let split_low  = input
    let split_high = input + 1e-6
    break
  end

  if probe = 0
    if $won = 0
      echo "sa_offset: no clean 1 at the top of the bracket"
      quit 1
    end
    let split_high = input
  else
    if probe = 1
      if $lost = 0
        echo "sa_offset: no clean 0 at the bottom of the bracket"
        quit 1
      end
      let split_low = input
    else
      if $won = 1
        let high = value
        let split_high = input
      else
        let low = value
        let split_low = input
      end
    end
  end
  let probe = probe + 1
end

* The offset is the middle of the last bracket as the bitlines held it, or
* the split of a balanced probe.
if split_high le split_low
  echo "sa_offset: the split at sae does not rise with the source split"
  quit 1
end
let offset = 1000 * (split_low + split_high) / 2
echo "offset_mv = $&offset"
quit 0
.endc

.end
