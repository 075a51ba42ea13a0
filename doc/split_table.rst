.. Generated file: change brusram/table.py and run make split-table again.

brusram split table
===================

This file was written by ``make split-table`` on 2026-12-25 from commit 473e7bb.

1 Table
-------

The tester looks split_ok up in this table at each code of the trim search. Each entry is the lowest split at the latch inputs at sae that the model predicts for that code over the five process corners, each at 1.08 V and 1.32 V and at 0 C and 70 C. At each of these 20 points the model fits a quadratic in the code to the splits of codes 0, 2, 5 and 7 in one block run of the self-timing, the decoder and two extracted columns. The lowest prediction is then lowered by 33.5 mV, the largest difference between the model's split and the macro's that the model bench measured over the five corners (row model_split), so that each entry stands for the transistors. Entries are rounded down to 0.1 mV and held in brusram/split_table.txt, which the trim search and the table's own sign-off row read.

The table below gives the lowest prediction at each corner over its four points, and the lowered entry, in mV.

====  =====  =====  =====  =====  =====  =====
Code  tt     ss     ff     sf     fs     Table
====  =====  =====  =====  =====  =====  =====
   0  120.3  131.7  129.6  137.5  102.2   68.6
   1  168.5  168.1  179.4  178.3  150.8  117.2
   2  212.7  202.9  224.8  217.8  195.1  161.5
   3  252.8  236.1  265.7  256.1  235.0  201.4
   4  289.0  267.7  302.2  293.2  270.6  234.1
   5  321.1  297.7  334.2  329.0  301.8  264.1
   6  349.3  326.0  361.7  363.5  328.7  292.5
   7  373.5  352.8  384.8  395.9  351.2  317.6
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
