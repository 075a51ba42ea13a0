.. Generated file: change brusram/table.py and run make split-table again.

brusram split table
===================

This file was written by ``make split-table`` on 2026-12-24 from commit 886391b.

1 Table
-------

The tester looks split_ok up in this table at each code of the trim search. Each entry is the lowest split at the latch inputs at sae that the model predicts for that code over the five process corners, each at 1.08 V and 1.32 V and at 0 C and 70 C. At each of these 20 points the model fits a quadratic in the code to the splits of codes 0, 2, 5 and 7 in one block run of the self-timing, the decoder and two extracted columns. Entries are rounded down to 0.1 mV and held in brusram/split_table.txt, which the trim search and the table's own sign-off row read.

The table below gives the lowest prediction at each corner over its four points, and the entry, in mV.

====  =====  =====  =====  =====  =====  =====
Code  tt     ss     ff     sf     fs     Table
====  =====  =====  =====  =====  =====  =====
   0  101.6   91.8  114.0   99.2  101.9   91.8
   1  149.4  136.4  164.7  148.0  150.5  136.3
   2  192.4  176.3  210.3  192.6  193.0  176.3
   3  230.7  211.8  250.9  233.1  229.4  211.7
   4  264.3  242.7  286.5  269.4  259.7  242.6
   5  293.1  269.0  317.0  301.6  283.9  269.0
   6  317.2  290.9  342.5  329.7  301.9  290.8
   7  336.6  308.1  362.9  353.6  313.8  308.1
====  =====  =====  =====  =====  =====  =====

The first entry of at least 120 mV is that of code 1, so a die that reads every code correctly is given code 2.
