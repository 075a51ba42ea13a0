* ---------------------------------------------------------------------------
* as8_cell.sp    asymmetric 8T bit cell, q hardened
* ---------------------------------------------------------------------------
.subckt as8_cell bl blb wl vdd vss
Xnl q   qb  vss vss  sg13_lv_nmos  w=0.40u  l=0.13u   $ pull-down of q, with hn keeps the q-low read lobe wide
Xpl q   qb  vdd vdd  sg13_lv_pmos  w=0.15u  l=0.26u   $ weak pull-up so al writes 0 into q against pl and hp
Xnr qb  q   vss vss  sg13_lv_nmos  w=0.40u  l=0.13u   $ pull-down of qb, sets the weaker read lobe against ar
Xpr qb  q   vdd vdd  sg13_lv_pmos  w=0.15u  l=0.22u   $ weak pull-up so ar writes 0 into qb
Xal bl  wl  q   vss  sg13_lv_nmos  w=0.20u  l=0.22u   $ wider access on q, long to hold read current near 60 uA
Xar blb wl  qb  vss  sg13_lv_nmos  w=0.18u  l=0.20u   $ access on qb, long to hold read current near 55 uA
Xhn q   qb  vss vss  sg13_lv_nmos  w=0.30u  l=0.13u   $ extra inverter, Qc gain with q low, narrower than nl
Xhp q   qb  vdd vdd  sg13_lv_pmos  w=0.15u  l=0.27u   $ extra inverter, Qc gain with q high, W/L just under pl for the most Qc that keeps writes near 200 mV
.ends
