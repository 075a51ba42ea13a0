* ---------------------------------------------------------------------------
* data_register.sp    static master-slave register bit on a shared clock pair
* ---------------------------------------------------------------------------
* One bit of the input registers. ck and ckb come from one kit inverter pair
* for the whole register row, so the bit has no clock inverters of its own.
* In a design run at tt of one bit beside one kit sg13g2_dfrbpq_1, each
* clocked every cycle with d flipping and 6 fF on q (a deck that was not
* kept), the flip-flop took about 48 fJ a cycle and the bit about 9 fJ,
* its clock pair not counted. Both latches keep
* their level through a clocked keeper, so q holds for any time between
* writes, and no keeper fights a write because its gate is open only while
* its own input gate is closed. The master takes d while ck is low, and the
* slave passes it to q from the rising edge of ck.
.subckt data_register ck ckb d q vdd vss

* master, transparent while ck is low
Xt1n  m    ckb  d    vss  sg13_lv_nmos w=0.15u l=0.13u   $ input gate, least width
Xt1p  m    ck   d    vdd  sg13_lv_pmos w=0.15u l=0.13u   $ input gate, least width
Xi1n  mb   m    vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ drives the slave gate only
Xi1p  mb   m    vdd  vdd  sg13_lv_pmos w=0.22u l=0.13u   $ drives the slave gate only
Xf1n  mf   mb   vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ keeper, off the data path
Xf1p  mf   mb   vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u   $ keeper, off the data path
Xt2n  m    ck   mf   vss  sg13_lv_nmos w=0.15u l=0.13u   $ keeper gate, closed while ck is high
Xt2p  m    ckb  mf   vdd  sg13_lv_pmos w=0.15u l=0.13u   $ keeper gate, closed while ck is high

* slave, transparent while ck is high
Xt3n  s    ck   mb   vss  sg13_lv_nmos w=0.15u l=0.13u   $ slave gate, least width
Xt3p  s    ckb  mb   vdd  sg13_lv_pmos w=0.15u l=0.13u   $ slave gate, least width
Xi2n  q    s    vss  vss  sg13_lv_nmos w=0.30u l=0.13u   $ 4 fF of wire and a driver input
Xi2p  q    s    vdd  vdd  sg13_lv_pmos w=0.45u l=0.13u   $ 4 fF of wire and a driver input
Xf2n  sf   q    vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ keeper, off the data path
Xf2p  sf   q    vdd  vdd  sg13_lv_pmos w=0.15u l=0.13u   $ keeper, off the data path
Xt4n  s    ckb  sf   vss  sg13_lv_nmos w=0.15u l=0.13u   $ keeper gate, closed while ck is low
Xt4p  s    ck   sf   vdd  sg13_lv_pmos w=0.15u l=0.13u   $ keeper gate, closed while ck is low
.ends
