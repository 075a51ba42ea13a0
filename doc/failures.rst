=======================
brusram design failures
=======================

Each design failure met on the way is kept here with its cause and fix. The
figures come from design runs of the named block or bench at the named corner,
outside CI, unless they name the sign-off run.

1. Cell
=======

1.1 Read current and write trip with the first-cut sizes
---------------------------------------------------------

With the first-cut sizes the read current at tt was 95 uA on the q side and
74 uA on the qb side, above the 30 uA to 60 uA that the bitline timing wants,
and the write trip at sf, 1.08 V, 0 C was 222 mV before mismatch, which left
no room for the 200 mV design target once about 16 mV of sigma is taken off.
Narrower access devices with longer channels and longer pull-ups (pl, pr and
hp) brought the read current to 62 uA and 54 uA and the trip at sf to 220 mV
after mismatch, and raised the Qc ratio.

1.2 Write trip and read SNM decks voided by their own measures
---------------------------------------------------------------

The first decks used ``meas`` to find the crossings. A measure that is
expected to find nothing voids the run under sign-off, and each measure
printed its own ``name = value`` line, which was read as a figure. Both decks
now scan the swept vectors in the control section and print only their figure.

1.3 Qc search too slow
----------------------

A 0.5 ps step over 2 ns took 56 s for each supply and temperature. A 1 ps step
over 1.2 ns took 24 s. Qc moved by about 4% between step sizes of 0.25 ps and
2 ps with no steady trend, which is taken as the resolution of the figure.

1.4 Extra pull-up taken for the 6T pull-up
------------------------------------------

Widening hp to 0.25/0.36 to raise the Qc ratio gave it a larger W/L than pl,
so the qc bench, which takes the weaker PMOS of the pair on q as the extra
inverter, built its 6T reference with hp and dropped pl. The ratio fell from
1.67 at 0.20/0.36 to 1.64 although the cell was stronger, and at 0.15/0.26,
equal to pl, the bench stopped. hp is now 0.15/0.27, just weaker than pl, which gave 1.73
at ss, 0 C and a write trip of 204 mV at sf, 1.08 V, 0 C on the schematic.

2. Column
=========

2.1 Slow latch
--------------

With 1.0/0.5 NMOS and 0.5/0.5 PMOS latch devices both latch nodes hung near
0.45 V for hundreds of picoseconds, and both outputs rose. Regeneration speed
goes as 1/L squared, so the same gate area was reshaped to short channels
(3.0/0.2 NMOS, 2.0/0.13 PMOS).

2.2 Outputs moved during writes
-------------------------------

With plain output inverters the latch nodes follow the bitlines through the
isolation devices while sae is low, so a write drove an output high and
flipped dout between reads. The output stage is now gated by sae.

2.3 Both outputs high at metastability
--------------------------------------

A bisection step of the offset bench landed within microvolts of the offset,
and the latch hung near 0.5 V, above the trip point of a CMOS gate, so both
outputs rose. Each output pull-up is now fed from the opposite latch node, so
an output rises only once the nodes have split by a threshold voltage, and the
bench reads the outputs 3 ns after sae.

2.4 Offset bisection hung with no mismatch
------------------------------------------

A first probe at exactly zero split left a matched latch metastable. The
bracket is shifted by a quarter of the last step.

2.5 Isolation too weak, bitline too heavy
-----------------------------------------

4 um isolation devices gave a 13.4 ps time constant at ss once the latch had
grown. 6 um meets 10 ps but raises the bitline to about 42.5 fF, twice the
20 fF of the first budget, so the replica column and the split targets were
set against the heavier bitline.
The energy row later forced the sense amplifier back to its offset size
(section 4.2). With 1.0 um isolation the latch nodes lag the bitlines, and
the latch split at sae is about half the bitline split (131 mV against
244 mV at tt, code 3, design run of the ``trim`` bench), which the offset of
about 9 mV sigma leaves ample.

2.6 Nominal offset of the drawn column
--------------------------------------

The offset bench was rebuilt to fire the amplifier as the macro does, on
precharged floating bitlines with the extracted column's load, the
self-timing's sae driver and width path, and the output latch and its wires
as load. Without mismatch it gives +10.2 mV at tt on the extracted column and
-0.35 mV on the schematic column, against the nominal row's 2 mV. The drawn
bitline pair and latch nodes are not balanced (design review of the release,
RV-12 and RV-13), so the sae edge kicks the two sides unequally as the latch
decides. The balanced redraw of the column (section 5.4 to 5.7) is the fix.
On the redrawn column the nominal offset is -1.58 mV to -1.71 mV at the five
corners (design run ``signoff sim signoff/brusram.toml sa_offset --samples 0``).

2.7 Amplifier outputs near the offset
-------------------------------------

Within the macro's sae pulse the amplifier outputs reach a logic level only
well away from the offset. At tt on the extracted column, with the source
split stepped by 50 uV through the offset, the winning output stayed below
half the supply from 0.3 mV below to 0.7 mV above the offset, and a 0 read
whose outb peaked at 0.58 V left the output latch at 1. At ss, 1.08 V, 0 C
the winning output stayed below 0.62 V up to 3.4 mV above the offset. The
output pull-up runs only while sae is high, through two 0.6 um PMOS fed from
the latch node (design review of the release, RV-17). The bench therefore
takes its decision from the latch nodes, which must stand half the supply
apart as sae falls, and requires the outputs to agree with it. The output
stage itself waits for the RV-17 fix.

2.8 Latch not resolved within the sae pulse
-------------------------------------------

Even the latch nodes resolve slowly near the offset. At ss, 1.08 V, 0 C, with
the source split stepped by 0.5 mV, they stood 0.84 V, 0.12 V and 0.78 V apart
at the sae fall at 3.5 mV, 4.0 mV and 4.5 mV, so a probe near 4.0 mV cannot
decide within the pulse. The band is of the order of the last 0.5 mV step of
the bisection, and a probe inside it stops the run without a figure. The
nominal runs at fs and at ss, 0 C stopped this way, and so did 2, 10 and 1 of
the 30 mismatch samples at tt, ss and fs, so the offset sigma rows give no
figure on this bench. Such a probe sits within the band of the offset, so
the bench now decides a probe inside the bracket on the sign of the latch
split once the nodes stand 50 mV apart, and ends the search on a probe whose
nodes stand closer than that, taking its split as the offset. The bracket
ends must still decide cleanly. The nominal run at ss, 0 C then gives
-1.24 mV on the redrawn column.

3. Decoder and self-timing
==========================

3.1 Split far above target
--------------------------

The first sae path went through a three-stack OAI211 into the sae driver, so
sae took 200 ps to rise and the split passed 1 V at code 0. A two-stack OAI21
fed straight from the detector, with the read and window qualifiers made
beforehand, brought it to about 360 mV. The rest of the split comes from the
detector-to-sae delay into about 200 fF of sae load (16 sense amplifiers).
Code 0 still split 292 mV at tt and code 7 493 mV in the first sign-off run,
so every code passed 120 mV at every corner and the trim did nothing. Section
3.7 gives the fix.

3.2 Precharge on as the wordline rose
-------------------------------------

The pre_n driver (4 um PMOS) was too weak for 16 precharges, and precharge
was still on 35 ps to 45 ps after a wordline started to rise. An 8 um driver
and a 2 um NMOS on wle in the NOR3 gave 39 ps of margin at tt and 74 ps at ss.
With the smaller precharge load of the resized sense amplifier a 4 um
driver keeps the overlap of precharge and an open row at 0 ps at tt (design
run of the ``trim`` bench).

3.3 Clock to wle over budget at ss
----------------------------------

The settle chain first ended in a slow long-channel edge, for 0.49 ns at tt
and 0.74 ns at ss. A sharp last inverter and a 2 um NAND4 stack brought it to
0.42 ns and 0.64 ns. The clock-gated registers have a clock-to-output of
0.53 ns at ss, not the 0.35 ns of the first budget, so the 0.40 ns budget of
clk to wle cannot hold together with the settle rule of the second design
review finding. The settle rule was kept. Clocking the address and we
registers straight from the clock with a hold multiplexer would recover
about 0.2 ns.

3.4 sae width at ss
-------------------

Five long-channel inverters set the sae width to 0.61 ns at tt and 0.93 ns at
ss. Four minimum-length inverters gave 0.44 ns at tt and 0.70 ns at ss, above
the intended 0.3 ns to 0.5 ns at ss.

3.5 Replica cells copied the first-cut cell
-------------------------------------------

The replica access devices were first drawn at the first-cut access size
(0.35/0.13), while the cell had moved to 0.20/0.22, so the replica ran about
twice the data cell current and would not track it over corners. The replica
access devices now copy the cell.

3.6 Dummy row drew read current for the whole access
----------------------------------------------------

The 16 load cells on the dummy wordline had their bitlines tied to vdd, so
each cell drew its read current for as long as the dummy wordline was high,
about 0.86 mA at tt and the whole clock-high time of a write. The energy per
write came to 8 pJ at tt. The load cells now share one floating bitline pair,
which discharges at once and then carries no current, and the write energy
fell to 3.1 pJ.

3.7 Trim range above the split target
-------------------------------------

With the smaller sense amplifier the bitline fell to about 22 fF and slewed
twice as fast, so code 0 split 474 mV at tt (design run of the ``code``
bench). Three steps brought it down, each measured with the ``code`` bench at
code 0 and tt:

- closing the rows from rowen and a faster sae path (two-stack of 6 um into a
  12 um PMOS driver): 289 mV, with sae 133 ps after the 50% wordline;
- the dummy wordline driven straight from the dummy NAND3, two stages ahead of
  the data rows: 196 mV;
- all 16 replica cells active and a larger trim unit (3.0/1.0 NMOS gate):
  155 mV at tt and 107 mV at sf, with code 7 at 446 mV at tt.

Code 0 then fell below 120 mV at the weak end. The swing row of section 3.8
changed the timing again.

3.8 Bitline swing past twice the split at ss
--------------------------------------------

With sae two stages after the detector and the rows closing three stages
after it, the bitlines ran on for about 150 ps past sae at ss, 1.08 V, 0 C.
At code 2 the split was 130 mV and the swing at wordline close 504 mV, a ratio
of 2.67 (design run of the ``trim`` bench on the extracted column). The swing
after sae does not shrink with the code, so no production code could meet a
ratio of 2 there. sae now follows the done latch, two stages behind rowen,
so the rows are closing as the amplifiers fire, and the dummy path starts
from clk_late and en, ahead of the wle NAND4 and its inverter, to make up the
two stages. The earlier replica then fired too soon (code 2 split 38 mV at
tt), so only 5 of the 16 replica cells are active and the trim unit is a
1.2/1.0 NMOS gate. The ``code`` bench then gave 104 mV, 233 mV and 519 mV at
codes 0, 2 and 7 at tt, with the swing within a few mV of the split.

3.9 Output latch not set within the sae pulse
---------------------------------------------

With sae starting from done, the pulse lost two stages of width and ended
after about 0.4 ns at tt. At code 0 the bits going from 0 to 1 rose to about
half the supply and fell back, because the doutb gate is the stronger side of
the output latch (section 4.4), and a read returned 8 wrong bits. Four more
inverters in the width chain fixed it.

After sae ends, the isolation devices reconnect the low latch node to its
bitline, which then shares its charge down to about 0.5 V until precharge
(the read plot of the README, CI run at tt). The energy figures include this,
and the read stays at 2.70 pJ at tt. It is left as it is.

3.10 Rows opened after rowen once the decode wires were added
-------------------------------------------------------------

The first run of the ``rows`` bench at ss, 1.08 V, 0 C, with wire estimates of
10 fF on each predecode line and on rowen and 6 fF on wle, found the a[1:0]
predecode settling up to 125 ps after wle and the rows rising 480 ps to
530 ps after wle, through the gated NAND3, the row NOR2, the rowen NAND2 and
the driver. rowen fell before word 10 rose, so that read opened no row. The
predecoders are now static, wle gates each row at the top of a NAND3
predriver with rowen and the row select below it, and a predecode cover after
clk_late lets the row select settle before wle. The dummy path leaves the
cover two stages ahead of wle, so it keeps its lead on the data rows.

3.11 Row select settling with wle
---------------------------------

With four cover stages the deselect of the previous row, through 0.3 um NMOS
in the row NOR2, ended only 50 ps before wle at ss, 1.08 V, 0 C. With 0.8 um
NMOS, and with the time step of section 3.12, the select of word 10 still rose
only 20 ps before wle after a read of word 5, and that wordline rose 15 ps
later than the others. Two more cover stages ahead of the dummy path fixed it
(section 5, wordline_spread_cold).

3.12 Wordline spread set by the solver's steps
----------------------------------------------

Near the wordline and wle edges ngspice took steps of 30 ps to 60 ps in the
macro runs, and the 50% points were interpolated between them. In the same
run clk_late moved by up to 17 ps from cycle to cycle. The ``rows`` bench now
limits the step to 10 ps, which the tool notes find within 3 ps of a
converged run, and clk_late then moves by 2 ps. An eight-cycle run takes
about 15 minutes at ss.

3.13 Output latch not set within the sae pulse at ss
----------------------------------------------------

With the latch node relieved of the dout load, a read from 0 to 1 still left
it at 41% of vdd when sae fell at ss, 1.08 V, 0 C, and at 65% at tt, 0 C. The
amplifier's output pull-up, two 0.6 um PMOS in series fed from the latch
node, took about 0.5 ns at ss to pull its output past the NOR threshold, and
the set side of the latch is the weaker one. Six more inverters in the sae
width chain leave the node above 99% of vdd at ss, 0 C and at tt, 27 C. The
sense amplifier was left as it is.

3.14 Energy per read with a dout buffer
---------------------------------------

With sg13g2_buf_2 on the latch node and twice one flip-flop and 10 fF of
wire on every dout, the read of the ``rows`` bench that flips every dout bit
took 3.18 pJ at tt, against 2.73 pJ for the same read before the change.
The decode wires and the wle fan-out of 16 rows account for about 0.1 pJ and
the dout path for the rest. An inverter from doutb, whose edge is sharper,
in place of the buffer, with smaller row NAND3 gates, brought it to
3.03 pJ. With the largest stated load lowered to one flip-flop and 5 fF of
wire, so that the testbenches carry two flip-flops and 10 fF, the same read
takes 2.93 pJ.

3.15 Dummy wordline edge slower than the data rows
--------------------------------------------------

At ss, 1.08 V, 0 C the dummy wordline rises from 10% to 90% in 170 ps
against 149 ps for rows 5, 6 and 10. The wire stand-in holds only the wiring
that the extracted load cells lack (16 x 0.35 fF), and the rest of the load
is the replica column's access gates, the dummy wordline sense inverter and
the load cells' access devices, whose bitlines float low. The lead of the
dummy path was set with this edge. A dummy driver sized to the extra load
would make the edges match over corners, and has not been tried.

3.16 Precharge released with the data row
-----------------------------------------

The trim bench at tt, 27 C on the new periphery found precharge on while a
row was open for about 36 ps at the start of every access (2284 ps over its
64 accesses), against none before. Precharge is released by wle through the
NOR3 and the pre_n driver, two stages, and the rows now open two stages after
wle. The dummy wordline releases it too, but through a 0.5 um NMOS, and
pre_n rose 180 ps after the dummy wordline in the ``rows`` run at tt. The
replica bitline cannot fall much while its precharge is on, so a stronger
release from the dummy wordline would also start the replica earlier and
lower the split, and the dummy tap would have to be timed again. It is not
done, and the figures of this run include the overlap.

4. Macro
========

4.1 Macro transient time
------------------------

A first pilot with a 5 ps time step ran 45 ns of a 2,100-device array in
500 s, because the step sets the largest internal step in ngspice. With a
100 ps step, KLU and a relative tolerance of 1e-3 the whole macro runs at
about 2.6 s per simulated ns at tt (the 10-cycle pilot), nearly all of it in device evaluation.
Long patterns are therefore cut into independent parts that run side by side.

4.2 Energy per read over the limit
----------------------------------

After the dummy row fix a read still takes 3.9 pJ at tt. The wordline stays
open about 0.6 ns after sae, so every column discharges one bitline fully
before precharge (1.6 pJ in the array branch), and the self-timing drivers,
the 200 fF sae line and the 16 dout loads take 2.0 pJ of the periphery branch.
Closing the rows from rowen one stage after the replica detector (section
3.7), a sense amplifier sized for its offset (1.6/0.25 latch devices and
1.0 um isolation instead of 3.0/0.2 and 6.0 um) and sae and precharge drivers
sized to the smaller loads brought a read to 2.70 pJ at tt (0.30 pJ
registers, 1.64 pJ periphery, 0.76 pJ array) and a write to 2.60 pJ, in a
design run of the ``trim`` bench on the schematic column at code 3.

4.3 Output latch metastable after power-up
------------------------------------------

The standby bench at ff, 1.32 V, 70 C read 1161 uA. Both amplifier outputs are
low after the supply ramp, so each NOR2 set-reset output latch holds whatever
state it powers up in, and the noiseless ramp leaves its two symmetric halves
at the metastable point (dout and its complement both at 0.64 V), where both
gates conduct. On silicon noise resolves the latch, but the macro must not
rely on it. The fix that comes next is a deliberate imbalance between the two
halves (a stronger gate on one side), so that every output latch powers up to
a known value, followed by a new standby run. The figure at tt, 70 C is 0.32 uA.

The fix is in section 4.4.

4.4 Output latch powers up low
------------------------------

The doutb gate of every output latch is now the kit's double-strength NOR2,
which also carries the lighter load, so the ramp resolves every latch with dout
low. The standby bench at ff, 1.32 V, 70 C read 1.44 uA (0.59 uA array,
0.86 uA periphery and registers) in a design run on the schematic, against
1161 uA before.

4.5 Output latches power up high behind the dout driver
-------------------------------------------------------

Once the dout load sat behind a driver, the latch node no longer carried the
21 fF that had made it lose on the supply ramp, and every output latch
powered up with dout high at all five corners (design runs of the ramp alone,
with the driver on doutb). The model bench assumed dout low and gave no
figure. Exchanging the two NOR2 sizes, or moving the driver to the NOR2_1
side with the amplifier outputs exchanged so that dout kept its polarity,
gave dout low at tt, ff and fs but high at ss and sf, so the balance is
narrow. The driver stays on doutb, the model
bench starts from dout high, and the datasheet states it. A few femtofarads
on doutb would make the balance certain at some read energy, and has not
been tried.

5. Layout
=========

5.1 Bitline coupling in the first cell
--------------------------------------

The first drawn cell ran bl and blb on Metal2 at the 0.21 um least spacing,
which coupled 0.73 fF per cell, about 12 fF over the column, as much as the
whole wire estimate of a bitline. The two lines now run 1.03 um apart, and the
extracted column carries 8.0 fF of wiring on bl and 10.2 fF on blb, of which
2.3 fF is coupling between them. blb runs over the NWell and carries 2.2 fF
more than bl, which is not balanced yet.

5.2 Vias merged by the extractor
--------------------------------

Two Via1 cuts of different nets at the 0.22 um least spacing in the
precharge were merged into one cut by Magic, which shorted bl to blb in the
extraction while KLayout showed none. The two vias are staggered.

5.3 Dummy devices not dropped by LVS
------------------------------------

Latch dummies with drain and source on the latch node and the gate on the
rail were reported by LVS as extra devices. Every dummy now has all four
terminals on its rail.

5.4 Well split at the bitline edges
-----------------------------------

The first redrawn cell drew its NWell only 0.31 um beyond its P devices, so
two mirrored rows that share a bitline contact row left a 0.40 um gap, and
every pair of rows had a well of its own without a tie. LVS reported seven
extra well nets and DRC flagged LU.a and NW.b1. The cell's NWell and pSD now
reach its edges, so the wells of all 16 rows and both tie rows are one.

5.5 Enclosed hole between pl and hp
-----------------------------------

pl and hp share one diffusion with a notch between their fingers, closed by
the drain and source rows. At 0.21 um the notch enclosed 0.086 um2 against
the 0.15 um2 of Act.e. The notch is 0.37 um wide, which set the cell width
to 5.07 um.

5.6 Amplifier rails on one side each
------------------------------------

The first redrawn amplifier ran its vss Metal3 rail on the sense side and its
vdd rail on the senseb side, and the vdd line of the output pmos row stood
0.57 um from one crossing while the vss line of the output nmos row stood
0.42 um from the other. sense carried 4.40 fF and senseb 4.04 fF. Both rails
now run on both edges and the two lines stand 0.57 um from their crossings,
which gave 4.10 fF and 4.06 fF.

5.7 Poly notches beside the taps
--------------------------------

Tap pads placed 0.14 um from a latch gate spine, and a contact pad 0.04 um
from each tail finger, left poly notches below the 0.18 um of Gat.b. Each pad
now adjoins its spine or spans both fingers.

6. Testbenches
==============

6.1 Qc probe hanging at the end of its run
------------------------------------------

On the extracted cell at ss, 1.08 V, 0 C (crossing run) one bisection probe
of the hardened node landed so close to its critical charge that q and qb
were still less than half the supply apart at the end of the 1.2 ns run, and
the bench stopped without a figure. Such a probe has not flipped the cell
within the run, so it now counts as held, and Qc comes from a run that
flipped. Only the bracket ends must resolve. Eleven halvings (0.03 fC) replace
fourteen (0.004 fC), which no limit needed.

6.2 Split table biased by the row
---------------------------------

The first split table on the extracted column read words 0 and 1 in turn, one
at each code, and code 1 came out only about 5 mV above code 0 while code 2
was about 40 mV above code 1. Row 1 splits about 15 mV less than row 0, so
the odd codes were read on the weaker row. At fs, 1.08 V code 1 even fell
below code 0, and code 7 reached only 1.97 times code 0. The table now reads
word 0 at every code, and the trim unit grew from a 3.0/1.0 to a 3.5/1.0 NMOS
gate to hold code 7 at twice code 0 with room.

6.3 Comparisons read as redirection
-----------------------------------

In the control section of the offset deck, ``let one = ... and
(v(outb)[fall] < 0.2 * rail)`` read ``<`` as input redirection. ngspice printed
"0.2: No such file or directory", the flag stayed at zero, and every probe
read as unresolved. The deck now compares with ``gt`` and ``lt``.

7. Model and its faults
=======================

7.1 Wordline load counted twice in the block runs
-------------------------------------------------

The first load of the fourteen absent columns on the read wordline was
fourteen extracted cells plus 15 fF of wire, taken from the wiring of the
extracted column. The extracted cell already carries its own 1.15 fF of
wordline wiring, so the wire was counted twice. The wordline rose 14 ps late,
and the block run's split at code 0 came out 78 mV against 131 mV in the
macro at tt. Without the extra capacitor the split is 128 mV and the access
time agrees within 0.3% (design runs of the ``model`` bench at tt).

7.2 Access time that skipped a bit
----------------------------------

The macro's access measure took the last dout crossing of any bit that
changed, so a bit that never changed was left out rather than counted. With
40 fF on one amplifier output, dout0 never changed and the access time was
exactly that of the clean macro. The model bench now requires every bit that
a read must change to cross, and gives no figure when the macro misreads.

7.3 Looser solver tolerance moved the split
-------------------------------------------

A relative tolerance of 3e-3 in place of 1e-3 would have cut the macro
transients by about a third of their CPU time. On the trim bench at ss,
1.08 V, 0 C it gave a bitline split of 111 mV at code 2, against 142 mV in the
CI run at 1e-3, below the 120 mV limit. The macro and the block runs keep
1e-3.

7.4 Amplifier output load
-------------------------

While a level-file fault was sought, 20 fF on every amplifier output (out and
outb, 4 fF estimated) made 24 of 48 bits misread at tt, and 1 pF on sae did
the same. The amplifier's output pull-up runs only while sae is high, so its
output must cross the NOR threshold within the sae pulse. The estimate of
4 fF for the short wire to the output latch leaves a margin of less than five
times, which the drawn periphery must hold. No row judges it yet. The fault
that was kept is a clock wire estimate of 300 fF on clk_i, which shifts every
access and breaks no read. A self-timing clocked from the gated address clock
gave only 8.8% to 9.3% (tt, ss, ff, fs), and 400 fF on sae gave 7.1%.

7.5 Control loads counted their wiring twice
--------------------------------------------

The block runs stood for fourteen columns with lumped gates on sae and pre_n
beside the extracted wiring, but the gates carried the kit's default
pre_layout=1, which adds its own overlap and fringe estimate. A charge test
gave 4.57 fC for the stand-in against 3.26 fC for one extracted column
(3.30 fC with pre_layout=0), so pre_n was about a third heavier and sae about
15 ps late, and the model's split at tt lay 34.0 mV above the macro's. The
stand-ins now carry pre_layout=0 and the redrawn column's wiring (2.81 fF on
sae and 0.82 fF on pre_n a column), which gave 25.6 mV. The offset bench had
the same stand-ins and was mended the same way (nominal offset -1.62 mV at tt
and -1.57 mV at ss after it).

7.6 Nominal offset run without its cells
----------------------------------------

The model bench's own nominal offset run first stopped because its netlist
lacked sg13g2_buf_4, which the offset deck uses, and then on the latch probes,
which the deck names xcolumn.xsense.sense and the extracted column
xcolumn.xsense_sense. The bench now lists the buffer and renames the probes
when the netlist is extracted.

7.7 Model split above the macro's by about 20 mV
------------------------------------------------

After 7.5 the model's split still lay 13 mV to 26 mV above the macro's at tt,
code by code. A block run with fourteen real extracted columns as the load of
sae and pre_n brought sae to within 2 ps to 6 ps of the macro and cut the
error by another 8 mV to 12 mV, but took 125 s of analysis against 43 s, so
it was not taken. The lumped gates hold their sources and drains at the
rails, while the latch and tail nodes of a real column move as sae rises.

8. Solver setting and CI cost
=============================

8.1 Larger time step stopped on the supply ramp
-----------------------------------------------

A maximum step of 500 ps or 1 ns on the 4-cycle ``code`` deck at tt ended the
run at 1.01 ns, on the supply ramp, with "timestep too small" in the clock
input buffer, and ngspice still exited with status 0. Breaking the ramp into
20 linear pieces let the run finish, but it saved only 5% of the CPU time
against the unlimited step (84 s against 89 s of analysis), because nearly
all of the time is spent on the edges. The step limit was not taken.

8.2 Looser truncation-error tolerance moved the split
-----------------------------------------------------

A trtol of 15 in place of 7 cut the same deck by 13% but lowered the split of
a read at code 2 from 294 mV to 242 mV, against 313 mV converged. A reltol of
2e-3 cut it by 16% and gave 271 mV. Neither was taken.

8.3 Coarser step in the rows bench moved the wordline
-----------------------------------------------------

With a 20 ps maximum step in place of 10 ps, the rows bench at ss, 1.08 V,
0 C took 358 s in place of 614 s, but clk to the wordline's 50% point moved
from 1360 ps to 1474 ps on every read, while the spread stayed near 2.7 ps.
Without a step limit it was 1458 ps to 1469 ps with a spread of 10.5 ps. The
converged runs of the ``solver`` bench gave 1361 ps to 1366 ps (trap at
reltol=1e-4) and 1371 ps to 1373 ps (gear at reltol=1e-4), with spreads of
5.7 ps and 2.3 ps, but those runs have no step limit, so each crossing also
carries an interpolation error of a few picoseconds. The rows bench keeps its
10 ps step.

9. Timing repairs and the output latch
======================================

9.1 A faster sae end before precharge left the swing
----------------------------------------------------

With a stronger sae pull-up but sae still ending at the clock fall, the
bitline swing until precharge was 2.06 times the split at tt, 1.32 V, 0 C and
2.09 at ff, because once the isolation reopened the latch's low node and the
tail still shared charge with the floating bitline. sae now holds until
precharge is on, which gives 1.05. A 10 um sae driver NMOS with 8 um pull-ups
raised the read energy of a block run from 1.504 pJ to 1.564 pJ and lowered the
split by 9 mV, so the 4 um sizes stayed.

9.2 The swing row could not see a weak wordline driver
------------------------------------------------------

After the swing repair, every wordline-driver NMOS at half width moved the
swing ratio only from 1.05 to 1.08, and at a tenth of the width to 1.75,
because a weaker driver also opens the row sooner and the split at sae grows
with the swing. The row ``row_close`` now bounds the time from sae to the row
at 10% of vdd. A bound of two of the self-timing's own stages (69 ps to 156
ps) would have passed the half-width driver, so the bound is the design's own
latest close plus its spread over the corners, supplies and temperatures.

9.3 Sharing the early precharge release with the replica
--------------------------------------------------------

Releasing the replica's precharge with the columns' four stages ahead of the
rows let the detector trip as soon as the replica precharge let go, because
the dummy wordline was already high, and cut the wordline-to-sae time from
221 ps to 172 ps at tt, 0 C. The replica keeps its release from wle through a
quarter-scale copy of the old driver and its column load. A fast light driver
(1 um PMOS) cut the time to 200 ps, and a long weak PMOS matched it at tt but
lowered the code-0 split at ss, 1.08 V, 0 C from 133.6 mV to 111.2 mV. The
first AOI211 (1.5 um NMOS, 1.0 um PMOS) added 23 ps to clk to wle on
clk_dummy, and the final 1.0 um and 0.5 um add 13 ps.

9.4 Output latch power-up on the wrong side
-------------------------------------------

The first leaf made the q-side feedback NMOS weak, expecting q to come up
high, and it came up low in every sample on ramps of 100 ns and longer. The
weak device belongs on the qb side. With that alone, 1 of 30 samples at fs
came up low on a 2 ns ramp, and a longer device flipped every fast ramp low
through its gate load on q. A weak PMOS from vdd to q, gated by qb, pulls q up
early, and the qb feedback NMOS stays short (0.15/0.50 um). That PMOS slowed
the read of 0 by about 12%, which moving outb's width from the PMOS to the
NMOS recovered, and folding the wide devices in two, as the kit NOR2_2 is,
brought the load on out and outb below the kit pair's.

9.5 The offset bench on the leaf first read a bogus decision
------------------------------------------------------------

With a 0.2 ns supply ramp and the first clock edge 1 ns later, the settle and
cover chains of the self-timing powered up high at ss, the dummy wordline
discharged the replica bitline, and precharge had not recovered it when the
clock rose, so sae fired in the first cycle without wle. With a clock-low
phase of 1.6 ns the same happened from the second cycle on. The bench then
ramped over 1 ns, waited 2 ns with clk low, and ran 7 ns cycles, because sae
holds until precharge is on again, 2.75 ns after the clock falls at ss.

9.6 The offset bench stopped on its supply ramp
-----------------------------------------------

A 150 ps cap on the step made a run at tt as cheap as the old bench's, but
the solver stopped with "timestep too small" on the clock buffer during the
1 ns supply ramp in two of 30 mismatch samples at ff, 1.08 V, 70 C. With the
80 ps cap the CI run of commit 5226d7e still lost one sample at ff the same
way, and with the bench buffers on a steady supply one sample at tt stopped
on the leaf's clock input. The bench now ramps over 2 ns with its buffers on a
steady supply and waits 2 ns more, and every sample at the five corners ran
in design runs on commit 1f91e77.

10. Drawn periphery
===================

10.1 Gate boxes given in the wrong argument order
-------------------------------------------------

The first write driver passed four gate rectangles as (x1, x2, y1, y2) to the
rectangle helper, which takes (x1, y1, x2, y2). DRC reported Gat.c, pSD.i
and Cnt.j errors and LVS found every port shorted. The corners are now
written out in the helper's order.

10.2 Small metal1 landings and a same-net notch
-----------------------------------------------

Lone via1 landings of 0.29 um by 0.21 um in the write driver fell below the
0.09 um2 of M1.d, a via landing beside the vss bar left a 0.095 um notch
(M1.b), and the db wire ran 0.17 um from the vss column. The landings were
lengthened to 0.43 um or raised to 0.33 um, the via moved onto the vss
column itself, and the tap row moved.

10.3 The write driver loaded blb more than bl
---------------------------------------------

The keepers' cross-coupling can't be a mirror image. In the first drawing
it crossed on metal1 with one tap above the keeper row and one below, and
blb then ran beside the d and db wiring, 1.81 fF of wiring against 1.52 fF on
bl. Each keeper gate now rises on metal2 to one of two mirrored metal3 lines,
and both risers reach the upper line, which leaves 0.04 fF between them at a
cost of 0.15 um of height and about 2% on the pull time (192.7 ps to
196.1 ps at tt).

10.4 The amplifier outputs could not reach the column's edge
------------------------------------------------------------

The column's metal2 rails, the sense and senseb crossings and a metal1 vss
bar cover out and outb in the sense amplifier, so the output latch had no
way in. Each output now jogs up on metal1 to a via stack above the vdd rail
and runs down on metal3 to the bottom edge, mirrored for outb. This raised
the wiring on each output from 0.46 fF to 1.43 fF, and sae's from 2.81 fF to
3.10 fF a column, equal on both sides, because the new lines run beside it.

10.5 Unequal latch nodes in the first output latch
--------------------------------------------------

The first routing joined the two qb drains by a U-shaped bar and crossed on
metal2, so q carried 1.65 fF and qb 2.09 fF. qb became the shared centre
drain of the feedback PMOS pair, and each node is one straight metal1 line
cross-coupled on metal1 without vias, for 1.30 fF and 1.57 fF. The delay at
ss fell from 0.220 ns to 0.207 ns.

10.6 Narrow gates beside wider diffusion
----------------------------------------

Where the narrow Xqpx (0.30 um) and Xbnf (0.15 um) met a wider diffusion,
the poly end faced the wider active (Gat.d). The diffusion now keeps the
narrow width for 0.07 um before it widens, and the contacts sit 0.14 um from
that gate. The first draft of the strip helper also drew no active under the
gates, so LVS saw no devices.

10.7 A bench clock buffer stopped the solver on the supply ramp
---------------------------------------------------------------

With the decoder, write drivers and output latches extracted, the trim
bench's checkerboard at tt, 0 C stopped with "timestep too small" at 1.7 ns,
on an inner node of the kit buffer that drives clk, while that buffer's
supply ramped with the macro's. The same deck with the buffer supply steady
ran through. The bench buffers stand for a tester that is powered before the
macro, so every bench now holds their supply at vdd from the start, as the
offset bench already did (section 9.6).

10.8 The drawn periphery moved the production code to 4
-------------------------------------------------------

The block runs on the drawn decoder, write drivers and output latches
predicted splits 40 mV to 65 mV lower than on the schematic periphery, with
code 2 at 144.6 mV at fs. Lowered by the 33.5 mV model error of the schematic
periphery, code 2 fell below 120 mV, so the table gave code 4, and the trim
bench at tt read 2.99 pJ a write at code 4 against 2.97 pJ at code 3. The
model bench at every corner on the drawn periphery then measured the model's
split error at 7.3 mV to 17.5 mV, because the block runs and the macro now
share the same extracted leaves. The table lowered by 17.5 mV holds 127.1 mV
at code 2, and the production code is 3 again.

10.9 The power-up row ran at tt alone
-------------------------------------

A row with mismatch samples runs at the typical corner unless it lists its
corners, so row ``latch_power_up`` had judged 90 samples at tt in every CI
run, although the results table read 450 of 450 at every corner from design
runs. The row now lists the five corners, and on the drawn latch all 450
samples powered up with dout high (design run of the bench at every corner
on commit 5788198).

11. Pin timing
==============

11.1 The controller was constrained against no hold time at the macro
---------------------------------------------------------------------

The macro registers en, we, addr and din through its own clock buffer, the
30 fF clock wire and the clock gates, while each pin goes straight to its
register or gate, so a pin must hold for the clock's insertion delay. The
controller's constraint file set a least output delay of 0 ns on every
output, and every macro bench changed its inputs 6 ns after the edge, so no
run moved an input near it. With the inputs changing 0.1 ns after the edge,
the whole macro read 16 wrong bits at ff, 1.32 V, 0 C and at ss, 1.08 V,
70 C: the read of word 5 returned 0xAAAA, the data of the write after it,
because the next cycle's we reached the din clock gate before the clock did
(design runs of the hold bench on the circuit of commit 76d98b4). The pins
bench then measured the hold time at the pins at 0.27 ns (ff) to 0.64 ns
(ss, 0 C).

The constraint file now gives the macro's inputs a least output delay of
-0.75 ns, 0.1 ns above the largest hold time, and the controller's flow
meets it with 52 hold buffers. Rows pin_hold and pin_hold_cold judge the
file's hold time less the measured one at every corner, and the whole macro
read no wrong bit with the inputs changing 0.75 ns after the edge at ff and
at ss (design runs on commit 5791856). Changing the macro's input path so
that its pins need no hold would have put a delay of about 0.7 ns at ss on
every input, which costs energy on every din and address change.

12. Energy
==========

12.1 The energy row took the mean write, and the largest write was over
------------------------------------------------------------------------

The energy row takes the mean read and the mean write of the trim bench's
checkerboard and inverse passes, each of which writes every word once over
the data left before it, so no write put a word over its complement and the
largest write was never judged. The mean write stood at 2.97 pJ at tt. The
energy bench, which writes words 7, 8 and 15 in turn with the complement of
their content, so that every write flips all 16 cells and all 16 din bits and
one write in three flips every address bit, measured up to 3.31 pJ a write,
and reads of words 7 and 8 in turn at twice the stated dout load 3.13 pJ
(design run of the energy bench at tt on the circuit of commit 3b62229).
With each supply branch of the registers, self-timing, decoder, output
latches and write drivers split apart in a copy of the level, the 16 din
registers took 0.72 pJ to 0.91 pJ of a write, about 48 fJ each, most of it
in the two clock inverters and the reset gating inside each kit flip-flop,
and the self-timing 0.80 pJ.

The din, address and we registers are now the hand-written
``data_register`` bit, a static master-slave register without reset whose
clock pair comes from one kit inverter pair for each register row, at about
9 fJ a bit. The largest write fell to 2.50 pJ and the largest read to
2.97 pJ at twice the stated dout load (design run on the new registers).
The energy rows now load dout with the datasheet's largest load, at which
the energy of a read is stated, and flip every din bit on the reads as well.
The clock gates now drive one inverter each instead of five and sixteen
register clock pins, and the hold time at the pins fell to 0.53 ns at ss.
