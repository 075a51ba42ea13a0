* ---------------------------------------------------------------------------
* self_timing.sp    replica-bitline self-timing with trimmed load
* ---------------------------------------------------------------------------
* First typed out by a script that was not kept, and edited by hand since,
* so this file is the source.
.subckt self_timing clk en we trim0 trim1 trim2 wle rowen pre_n sae wen vdd vss

* ---------------------------------------------------------------------------
* wordline enable
* ---------------------------------------------------------------------------

* settle delay
* wle must rise after the address, en and we registers have settled at ss.
* The write drivers then never see a moving input.
Xns0     settle1      clk          vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xps0     settle1      clk          vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xns1     settle2      settle1      vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xps1     settle2      settle1      vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xns2     settle3      settle2      vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xps2     settle3      settle2      vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xns3     settle4      settle3      vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xps3     settle4      settle3      vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xns4     settle5      settle4      vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xps4     settle5      settle4      vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xns5     clk_late     settle5      vss          vss  sg13_lv_nmos w=0.60u l=0.13u   $ sharp edge into the cover
Xps5     clk_late     settle5      vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ sharp edge into the cover

* predecode cover
* Six more stages after clk_late, for the address complement, predecode and
* row select NOR2 to settle before wle rises, with about 125 ps to spare at
* ss, 1.08 V, 0 C. The dummy path leaves after the first four, which sets its
* lead on the data rows.
Xnc0     cover1       clk_late     vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xpc0     cover1       clk_late     vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xnc1     cover2       cover1       vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ delay
Xpc1     cover2       cover1       vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ delay
Xnc2     cover3       cover2       vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xpc2     cover3       cover2       vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xnc3     clk_dummy    cover3       vss          vss  sg13_lv_nmos w=0.60u l=0.13u   $ sharp edge into the dummy NAND3
Xpc3     clk_dummy    cover3       vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ sharp edge into the dummy NAND3
Xnc4     cover5       clk_dummy    vss          vss  sg13_lv_nmos w=0.30u l=0.25u   $ long channel for delay
Xpc4     cover5       clk_dummy    vdd          vdd  sg13_lv_pmos w=0.50u l=0.25u   $ long channel for delay
Xnc5     clk_wle      cover5       vss          vss  sg13_lv_nmos w=0.60u l=0.13u   $ sharp edge into NAND4
Xpc5     clk_wle      cover5       vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ sharp edge into NAND4

* wle = clk and clk_wle and en and not done
* clk as a level ends every access while clk is low, whatever state the
* done latch or the en and we registers power up in.
Xnw1     wle_n        clk_wle      wle_m1       vss  sg13_lv_nmos w=2.00u l=0.13u   $ last arrival at the top
Xnw2     wle_m1       done_n       wle_m2       vss  sg13_lv_nmos w=2.00u l=0.13u   $ four-stack
Xnw3     wle_m2       en           wle_m3       vss  sg13_lv_nmos w=2.00u l=0.13u   $ four-stack
Xnw4     wle_m3       clk          vss          vss  sg13_lv_nmos w=2.00u l=0.13u   $ four-stack
Xpw1     wle_n        clk_wle      vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ NAND4 pull-up
Xpw2     wle_n        done_n       vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ NAND4 pull-up
Xpw3     wle_n        en           vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ NAND4 pull-up
Xpw4     wle_n        clk          vdd          vdd  sg13_lv_pmos w=0.80u l=0.13u   $ fast close on clk fall
Xnwle    wle          wle_n        vss          vss  sg13_lv_nmos w=2.50u l=0.13u   $ drives 16 row NAND3 and logic
Xpwle    wle          wle_n        vdd          vdd  sg13_lv_pmos w=5.00u l=0.13u   $ drives 16 row NAND3 and logic

* write enable
Xnwe1    wen_n        wle          wen_m        vss  sg13_lv_nmos w=1.00u l=0.13u   $ two-stack
Xnwe2    wen_m        we           vss          vss  sg13_lv_nmos w=1.00u l=0.13u   $ two-stack
Xpwe1    wen_n        wle          vdd          vdd  sg13_lv_pmos w=0.80u l=0.13u   $ NAND2 pull-up
Xpwe2    wen_n        we           vdd          vdd  sg13_lv_pmos w=0.80u l=0.13u   $ NAND2 pull-up
Xnwen    wen          wen_n        vss          vss  sg13_lv_nmos w=2.00u l=0.13u   $ 16 write drivers
Xpwen    wen          wen_n        vdd          vdd  sg13_lv_pmos w=4.00u l=0.13u   $ 16 write drivers

* ---------------------------------------------------------------------------
* dummy decode path and dummy wordline
* ---------------------------------------------------------------------------

* NAND3 on clk_dummy and en
* The dummy path starts from clk_dummy and en, ahead of the last two cover
* stages, the wle NAND4 and its inverter, so the dummy wordline leads the data
* rows by four stages. It is a copy of a row's NAND3 and driver.
Xndn1    dummy_n      clk_dummy    dummy_m1     vss  sg13_lv_nmos w=1.20u l=0.13u   $ as row NAND3 stack
Xndn2    dummy_m1     en           dummy_m2     vss  sg13_lv_nmos w=1.20u l=0.13u   $ as row NAND3 stack
Xndn3    dummy_m2     vdd          vss          vss  sg13_lv_nmos w=1.20u l=0.13u   $ as row NAND3 stack
Xpdn1    dummy_n      clk_dummy    vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ as row NAND3
Xpdn2    dummy_n      en           vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u   $ as row NAND3
Xpdn3    dummy_n      vdd          vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ copy, held off

* wordline driver
* The lead makes up for the two stages of the done latch in the sae path, so
* sae fires as the data rows close and the bitlines stop near the split that
* sae sees. dwl falls with clk_dummy, after every data row has closed.
Xnddd    dwl          dummy_n      vss          vss  sg13_lv_nmos w=2.00u l=0.13u   $ as the row driver
Xpddd    dwl          dummy_n      vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ as the row driver

* row of load cells on a floating bitline pair
* Bitlines tied to vdd drew 16 read currents (about 1 mA at tt) for as long
* as dwl was high. The shared pair discharges within picoseconds and then
* carries no current, while the wordline still sees the full gate load.
Xload0   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload1   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload2   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload3   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload4   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload5   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload6   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload7   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload8   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload9   load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload10  load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload11  load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload12  load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload13  load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload14  load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row
Xload15  load_bl load_blb dwl vdd vss as8_cell   $ gate load of a data row

* wordline wire stand-in
* The heaviest data row of the extracted column carries 1.357 fF of wordline
* wiring per column, and each extracted load cell above brings 1.201 fF of its
* own, so the stand-in adds 16 x (1.357 - 1.201) fF. Update both figures when
* the cell or the column is redrawn.
Cwire    dwl          vss          2.5f

* ---------------------------------------------------------------------------
* replica column
* ---------------------------------------------------------------------------

* 5 active replica cells storing 0
Xral0    rbl          dwl          rq0          vss  sg13_lv_nmos w=0.20u l=0.22u   $ as cell access al
Xrnl0    rq0          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn0    rq0          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral1    rbl          dwl          rq1          vss  sg13_lv_nmos w=0.20u l=0.22u   $ as cell access al
Xrnl1    rq1          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn1    rq1          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral2    rbl          dwl          rq2          vss  sg13_lv_nmos w=0.20u l=0.22u   $ as cell access al
Xrnl2    rq2          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn2    rq2          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral3    rbl          dwl          rq3          vss  sg13_lv_nmos w=0.20u l=0.22u   $ as cell access al
Xrnl3    rq3          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn3    rq3          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral4    rbl          dwl          rq4          vss  sg13_lv_nmos w=0.20u l=0.22u   $ as cell access al
Xrnl4    rq4          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn4    rq4          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
* 11 idle replica cells, the rest of the column height
Xral5    rbl          vss          rq5          vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl5    rq5          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn5    rq5          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral6    rbl          vss          rq6          vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl6    rq6          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn6    rq6          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral7    rbl          vss          rq7          vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl7    rq7          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn7    rq7          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral8    rbl          vss          rq8          vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl8    rq8          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn8    rq8          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral9    rbl          vss          rq9          vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl9    rq9          vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn9    rq9          vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral10   rbl          vss          rq10         vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl10   rq10         vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn10   rq10         vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral11   rbl          vss          rq11         vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl11   rq11         vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn11   rq11         vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied

Xral12   rbl          vss          rq12         vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl12   rq12         vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn12   rq12         vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral13   rbl          vss          rq13         vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl13   rq13         vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn13   rq13         vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral14   rbl          vss          rq14         vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl14   rq14         vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn14   rq14         vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied
Xral15   rbl          vss          rq15         vss  sg13_lv_nmos w=0.20u l=0.22u   $ access held off
Xrnl15   rq15         vdd          vss          vss  sg13_lv_nmos w=0.40u l=0.13u   $ as cell nl, gate tied
Xrhn15   rq15         vdd          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ as cell hn, gate tied

* precharge and wire stand-in
Xrpre    rbl          replica_pre_n vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ as column precharge
Xrwire   vss          rbl          vss          vss  sg13_lv_nmos w=0.80u l=0.80u   $ 8 fF bitline wire

* trim load
* Each unit is a PMOS switch into an NMOS gate load. A PMOS switch passes
* the full bitline swing near vdd, where the detector trips.
Xnt0     trim0_n      trim0        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ static
Xpt0     trim0_n      trim0        vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ static
Xnt1     trim1_n      trim1        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ static
Xpt1     trim1_n      trim1        vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ static
Xnt2     trim2_n      trim2        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ static
Xpt2     trim2_n      trim2        vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ static
Xts0     trim_cap0    trim0_n      rbl          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ switch, trim0
Xtc0     vss          trim_cap0    vss          vss  sg13_lv_nmos w=1.20u l=1.00u   $ unit load
Xts1     trim_cap1    trim1_n      rbl          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ switch, trim1
Xtc1     vss          trim_cap1    vss          vss  sg13_lv_nmos w=1.20u l=1.00u   $ unit load
Xts2     trim_cap2    trim1_n      rbl          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ switch, trim1
Xtc2     vss          trim_cap2    vss          vss  sg13_lv_nmos w=1.20u l=1.00u   $ unit load
Xts3     trim_cap3    trim2_n      rbl          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ switch, trim2
Xtc3     vss          trim_cap3    vss          vss  sg13_lv_nmos w=1.20u l=1.00u   $ unit load
Xts4     trim_cap4    trim2_n      rbl          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ switch, trim2
Xtc4     vss          trim_cap4    vss          vss  sg13_lv_nmos w=1.20u l=1.00u   $ unit load
Xts5     trim_cap5    trim2_n      rbl          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ switch, trim2
Xtc5     vss          trim_cap5    vss          vss  sg13_lv_nmos w=1.20u l=1.00u   $ unit load
Xts6     trim_cap6    trim2_n      rbl          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ switch, trim2
Xtc6     vss          trim_cap6    vss          vss  sg13_lv_nmos w=1.20u l=1.00u   $ unit load

* ---------------------------------------------------------------------------
* detector, done latch and sense enable
* ---------------------------------------------------------------------------

* read phase
Xnclk    clk_n        clk          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ local complement
Xpclk    clk_n        clk          vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ local complement
Xprd1    read_m       we           vdd          vdd  sg13_lv_pmos w=0.80u l=0.13u   $ NOR2 series pull-up
Xprd2    read         clk_n        read_m       vdd  sg13_lv_pmos w=0.80u l=0.13u   $ NOR2 series pull-up
Xnrd1    read         clk_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ clears on clk low
Xnrd2    read         we           vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ held low on writes

* detector
Xndet    det          rbl          vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ weak, high trip point
Xpdet    det          rbl          vdd          vdd  sg13_lv_pmos w=5.00u l=0.13u   $ strong, trips on a small drop

* done latch, cleared while clk is low or we is high
Xnlt1    done_n       det          done_m       vss  sg13_lv_nmos w=1.00u l=0.13u   $ OAI21 set, into the sae path
Xnlt2    done_n       done         done_m       vss  sg13_lv_nmos w=0.50u l=0.13u   $ OAI21 hold
Xnlt3    done_m       read         vss          vss  sg13_lv_nmos w=1.00u l=0.13u   $ OAI21 clear
Xplt1    done_p       det          vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ OAI21 series
Xplt2    done_n       done         done_p       vdd  sg13_lv_pmos w=0.50u l=0.13u   $ OAI21 series
Xplt3    done_n       read         vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ OAI21 clear
Xndone   done         done_n       vss          vss  sg13_lv_nmos w=0.60u l=0.13u   $ latch feedback
Xpdone   done         done_n       vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u   $ fast rise into the sae NAND2

* row enable, a strong copy of the done latch's OAI21
* rowen falls one stage after the detector, as done_n does, and closes every
* data row two stages later, so the bitlines stop near the
* split that sae sees. It is high whenever read is low, so writes never see it.
Xnrw1    rowen        det          rowen_m      vss  sg13_lv_nmos w=5.00u l=0.13u   $ 16 NAND2 predrivers, falls fast
Xnrw2    rowen        done         rowen_m      vss  sg13_lv_nmos w=1.00u l=0.13u   $ holds the row closed
Xnrw3    rowen_m      read         vss          vss  sg13_lv_nmos w=5.00u l=0.13u   $ two-stack
Xprw1    rowen_p      det          vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ series pull-up
Xprw2    rowen        done         rowen_p      vdd  sg13_lv_pmos w=1.00u l=0.13u   $ series pull-up
Xprw3    rowen        read         vdd          vdd  sg13_lv_pmos w=1.50u l=0.13u   $ reopens while clk is low

* sense window, read phase
Xpsw1    window_m     we           vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpsw2    window       clk_n        window_m     vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xnsw1    window       we           vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2
Xnsw2    window       clk_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2

* local copy of pre_n
* pre_off is high while precharge is off. Two small stages keep the reset
* load off pre_n and let precharge start before the isolation reopens.
Xnpo     pre_on       pre_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ light load on pre_n
Xppo     pre_on       pre_n        vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ light load on pre_n
Xnpf     pre_off      pre_on       vss          vss  sg13_lv_nmos w=1.00u l=0.13u   $ drives the reset pull-up
Xppf     pre_off      pre_on       vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u   $ drives the reset pull-up

* sae = done and window, held until precharge
* The isolation PMOS and the latch tail share sae, so while sae falls both
* conduct and the latch pulls the low bitline down. sae therefore stays high
* until precharge is on, so the tail turns off while precharge holds the
* bitlines. The pulse then ends nanoseconds after the output latch has set.
Xnsa1    sae_n        done         sae_m        vss  sg13_lv_nmos w=6.00u l=0.13u   $ fast path at the top
Xnsa3    sae_m        window       vss          vss  sg13_lv_nmos w=6.00u l=0.13u   $ two-stack
Xnsh1    sae_n        sae          hold_m       vss  sg13_lv_nmos w=0.50u l=0.13u   $ holds sae after done clears
Xnsh2    hold_m       pre_off      vss          vss  sg13_lv_nmos w=0.50u l=0.13u   $ released by precharge
Xpsa1    sae_p        done         vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ light load on done
Xpsa3    sae_p        window       vdd          vdd  sg13_lv_pmos w=4.00u l=0.13u   $ carries the reset
Xpsh     sae_n        sae          sae_p        vdd  sg13_lv_pmos w=1.00u l=0.13u   $ keeps sae_n high while idle
Xpsr     sae_n        pre_off      sae_p        vdd  sg13_lv_pmos w=4.00u l=0.13u   $ reset, twice the old pull-up with Xpsa3
Xnsae    sae          sae_n        vss          vss  sg13_lv_nmos w=4.00u l=0.13u   $ 16 sense amplifiers, about 70 fF
Xpsae    sae          sae_n        vdd          vdd  sg13_lv_pmos w=12.00u l=0.13u   $ 16 sense amplifiers, about 70 fF

* ---------------------------------------------------------------------------
* precharge control
* ---------------------------------------------------------------------------

* dummy wordline sense
* The low trip point and two more stages hold precharge off until the
* wordlines have fallen to about 10% of vdd.
Xndws    dwl_off      dwl          vss          vss  sg13_lv_nmos w=1.00u l=0.13u   $ low trip point
Xpdws    dwl_off      dwl          vdd          vdd  sg13_lv_pmos w=0.20u l=0.13u   $ weak, low trip point
Xndwo    dwl_on       dwl_off      vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ restores polarity
Xpdwo    dwl_on       dwl_off      vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ restores polarity
Xndwl1   dwl_late_n   dwl_on       vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ hold-off delay
Xpdwl1   dwl_late_n   dwl_on       vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ hold-off delay
Xndwl2   dwl_late     dwl_late_n   vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ hold-off delay
Xpdwl2   dwl_late     dwl_late_n   vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ hold-off delay

* replica precharge, off with wle or dwl_on or dwl_late
* The replica keeps the release from wle that the sense timing was set on.
* The detector trips as the replica precharge lets go, because the dummy
* wordline is already high, so this edge sets when sae fires. Its driver
* and load are a quarter-scale copy of the column precharge drive that the
* replica shared before, so that the edge tracks it over corners.
Xppr1    pre_m1       dwl_late     vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u   $ NOR3 series pull-up
Xppr2    pre_m2       dwl_on       pre_m1       vdd  sg13_lv_pmos w=2.00u l=0.13u   $ NOR3 series pull-up
Xppr3    replica_pre  wle          pre_m2       vdd  sg13_lv_pmos w=2.00u l=0.13u   $ NOR3 series pull-up
Xnpr1    replica_pre  wle          vss          vss  sg13_lv_nmos w=2.00u l=0.13u   $ fast precharge release
Xnpr2    replica_pre  dwl_on       vss          vss  sg13_lv_nmos w=0.50u l=0.13u   $ NOR3
Xnpr3    replica_pre  dwl_late     vss          vss  sg13_lv_nmos w=0.50u l=0.13u   $ NOR3
Xnrpl    vss          replica_pre  vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ rest of the full-size inverter's gate
Xprpl    vdd          replica_pre  vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ rest of the full-size inverter's gate
Xnrpr    replica_pre_n replica_pre vss          vss  sg13_lv_nmos w=0.50u l=0.13u   $ quarter of the column driver
Xprpr    replica_pre_n replica_pre vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ quarter of the column driver
Xprpg    vdd          replica_pre_n vdd          vdd  sg13_lv_pmos w=7.40u l=0.13u   $ quarter of 16 column gates, less the replica's
Xnrpw    vss          replica_pre_n vss          vss  sg13_lv_nmos w=0.65u l=0.65u   $ quarter of the 21 fF pre_n wire

* column precharge, pre_n = (clk_dummy and en) or dwl_on or dwl_late
* Released from clk_dummy, four stages ahead of the rows, so that pre_n is
* high before any row opens with the columns' load on it. en keeps
* precharge on through idle cycles.
Xpcp1    pre_p1       dwl_late     vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u   $ AOI211 series pull-up
Xpcp2    pre_p2       dwl_on       pre_p1       vdd  sg13_lv_pmos w=2.00u l=0.13u   $ AOI211 series pull-up
Xpcp3    pre          clk_dummy    pre_p2       vdd  sg13_lv_pmos w=0.50u l=0.13u   $ AOI211 pull-up, light on clk_dummy
Xpcp4    pre          en           pre_p2       vdd  sg13_lv_pmos w=0.50u l=0.13u   $ AOI211 pull-up
Xncp1    pre          clk_dummy    pre_m3       vss  sg13_lv_nmos w=1.00u l=0.13u   $ precharge release, light on clk_dummy
Xncp2    pre_m3       en           vss          vss  sg13_lv_nmos w=1.00u l=0.13u   $ precharge release
Xncp3    pre          dwl_on       vss          vss  sg13_lv_nmos w=0.50u l=0.13u   $ AOI211
Xncp4    pre          dwl_late     vss          vss  sg13_lv_nmos w=0.50u l=0.13u   $ AOI211
Xnpre    pre_n        pre          vss          vss  sg13_lv_nmos w=2.00u l=0.13u   $ 16 columns
Xppre    pre_n        pre          vdd          vdd  sg13_lv_pmos w=4.00u l=0.13u   $ 16 columns, off before the row opens
.ends
