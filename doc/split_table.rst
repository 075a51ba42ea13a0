.. Generated file: change brusram/table.py and run make split-table again.

brusram split table
===================

This file was written by ``make split-table`` on 2026-12-24 from commit 34d5741.

1 Table
-------

The tester looks split_ok up in this table at each code of the trim search. Each entry is the lowest split at the latch inputs at sae that the model predicts for that code over the five process corners, each at 1.08 V and 1.32 V and at 0 C and 70 C. At each of these 20 points the model fits a quadratic in the code to the splits of codes 0, 2, 5 and 7 in one block run of the self-timing, the decoder and two extracted columns. Entries are rounded down to 0.1 mV and held in brusram/split_table.txt, which the trim search and the table's own sign-off row read.

The table below gives the lowest prediction at each corner over its four points, and the entry, in mV.

====  =====  =====  =====  =====  =====  =====
Code  tt     ss     ff     sf     fs     Table
====  =====  =====  =====  =====  =====  =====
   0  144.2  145.5  140.9  157.1  117.1  117.0
   1  188.4  183.0  190.1  196.7  167.3  167.2
   2  228.8  215.0  234.8  234.1  212.1  212.1
   3  265.4  245.5  275.1  269.7  251.6  245.4
   4  298.3  274.3  310.9  303.9  285.6  274.2
   5  327.3  301.5  341.2  336.8  314.3  301.4
   6  352.6  327.1  366.0  368.3  337.6  327.0
   7  374.1  351.1  386.6  398.5  355.5  351.0
====  =====  =====  =====  =====  =====  =====

The first entry of at least 120 mV is that of code 1, so a die that reads every code correctly is given code 2.
