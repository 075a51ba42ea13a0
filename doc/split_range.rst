.. Generated file: change brusram/splits.py and run make split-range again.

brusram bitline split by trim code
==================================

This file was written by ``make split-range`` on 2026-12-24 from commit 015631f with uncommitted changes.

1 Runs
------

Every point is one transient of the whole macro, with the extracted cell and column and the schematic decoder, write drivers and self-timing, on the kit models of its corner. Word 0 is written with 0x5555 and word 1 with 0xAAAA, and word 0 is then read once at each code from 0 to 7, with the trim pins changed between cycles. The split is taken on columns 0 and 15, which hold opposite values, at the 50% point of the rising sae, and each figure is the smaller of the two. A point is named by its corner, supply and temperature. The split of one row differs from the next by about 15 mV, and the sign-off rows judge the production code over all 16 rows.

2 Bitline split at sae
----------------------

The table below gives the bitline split in mV for every code and point, and the worst over all points.

====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====
Code  tt      tt      tt      tt      ss      ss      ss      ss      ff      ff      ff      ff      sf      sf      sf      sf      fs      fs      fs      fs      Worst
      1.08 V  1.08 V  1.32 V  1.32 V  1.08 V  1.08 V  1.32 V  1.32 V  1.08 V  1.08 V  1.32 V  1.32 V  1.08 V  1.08 V  1.32 V  1.32 V  1.08 V  1.08 V  1.32 V  1.32 V
      0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C    0 C     70 C
====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====
   0      98     117     168     173      92     129     154     166     115     144     169     176      99     119     160     176      80     132     168     182     80
   1     160     178     229     241     147     161     220     221     179     189     234     238     170     173     227     227     153     176     226     245    147
   2     209     222     283     297     193     207     278     278     234     244     298     300     210     210     283     285     214     230     291     304    193
   3     248     265     343     353     229     248     324     338     275     287     359     357     257     253     335     339     255     275     349     364    229
   4     307     323     414     421     275     291     392     395     335     335     425     425     307     304     404     400     312     333     423     437    275
   5     342     365     472     482     319     342     452     455     377     389     490     483     345     347     457     455     356     375     481     499    319
   6     402     419     543     546     361     381     515     534     436     443     553     541     403     398     527     522     413     432     547     567    361
   7     445     470     617     611     414     439     588     584     482     489     627     602     450     440     603     589     465     479     631     636    414
====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======  =====

3 Production code
-----------------

The production code is the lowest code whose worst split is at least 120 mV, plus one, and at most 7.
Code 1 is the lowest code with a worst split of at least 120 mV (147 mV), so the rule gives code 2.

4 Range rules
-------------

The trim range must meet the rules below at every point.

===========================================  =====  ==============
Rule                                         State  Failing points
===========================================  =====  ==============
code 0 below 120 mV at some point            holds
code 6 at least 120 mV at every point        holds
code 7 at least twice code 0 at every point  holds
split rising with the code at every point    holds
===========================================  =====  ==============

5 Wrong bits and failed points
------------------------------

Every read returned the written word at every point that ran.
