* as8_cell without its extra inverter, which the 6T derivation must reject
.subckt as8_cell bl blb wl vdd vss
Xnl q  qb vss vss sg13_lv_nmos w=0.40u l=0.13u
Xpl q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xnr qb q  vss vss sg13_lv_nmos w=0.45u l=0.13u
Xpr qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.13u
Xal bl wl q  vss sg13_lv_nmos w=0.35u l=0.13u
Xar blb wl qb vss sg13_lv_nmos w=0.30u l=0.13u
.ends
