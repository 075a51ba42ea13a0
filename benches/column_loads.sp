* ---------------------------------------------------------------------------
* column_loads.sp    column loads of the block runs and decoder bench
* ---------------------------------------------------------------------------
* The wire figures are the extracted leaves' own wiring on each net (3.10 fF
* on sae and 0.86 fF on pre_n per column, 1.65 fF on wen per write driver)
* times the column count, plus the 8 fF control-wire estimate of the array
* level.

* ---------------------------------------------------------------------------
* wordline
* ---------------------------------------------------------------------------
* The cells share one floating bitline pair, as the dummy row of the
* self-timing does, so they load the wordline without drawing read current.
* A read row carries the wordline wiring of the heaviest extracted row (row
* 14, 1.3571 fF a column). Each load cell brings 1.2010 fF of its own, and
* the two extracted columns bring at least 1.3553 fF each on rows 0 and 1,
* so the stand-in adds 14 x 0.1561 fF + 2 x 0.0018 fF.
.subckt row_load wl vdd vss
Cwire wl   vss 2.19f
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

* A lighter stand-in for a whole row, for the decoder bench. Each column
* brings its two access gates and the heaviest row's 1.3571 fF of wiring.
* Half the columns store 0 on q and half on qb, with the bitlines
* precharged, so one access device of each column conducts as in a read.
* At tt it rises within 1 ps of sixteen extracted cells at 10%, 50% and 90%.
.subckt row_gates wl vdd vss columns=16
Cwire   wl   vss {columns * 1.3571f}
Xal_on  vdd  wl vss vss sg13_lv_nmos w={columns / 2 * 0.20u} l=0.22u pre_layout=0  $ as cell access al
Xal_off vdd  wl vdd vss sg13_lv_nmos w={columns / 2 * 0.20u} l=0.22u pre_layout=0  $ as cell access al
Xar_on  vdd  wl vss vss sg13_lv_nmos w={columns / 2 * 0.18u} l=0.20u pre_layout=0  $ as cell access ar
Xar_off vdd  wl vdd vss sg13_lv_nmos w={columns / 2 * 0.18u} l=0.20u pre_layout=0  $ as cell access ar
.ends

* ---------------------------------------------------------------------------
* control nets
* ---------------------------------------------------------------------------
* The gates sit with source and drain at the rail that their channel sees in
* the column while the net switches: isolation and precharge devices at the
* precharged bitlines, tail and write-driver devices at ground.
* The column's devices carry pre_layout=0 as in its extraction, because the
* kit's pre-layout gate overlap and fringe would count the wiring twice. That
* made pre_n a third heavier than fourteen extracted columns and sae 15 ps late.
.subckt control_load pre_n sae wen vdd vss columns=14
Xsae_p  vdd sae   vdd vdd sg13_lv_pmos w={columns * 2.3u} l=0.13u pre_layout=0  $ 2 x 1.0u isolation + 0.3u local inverter
Xsae_n  vss sae   vss vss sg13_lv_nmos w={columns * 1.4u} l=0.13u pre_layout=0  $ 1.2u tail + 0.2u local inverter
Xpre_p  vdd pre_n vdd vdd sg13_lv_pmos w={columns * 2.1u} l=0.13u pre_layout=0  $ 2 x 0.8u precharge + 0.5u equalizer
Xwen_n  vss wen   vss vss sg13_lv_nmos w={columns * 2.0u} l=0.13u pre_layout=0  $ 2 x 1.0u write-driver enable
Csae    sae   vss {columns * 3.10f + 8f}
Cpre_n  pre_n vss {columns * 0.86f + 8f}
Cwen    wen   vss {columns * 1.65f + 8f}
.ends

* ---------------------------------------------------------------------------
* clock
* ---------------------------------------------------------------------------
* The input register and the two clock gates that clk shares with the
* self-timing in the macro, idle as in a read, and the macro level's 30 fF
* wire estimate on clk_i.
.subckt clock_load clk vdd vss
Cwire     clk   vss 30f
Xen_reg   en_q  clk vdd vdd vdd vss sg13g2_dfrbpq_1
Xgate_adr gclk1 clk vdd vdd vss sg13g2_lgcp_1
Xgate_din gclk2 clk vss vdd vss sg13g2_lgcp_1
.ends

* ---------------------------------------------------------------------------
* decode wires
* ---------------------------------------------------------------------------
* The macro level's estimates of wle and rowen from the self-timing to the
* decoder's top pins, 50 um each. The predecode lines and the runs of wle and
* rowen along the rows are in the drawn decoder's extraction.
.subckt decode_wires wle rowen vss
Cwle    wle    vss 10f
Crowen  rowen  vss 10f
.ends
