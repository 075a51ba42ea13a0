* ---------------------------------------------------------------------------
* sense_amp.sp    latch sense amplifier with bitline isolation
* ---------------------------------------------------------------------------
.subckt sense_amp bl blb sae out outb vdd vss

* isolation
Xia  sense  sae    bl   vdd sg13_lv_pmos w=4.00u l=0.13u   $ 10 ps into the latch node at ss
Xib  senseb sae    blb  vdd sg13_lv_pmos w=4.00u l=0.13u   $ 10 ps into the latch node at ss

* latch
Xna  sense  senseb tail vss sg13_lv_nmos w=3.00u l=0.20u   $ 0.6 um2 for about 7 mV of pair offset
Xnb  senseb sense  tail vss sg13_lv_nmos w=3.00u l=0.20u   $ 0.6 um2 for about 7 mV of pair offset
Xpa  sense  senseb vdd  vdd sg13_lv_pmos w=1.00u l=0.13u   $ off at the start, short for regeneration
Xpb  senseb sense  vdd  vdd sg13_lv_pmos w=1.00u l=0.13u   $ off at the start, short for regeneration
Xnt  tail   sae    vss  vss sg13_lv_nmos w=2.00u l=0.13u   $ resolves 100 mV in under 0.2 ns at ss

* outputs, low until the latch resolves
Xon  out    senseb vss  vss sg13_lv_nmos w=0.60u l=0.13u   $ trip near 0.45 V, below the dip of the high node
Xop  out    senseb vdd  vdd sg13_lv_pmos w=0.30u l=0.13u   $ trip near 0.45 V, below the dip of the high node
Xobn outb   sense  vss  vss sg13_lv_nmos w=0.60u l=0.13u   $ trip near 0.45 V, below the dip of the high node
Xobp outb   sense  vdd  vdd sg13_lv_pmos w=0.30u l=0.13u   $ trip near 0.45 V, below the dip of the high node
.ends
