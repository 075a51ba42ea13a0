.. Generated file: change brusram/table.py and run make split-table again.

brusram split table
===================

This file was written by ``make split-table`` on 2026-12-24 from commit f720b66 with uncommitted changes.

1 Table
-------

The tester looks split_ok up in this table at each code of the trim search. Each entry is the lowest split at the latch inputs at sae that the model predicts for that code over the five process corners, each at 1.08 V and 1.32 V and at 0 C and 70 C. The model fits the split over the codes of one block run of the self-timing, the decoder and two extracted columns at each of these 20 points. Entries are rounded down to 0.1 mV and held in brusram/split_table.txt, which the trim search and the table's own sign-off row read.

The table below gives the lowest prediction at each corner over its four points, and the entry, in mV.

====  =====  =====  =====  =====  =====  =====
Code  tt     ss     ff     sf     fs     Table
====  =====  =====  =====  =====  =====  =====
   0  101.5   94.3  115.2  102.5  100.2   94.3
   1  148.2  138.7  163.4  148.8  149.0  138.6
   2  190.6  178.5  207.2  191.5  191.8  178.5
   3  228.6  213.8  246.9  230.8  228.6  213.7
   4  262.2  244.5  282.3  266.6  259.4  244.4
   5  291.4  270.6  313.4  298.9  284.1  270.6
   6  316.2  292.2  340.3  327.8  302.8  292.2
   7  336.7  309.3  363.0  353.1  315.5  309.2
====  =====  =====  =====  =====  =====  =====

The first entry of at least 120 mV is that of code 1, so a die that reads every code correctly is given code 2.
