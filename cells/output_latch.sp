* ---------------------------------------------------------------------------
* output_latch.sp    set-reset output latch and dout driver
* ---------------------------------------------------------------------------
* The latch powers up with q and dout high, at supply ramps from 2 ns to 1 ms,
* because of Xqpx and Xbnf. Without Xqpx a few fs samples came up low on 2 ns
* ramps and all of them on 1 ns ramps. With Xbnf as wide as Xbni, ramps of
* 10 us and more came up low. Check both ends again after any size change.
.subckt output_latch out outb dout vdd vss

* q side, q = nor(outb, qb)
Xqpi  qp    outb  vdd   vdd  sg13_lv_pmos w=0.74u l=0.13u        $ with Xqni, below the kit NOR2_1's load on outb
Xqpf  q     qb    qp    vdd  sg13_lv_pmos w=1.12u l=0.13u        $ second edge of a read of 1
Xqpx  q     qb    vdd   vdd  sg13_lv_pmos w=0.30u l=0.13u        $ power-up bias, weak against Xqni
Xqni  q     outb  vss   vss  sg13_lv_nmos w=1.12u l=0.13u ng=2   $ first edge of a read of 0, over Xqpx
Xqnf  q     qb    vss   vss  sg13_lv_nmos w=0.50u l=0.13u        $ holds q low, light on qb

* qb side, qb = nor(out, q)
Xbpi  bp    out   vdd   vdd  sg13_lv_pmos w=2.24u l=0.13u ng=2   $ with Xbni, below the kit NOR2_2's load on out
Xbpf  qb    q     bp    vdd  sg13_lv_pmos w=2.24u l=0.13u ng=2   $ second edge of a read of 0
Xbni  qb    out   vss   vss  sg13_lv_nmos w=1.48u l=0.13u ng=2   $ first edge of a read of 1
Xbnf  qb    q     vss   vss  sg13_lv_nmos w=0.15u l=0.50u        $ holds qb low, weak for the power-up state

* dout driver
Xdn   dout  qb    vss   vss  sg13_lv_nmos w=0.74u l=0.13u        $ stated 7 fF load, as the kit inv_1
Xdp   dout  qb    vdd   vdd  sg13_lv_pmos w=1.12u l=0.13u        $ stated 7 fF load, as the kit inv_1
.ends
