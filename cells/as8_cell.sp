* ---------------------------------------------------------------------------
* as8_cell.sp    asymmetric 8T bit cell
* ---------------------------------------------------------------------------
.subckt as8_cell bl blb wl vdd vss
Xnl q  qb vss vss sg13_lv_nmos w=0.40u l=0.13u   $ pull-down of q
Xpl q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u   $ minimum pull-up
Xnr qb q  vss vss sg13_lv_nmos w=0.45u l=0.13u   $ read beta 1.5 on qb
Xpr qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.13u   $ minimum pull-up
Xal bl wl q  vss sg13_lv_nmos w=0.35u l=0.13u    $ wider access on q for writes
Xar blb wl qb vss sg13_lv_nmos w=0.30u l=0.13u   $ access on qb
Xhn q  qb vss vss sg13_lv_nmos w=0.30u l=0.13u   $ Qc gain with q low
Xhp q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.26u   $ Qc gain with q high, long to ease writes
.ends
