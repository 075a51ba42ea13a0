* continuation line and a self capacitor
.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae out outb vdd vss
X0 bl wl0 q vss sg13_lv_nmos w=0.2u l=0.13u
Cw0 bl vss 7.0f
Cw1 blb vss 7.0f
Cw2 bl blb 1.0f
Cw3 xsense_sense vdd 4.0f
Cw4 xsense_senseb vdd 4.0f
Cw10 wl0 vss 1.2f
Cw11 wl1 vss 1.2f
Cw12 wl2 vss 1.2f
Cw13 wl3 vss 1.2f
Cw14 wl4 vss 1.2f
Cw15 wl5 vss 1.2f
Cw16 wl6 vss 1.2f
Cw17 wl7 vss 1.2f
Cw18 wl8 vss 1.2f
Cw19 wl9 vss 1.2f
Cw20 wl10 vss 1.2f
Cw21 wl11 vss 1.2f
Cw22 wl12 vss 1.2f
Cw23 wl13 vss 1.2f
Cw24 wl14 vss 1.2f
Cw25 wl15 vss 1.2f
Cw99 bl bl
+ 5f
.ends
