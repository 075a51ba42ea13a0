* as8_cell in the form of an extracted netlist, with renamed nets and devices
.subckt as8_cell bl blb wl vdd vss
M1 n_a n_b vss vss sg13_lv_nmos w=0.4u l=0.13u as=0 ad=0
M2 n_b n_a vss vss sg13_lv_nmos
+ w=0.45u l=0.13u
M3 vdd n_b n_a vdd sg13_lv_pmos w=0.15u l=0.13u
M4 n_b n_a vdd vdd sg13_lv_pmos w=0.15u l=0.13u
M5 vss n_b n_a vss sg13_lv_nmos w=300n l=130n
M6 n_a wl bl vss sg13_lv_nmos w=0.35u l=0.13u
M7 blb wl n_b vss sg13_lv_nmos w=0.30u l=0.13u
M8 n_a n_b vdd vdd sg13_lv_pmos w=0.15u l=0.26u
C1 n_a vss 0.2f
.ends as8_cell
