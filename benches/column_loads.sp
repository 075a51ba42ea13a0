* ---------------------------------------------------------------------------
* column_loads.sp    loads of fourteen columns for the block runs
* ---------------------------------------------------------------------------
* The wire figures are the extracted column's own wiring on each net (2.6 fF
* on sae, 1.1 fF on pre_n per column) times fourteen, plus the 8 fF
* control-wire estimate of the array level. The extracted cell carries its
* own wordline wiring.

* ---------------------------------------------------------------------------
* wordline
* ---------------------------------------------------------------------------
* The cells share one floating bitline pair, as the dummy row of the
* self-timing does, so they load the wordline without drawing read current.
.subckt row_load wl vdd vss
X1   lbl lblb wl vdd vss as8_cell
X2   lbl lblb wl vdd vss as8_cell
X3   lbl lblb wl vdd vss as8_cell
X4   lbl lblb wl vdd vss as8_cell
X5   lbl lblb wl vdd vss as8_cell
X6   lbl lblb wl vdd vss as8_cell
X7   lbl lblb wl vdd vss as8_cell
X8   lbl lblb wl vdd vss as8_cell
X9   lbl lblb wl vdd vss as8_cell
X10  lbl lblb wl vdd vss as8_cell
X11  lbl lblb wl vdd vss as8_cell
X12  lbl lblb wl vdd vss as8_cell
X13  lbl lblb wl vdd vss as8_cell
X14  lbl lblb wl vdd vss as8_cell
.ends

* ---------------------------------------------------------------------------
* control nets
* ---------------------------------------------------------------------------
* The gates sit with source and drain at the rail that their channel sees in
* the column while the net switches: isolation and precharge devices at the
* precharged bitlines, tail and write-driver devices at ground.
.subckt control_load pre_n sae wen vdd vss
Xsae_p  vdd sae   vdd vdd sg13_lv_pmos w=32.2u l=0.13u          $ 14 x (2 x 1.0u isolation + 0.3u local inverter)
Xsae_n  vss sae   vss vss sg13_lv_nmos w=19.6u l=0.13u          $ 14 x (1.2u tail + 0.2u local inverter)
Xpre_p  vdd pre_n vdd vdd sg13_lv_pmos w=29.4u l=0.13u          $ 14 x (2 x 0.8u precharge + 0.5u equalizer)
Xwen_n  vss wen   vss vss sg13_lv_nmos w=28.0u l=0.13u          $ 14 x 2 x 1.0u write-driver enable
Csae    sae   vss 44f                                           $ 14 x 2.6 fF + 8 fF
Cpre_n  pre_n vss 23f                                           $ 14 x 1.1 fF + 8 fF
Cwen    wen   vss 8f                                            $ write drivers stay schematic
.ends

* ---------------------------------------------------------------------------
* clock
* ---------------------------------------------------------------------------
* The input register and the two clock gates that clk shares with the
* self-timing in the macro, idle as in a read.
.subckt clock_load clk vdd vss
Xen_reg   en_q  clk vdd vdd vdd vss sg13g2_dfrbpq_1
Xgate_adr gclk1 clk vdd vdd vss sg13g2_lgcp_1
Xgate_din gclk2 clk vss vdd vss sg13g2_lgcp_1
.ends

* ---------------------------------------------------------------------------
* decode wires
* ---------------------------------------------------------------------------
* The macro level's estimates: wle and rowen 50 um and each predecode
* line 45 um of Metal2.
.subckt decode_wires wle rowen pa0_n pa1_n pa2_n pa3_n pb0_n pb1_n pb2_n pb3_n vss
Cwle    wle    vss 10f
Crowen  rowen  vss 10f
Cpa0_n  pa0_n  vss 10f
Cpa1_n  pa1_n  vss 10f
Cpa2_n  pa2_n  vss 10f
Cpa3_n  pa3_n  vss 10f
Cpb0_n  pb0_n  vss 10f
Cpb1_n  pb1_n  vss 10f
Cpb2_n  pb2_n  vss 10f
Cpb3_n  pb3_n  vss 10f
.ends
