* ---------------------------------------------------------------------------
* row_decoder.sp    NAND-NOR row decoder with wordline drivers
* ---------------------------------------------------------------------------
.subckt row_decoder a0 a1 a2 a3 wle wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
Xna0     a0_n         a0           vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ two predecode inputs
Xpa0     a0_n         a0           vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ balanced edges
Xna1     a1_n         a1           vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ two predecode inputs
Xpa1     a1_n         a1           vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ balanced edges
Xna2     a2_n         a2           vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ two predecode inputs
Xpa2     a2_n         a2           vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ balanced edges
Xna3     a3_n         a3           vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ two predecode inputs
Xpa3     a3_n         a3           vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ balanced edges

* predecode of a[1:0], active low
Xnpa0a   pa0_n        a1_n         pa0_m        vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xnpa0b   pa0_m        a0_n         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xppa0a   pa0_n        a1_n         vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge
Xppa0b   pa0_n        a0_n         vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge
Xnpa1a   pa1_n        a1_n         pa1_m        vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xnpa1b   pa1_m        a0           vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xppa1a   pa1_n        a1_n         vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge
Xppa1b   pa1_n        a0           vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge
Xnpa2a   pa2_n        a1           pa2_m        vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xnpa2b   pa2_m        a0_n         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xppa2a   pa2_n        a1           vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge
Xppa2b   pa2_n        a0_n         vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge
Xnpa3a   pa3_n        a1           pa3_m        vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xnpa3b   pa3_m        a0           vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ two-stack into four NOR2
Xppa3a   pa3_n        a1           vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge
Xppa3b   pa3_n        a0           vdd          vdd  sg13_lv_pmos w=0.50u l=0.13u   $ deselect edge

* predecode of a[3:2] with wle, active low
* wle is placed at the top of the stack because it arrives last.
Xnpb0a   pb0_n        wle          pb0_m        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb0b   pb0_m        a3_n         pb0_l        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb0c   pb0_l        a2_n         vss          vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xppb0a   pb0_n        wle          vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ sets row fall
Xppb0b   pb0_n        a3_n         vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first
Xppb0c   pb0_n        a2_n         vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first
Xnpb1a   pb1_n        wle          pb1_m        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb1b   pb1_m        a3_n         pb1_l        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb1c   pb1_l        a2           vss          vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xppb1a   pb1_n        wle          vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ sets row fall
Xppb1b   pb1_n        a3_n         vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first
Xppb1c   pb1_n        a2           vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first
Xnpb2a   pb2_n        wle          pb2_m        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb2b   pb2_m        a3           pb2_l        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb2c   pb2_l        a2_n         vss          vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xppb2a   pb2_n        wle          vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ sets row fall
Xppb2b   pb2_n        a3           vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first
Xppb2c   pb2_n        a2_n         vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first
Xnpb3a   pb3_n        wle          pb3_m        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb3b   pb3_m        a3           pb3_l        vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xnpb3c   pb3_l        a2           vss          vss  sg13_lv_nmos w=1.20u l=0.13u   $ three-stack sets row rise
Xppb3a   pb3_n        wle          vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ sets row fall
Xppb3b   pb3_n        a3           vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first
Xppb3c   pb3_n        a2           vdd          vdd  sg13_lv_pmos w=0.40u l=0.13u   $ address settles first

* row 0
Xpr0a    row0_m       pa0_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr0b    row0         pb0_n        row0_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr0a    row0         pb0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr0b    row0         pa0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni0     wl0_n        row0         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi0     wl0_n        row0         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd0     wl0          wl0_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd0     wl0          wl0_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 1
Xpr1a    row1_m       pa1_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr1b    row1         pb0_n        row1_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr1a    row1         pb0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr1b    row1         pa1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni1     wl1_n        row1         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi1     wl1_n        row1         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd1     wl1          wl1_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd1     wl1          wl1_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 2
Xpr2a    row2_m       pa2_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr2b    row2         pb0_n        row2_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr2a    row2         pb0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr2b    row2         pa2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni2     wl2_n        row2         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi2     wl2_n        row2         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd2     wl2          wl2_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd2     wl2          wl2_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 3
Xpr3a    row3_m       pa3_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr3b    row3         pb0_n        row3_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr3a    row3         pb0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr3b    row3         pa3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni3     wl3_n        row3         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi3     wl3_n        row3         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd3     wl3          wl3_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd3     wl3          wl3_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 4
Xpr4a    row4_m       pa0_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr4b    row4         pb1_n        row4_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr4a    row4         pb1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr4b    row4         pa0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni4     wl4_n        row4         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi4     wl4_n        row4         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd4     wl4          wl4_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd4     wl4          wl4_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 5
Xpr5a    row5_m       pa1_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr5b    row5         pb1_n        row5_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr5a    row5         pb1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr5b    row5         pa1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni5     wl5_n        row5         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi5     wl5_n        row5         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd5     wl5          wl5_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd5     wl5          wl5_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 6
Xpr6a    row6_m       pa2_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr6b    row6         pb1_n        row6_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr6a    row6         pb1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr6b    row6         pa2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni6     wl6_n        row6         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi6     wl6_n        row6         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd6     wl6          wl6_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd6     wl6          wl6_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 7
Xpr7a    row7_m       pa3_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr7b    row7         pb1_n        row7_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr7a    row7         pb1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr7b    row7         pa3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni7     wl7_n        row7         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi7     wl7_n        row7         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd7     wl7          wl7_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd7     wl7          wl7_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 8
Xpr8a    row8_m       pa0_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr8b    row8         pb2_n        row8_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr8a    row8         pb2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr8b    row8         pa0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni8     wl8_n        row8         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi8     wl8_n        row8         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd8     wl8          wl8_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd8     wl8          wl8_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 9
Xpr9a    row9_m       pa1_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr9b    row9         pb2_n        row9_m       vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr9a    row9         pb2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr9b    row9         pa1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni9     wl9_n        row9         vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi9     wl9_n        row9         vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd9     wl9          wl9_n        vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd9     wl9          wl9_n        vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 10
Xpr10a   row10_m      pa2_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr10b   row10        pb2_n        row10_m      vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr10a   row10        pb2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr10b   row10        pa2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni10    wl10_n       row10        vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi10    wl10_n       row10        vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd10    wl10         wl10_n       vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd10    wl10         wl10_n       vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 11
Xpr11a   row11_m      pa3_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr11b   row11        pb2_n        row11_m      vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr11a   row11        pb2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr11b   row11        pa3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni11    wl11_n       row11        vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi11    wl11_n       row11        vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd11    wl11         wl11_n       vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd11    wl11         wl11_n       vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 12
Xpr12a   row12_m      pa0_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr12b   row12        pb3_n        row12_m      vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr12a   row12        pb3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr12b   row12        pa0_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni12    wl12_n       row12        vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi12    wl12_n       row12        vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd12    wl12         wl12_n       vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd12    wl12         wl12_n       vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 13
Xpr13a   row13_m      pa1_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr13b   row13        pb3_n        row13_m      vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr13a   row13        pb3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr13b   row13        pa1_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni13    wl13_n       row13        vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi13    wl13_n       row13        vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd13    wl13         wl13_n       vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd13    wl13         wl13_n       vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 14
Xpr14a   row14_m      pa2_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr14b   row14        pb3_n        row14_m      vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr14a   row14        pb3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr14b   row14        pa2_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni14    wl14_n       row14        vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi14    wl14_n       row14        vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd14    wl14         wl14_n       vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd14    wl14         wl14_n       vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire

* row 15
Xpr15a   row15_m      pa3_n        vdd          vdd  sg13_lv_pmos w=1.00u l=0.13u   $ NOR2 series pull-up
Xpr15b   row15        pb3_n        row15_m      vdd  sg13_lv_pmos w=1.00u l=0.13u   $ late input at output
Xnr15a   row15        pb3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xnr15b   row15        pa3_n        vss          vss  sg13_lv_nmos w=0.30u l=0.13u   $ NOR2 deselect
Xni15    wl15_n       row15        vss          vss  sg13_lv_nmos w=0.80u l=0.13u   $ predriver into 4.5 um
Xpi15    wl15_n       row15        vdd          vdd  sg13_lv_pmos w=0.60u l=0.13u   $ predriver into 4.5 um
Xnd15    wl15         wl15_n       vss          vss  sg13_lv_nmos w=1.50u l=0.13u   $ closes the row
Xpd15    wl15         wl15_n       vdd          vdd  sg13_lv_pmos w=3.00u l=0.13u   $ opens 16 cells and wire
.ends
