* ---------------------------------------------------------------------------
* sense_amp.sp    latch sense amplifier with bitline isolation
* ---------------------------------------------------------------------------
.subckt sense_amp bl blb sae out outb vdd vss

* isolation
Xia  sense   sae    bl      vdd sg13_lv_pmos w=1.00u l=0.13u   $ about 20 ps into the latch node, little bitline load
Xib  senseb  sae    blb     vdd sg13_lv_pmos w=1.00u l=0.13u   $ same as Xia

* latch
Xna  sense   senseb tail    vss sg13_lv_nmos w=1.60u l=0.25u   $ 0.4 um2 for about 6 mV per device
Xnb  senseb  sense  tail    vss sg13_lv_nmos w=1.60u l=0.25u   $ same as Xna
Xpa  sense   senseb vdd     vdd sg13_lv_pmos w=0.60u l=0.13u   $ off at the start, restores the high node
Xpb  senseb  sense  vdd     vdd sg13_lv_pmos w=0.60u l=0.13u   $ same as Xpa
Xnt  tail    sae    vss     vss sg13_lv_nmos w=1.20u l=0.13u   $ resolves 100 mV in about 0.25 ns at ss

* outputs
* The outputs are gated by sae because the latch nodes follow the bitlines
* while sae is low, and a write would otherwise reach the output latch.
* Each pull-up is fed from the opposite latch node rather than vdd, so an
* output rises only once the nodes have split by a threshold. Both outputs
* then stay low while the latch hangs near its metastable level (0.5 V).
Xsn  saeb    sae    vss     vss sg13_lv_nmos w=0.20u l=0.13u   $ local sae inverter
Xsp  saeb    sae    vdd     vdd sg13_lv_pmos w=0.30u l=0.13u   $ local sae inverter
Xona out     senseb vss     vss sg13_lv_nmos w=0.30u l=0.13u   $ pulls out low until senseb falls
Xonb out     saeb   vss     vss sg13_lv_nmos w=0.20u l=0.13u   $ holds out low while sae is low
Xopa pullup  senseb sense   vdd sg13_lv_pmos w=0.60u l=0.13u   $ on only when sense is a threshold above senseb
Xopb out     saeb   pullup  vdd sg13_lv_pmos w=0.60u l=0.13u   $ series gate on sae
Xoba outb    sense  vss     vss sg13_lv_nmos w=0.30u l=0.13u   $ same as out
Xobb outb    saeb   vss     vss sg13_lv_nmos w=0.20u l=0.13u   $ same as out
Xobc pullupb sense  senseb  vdd sg13_lv_pmos w=0.60u l=0.13u   $ same as out
Xobd outb    saeb   pullupb vdd sg13_lv_pmos w=0.60u l=0.13u   $ same as out
.ends
