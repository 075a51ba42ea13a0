.. Generated file: change brusram/table.py and run make split-table again.

brusram split table
===================

This file was written by ``make split-table`` on 2026-12-25 from commit 8ca59a4.

1 Table
-------

The tester looks split_ok up in this table at each code of the trim search. Each entry is the lowest split at the latch inputs at sae that the model predicts for that code over the five process corners, each at 1.08 V and 1.32 V and at 0 C and 70 C. At each of these 20 points the model fits a quadratic in the code to the splits of codes 0, 2, 5 and 7 in one block run of the self-timing, the decoder and two extracted columns. The lowest prediction is then lowered by 17.7 mV, the largest difference between the model's split and the macro's that the model bench measured over the five corners (row model_split), so that each entry stands for the transistors. Entries are rounded down to 0.1 mV and held in brusram/split_table.txt, which the trim search and the table's own sign-off row read.

The table below gives the lowest prediction at each corner over its four points, and the lowered entry, in mV.

====  =====  =====  =====  =====  =====  =====
Code  tt     ss     ff     sf     fs     Table
====  =====  =====  =====  =====  =====  =====
   0   58.4   65.4   56.7   79.0   39.5   21.8
   1  111.8  111.4  114.8  124.7   94.4   76.7
   2  160.4  153.8  167.2  168.0  144.6  126.9
   3  204.1  191.5  213.5  208.8  190.1  172.4
   4  242.9  225.8  253.2  247.0  230.9  208.1
   5  276.9  256.5  288.0  282.7  266.4  238.8
   6  306.0  283.8  317.9  315.9  294.2  266.0
   7  330.3  307.5  342.9  346.6  316.7  289.7
====  =====  =====  =====  =====  =====  =====

The model's split error at each corner, in mV, is given below.

======  =====
Corner  Error
======  =====
    tt   12.7
    ss    6.1
    ff   11.0
    sf    7.2
    fs   17.7
======  =====

The first entry of at least 120 mV is that of code 2, so a die that reads every code correctly is given code 3.
