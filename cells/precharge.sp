* ---------------------------------------------------------------------------
* precharge.sp    bitline precharge and equalizer
* ---------------------------------------------------------------------------
.subckt precharge bl blb pre_n vdd vss
Xpl  bl  pre_n vdd vdd sg13_lv_pmos w=0.80u l=0.13u   $ restores a written bitline to 95 % in 0.35 ns at ss
Xpr  blb pre_n vdd vdd sg13_lv_pmos w=0.80u l=0.13u   $ same as Xpl
Xeq  bl  pre_n blb vdd sg13_lv_pmos w=0.50u l=0.13u   $ equalizer, closes the last few mV
.ends
