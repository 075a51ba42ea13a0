* ---------------------------------------------------------------------------
* write_driver.sp    cross-coupled bitline write driver
* ---------------------------------------------------------------------------
.subckt write_driver bl blb d wen vdd vss

* data complement
Xdn  db     d    vss    vss sg13_lv_nmos w=0.30u l=0.13u   $ small local inverter
Xdp  db     d    vdd    vdd sg13_lv_pmos w=0.45u l=0.13u   $ small local inverter

* pull-downs, enable device on the bitline side
Xna  bl     wen  stack  vss sg13_lv_nmos w=1.00u l=0.13u   $ stack of two must beat hp and pl on q
Xnb  stack  db   vss    vss sg13_lv_nmos w=1.00u l=0.13u   $ stack of two must beat hp and pl on q
Xnc  blb    wen  stackb vss sg13_lv_nmos w=1.00u l=0.13u   $ same as the bl side
Xnd  stackb d    vss    vss sg13_lv_nmos w=1.00u l=0.13u   $ same as the bl side

* cross-coupled keepers
Xpa  bl     blb  vdd    vdd sg13_lv_pmos w=0.30u l=0.13u   $ holds the high side, off while both are high
Xpb  blb    bl   vdd    vdd sg13_lv_pmos w=0.30u l=0.13u   $ holds the high side, off while both are high
.ends
