.. Generated file: change brusram/table.py and run make split-table again.

brusram split table
===================

This file was written by ``make split-table`` on 2026-12-25 from commit 8ada518.

1 Table
-------

The tester looks split_ok up in this table at each code of the trim search. Each entry is the lowest split at the latch inputs at sae that the model predicts for that code over the five process corners, each at 1.08 V and 1.32 V and at 0 C and 70 C. At each of these 20 points the model fits a quadratic in the code to the splits of codes 0, 2, 5 and 7 in one block run of the self-timing, the decoder and two extracted columns. The lowest prediction is then lowered by 33.5 mV, the largest difference between the model's split and the macro's that the model bench measured over the five corners (row model_split), so that each entry stands for the transistors. Entries are rounded down to 0.1 mV and held in brusram/split_table.txt, which the trim search and the table's own sign-off row read.

The table below gives the lowest prediction at each corner over its four points, and the lowered entry, in mV.

====  =====  =====  =====  =====  =====  =====
Code  tt     ss     ff     sf     fs     Table
====  =====  =====  =====  =====  =====  =====
   0  123.1  124.7  122.1  137.5   98.3   64.7
   1  171.0  167.6  174.1  179.0  152.7  119.1
   2  214.5  206.2  220.8  218.8  201.4  167.9
   3  254.1  239.3  262.3  256.4  244.5  205.8
   4  289.5  269.9  298.7  292.4  282.0  236.3
   5  320.7  297.8  329.9  327.6  311.1  264.2
   6  347.7  323.1  355.9  361.2  333.8  289.6
   7  370.5  345.9  376.7  392.6  351.0  312.3
====  =====  =====  =====  =====  =====  =====

The model's split error at each corner, in mV, is given below.

======  =====
Corner  Error
======  =====
    tt   25.6
    ss   19.0
    ff   15.9
    sf   20.2
    fs   33.5
======  =====

The first entry of at least 120 mV is that of code 2, so a die that reads every code correctly is given code 3.
