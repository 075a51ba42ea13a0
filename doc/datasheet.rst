=================
brusram datasheet
=================

1. Description
==============

brusram is a 256-bit single-port SRAM hard macro of 16 words by 16 bits on
IHP SG13G2, hardened against soft errors and built from sg13_lv MOS only.
Every bit is an asymmetric 8T (AS8) cell, a 6T cell with a small extra
inverter in parallel with the inverter that drives node q, after section 3 of
"AS8-static random access memory (SRAM): asymmetric SRAM architecture for soft
error hardening enhancement". Node q is hardened in both stored states.

The main figure of the macro is the critical charge (Qc) of node q. At tt,
1.2 V and 27 C it is 8.1 fC with q storing 1 and 24.4 fC with q storing 0,
against 5.2 fC and 15.3 fC in the 6T reference, a ratio of 1.57 in the worse
state (design run of ``doc/plot_qc.py`` at tt). Over every corner and both
temperature ends the worse-state ratio is at least 1.566 (section 5).

The macro runs from 1.08 V to 1.32 V and from 0 C to 70 C with a 100 MHz
clock. There is no column multiplexer, so every access reads or writes one
whole row. Replica-bitline self-timing fires the sense amplifiers, and its
delay is set by the trim pins (section 7). The cell (pitch 5.07 um by
1.37 um), the bit column (5.07 um by 37.56 um), the row decoder, the write
drivers and the output latches are drawn, and every simulated figure in this
datasheet that names a run on commit 1aee86b or later uses their extracted
netlists. The self-timing and the registers are schematic, with estimated
wire loads for the top-level wiring. The din, address and we registers are
a hand-written static register bit on one clock pair for each register row,
and the en register, the clock buffer and the clock gates are kit cells. A figure marked CI and a commit comes from
the CI run of that commit, and a figure from a design run names the script
that made it. Every simulation uses gear, reltol=1e-3. Against a converged
run at ss, 1.08 V, 0 C this setting gives splits up to 8.4% low and access
times up to 4.2% long, so the split and access figures are pessimistic by up
to those amounts (design run of the ``solver`` bench on commit 3c225f4).
The hardened-node Qc ratio at sf, 0 C is 1.566 at this setting and 1.605 at
reltol=1e-4 (design run of the ``qc`` bench on commit dd5ca56), so the Qc
ratios are about 2.4% pessimistic.

2. Pins
=======

The macro subcircuit ``brusram`` has the pins below.

==========  =========  ======================================================
Pin         Direction  Function
==========  =========  ======================================================
clk         input      clock, an access starts on the rising edge
en          input      access enable, registered on every rising edge
we          input      write when high, registered with addr while en is high
addr[3:0]   input      word address
din[15:0]   input      write data, registered only on writes
trim[2:0]   input      replica load code from the trim search, 0 is fastest
dout[15:0]  output     read data, held until the next read
vdd         supply     1.08 V to 1.32 V
vss         supply     ground
==========  =========  ======================================================

Each dout pin is driven by an inverter inside its output latch, sized as the
kit's sg13g2_inv_1, from the latch's qb node, so the latch sets within the
sense pulse whatever the load on the pin. The macro supply charges the dout load, so the largest load
is set by the 3 pJ limit on the energy per read at tt rather than by timing.
Every macro testbench loads each dout pin with twice the largest load, except
the energy bench, which loads it with the largest load itself, at which the
energy is stated. A D input stands as 2 fF, above the 1.75 fF that the kit's
Liberty gives at most. The loads are given below.

==========================  ====================================================
Load on each dout pin       Value
==========================  ====================================================
largest                     one sg13g2_dfrbpq_1 D input and 5 fF of wire
in the energy bench         2 fF for one sg13g2_dfrbpq_1 D input and 5 fF
in every other testbench    4 fF for two sg13g2_dfrbpq_1 D inputs and 10 fF
==========================  ====================================================

3. Timing
=========

Address, we and en are registered on the rising edge of clk while en is high,
and din only while en and we are both high. Each access is self-timed from
that edge and needs clk high as a level, so with clk low no wordline, write
driver or sense enable can be active.

The address is predecoded by static gates while a settle delay runs that
outlasts the registers' clock-to-output, the predecode and the row select.
The wordline enable then opens the addressed row through the same predriver
and driver for every row, so the row rises at the same time whatever the
address before. The replica bitline fires the sense amplifiers as the row
closes, and the amplifiers set or reset the output latches within the sense
pulse, which holds until precharge is on again. Precharge is released before
the row opens. dout then holds the word until the next read and is not changed by
writes.

A write opens the row from the same settle delay, drives the bitlines, and
ends when clk falls, so clk must stay high long enough for the hardened node
to flip.

en, we, addr and din must be stable from the setup time before the rising
edge of clk to the hold time after it, both taken at the pins at 50% of vdd.
The pins go straight to the registers and clock gates, while clk reaches
them through the macro's clock buffer, clock wire and clock gates, so the
hold time is that insertion delay and the setup time is close to zero. The
trim-search controller's constraint file holds its outputs 0.75 ns after the
edge. trim[2:0] sets the replica load during the access, so it changes only
after an edge that registers en low, as the controller does, and is set up
like the other inputs before the next edge. The macro benches change the
inputs 1 ns after the falling edge of clk and sample dout 0.2 ns before the
next rising edge.

The timing figures below were taken at code 3, which the trim search chose.

=============================  ============  =======  ================  ============================
Parameter                      Limit         Figure   Condition         Run
=============================  ============  =======  ================  ============================
read access, clk rise to dout  at most 4 ns  2.77 ns  ss, 1.08 V, 70 C  CI 8bbd13b, read_access
read access, clk rise to dout  at most 4 ns  2.74 ns  ss, 1.08 V, 0 C   CI 8bbd13b, read_access_cold
clk high time of a write       none          5 ns     every corner      CI 8bbd13b, function_corners
clk high time of a write       none          4 ns     tt                CI 8bbd13b, write_then_read
input setup time before clk    none          0.03 ns  every corner      design c185711, pin_setup
input hold time after clk      at most       0.53 ns  ss, 1.08 V, 0 C   design c185711, pin_hold
                               0.75 ns                and 70 C
=============================  ============  =======  ================  ============================

The least clock-high time of a write is 5 ns, the clock-high time of every
corner run. A write with 4 ns of clock high has passed at tt only.

Setup and hold are searched by bisection on block runs of the macro level's
input registers with the self-timing, driven through kit buffers as in the
macro runs, with every input changing at once; each figure is the passing
end of a 31 ps step. The hold time is 0.25 ns at ff, 0.34 ns at tt and
0.44 ns at sf and fs. Its limit is the 0.75 ns that the controller's
constraint file gives (rows pin_hold and pin_hold_cold). With the inputs
changing 0.75 ns after the edge the whole macro read every word right at ff
and at ss (design runs of the hold bench on commit c185711).

The macro has no reset pin, and the clock must be held low while the supply
ramps. The self-timing then settles idle with every wordline low, sense
enable low and precharge on. The output latches power up with dout high on
supply ramps from 2 ns to 1 ms, in 30 mismatch samples at each corner of
section 4 (row latch_power_up, design run on commit 5788198 on the drawn
latch). The first read sets them. The testbenches ramp the supply from 0 V
in 2 ns, with the bench's input buffers already powered, and keep clk low for
3 ns more before the first rising edge, and the rows startup and
startup_forced found no fault at any corner (CI 8bbd13b).

4. Operating range
==================

The macro is specified over the range below.

========================  ====  =======  ====  ====
Parameter                 Min   Typical  Max   Unit
========================  ====  =======  ====  ====
supply vdd                1.08  1.20     1.32  V
temperature               0     27       70    C
clock frequency                 100      100   MHz
clk high time of a write  5                    ns
========================  ====  =======  ====  ====

No clock frequency other than 100 MHz has been simulated. The results are
judged at the five corners below. A row that names supply or temperature ends
runs each of its corners at 1.08 V and 1.32 V, or at 0 C and 70 C, in place
of the corner's own values.

======  =======  ======  ===========
Corner  Process  Supply  Temperature
======  =======  ======  ===========
tt      tt       1.20 V  27 C
ss      ss       1.08 V  70 C
ff      ff       1.32 V  0 C
sf      sf       1.08 V  0 C
fs      fs       1.08 V  70 C
======  =======  ======  ===========

5. Results
==========

The table below gives the sign-off rows with their current figures, from
the CI run of commit 8bbd13b (CI 8bbd13b), which ran ``signoff run`` on
``signoff/brusram.toml``, ``signoff/column.toml`` (column) and the three
leaf configurations (decoder, driver, latch, or leaves for all of them). A
figure is the worst over the corners of its row, and the point where it
occurs is given. The macro rows simulate the extracted cell, column,
decoder, write drivers and output latches, with the self-timing and the
registers schematic.
The model rows compare the model, fitted to block runs of the same corner,
with one transistor macro run that reads every code on row 14, the heaviest
extracted row, and code 3 on row 15, the lightest, after every address bit
has changed.

===============================  ===============  ===========================  ================  ===================  ==================
Row                              Limit            Figure                       Worst at          Run                  Source
===============================  ===============  ===========================  ================  ===================  ==================
qc_ratio, worse state            at least 1.25    1.566                        sf, 1.08 V, 0 C   CI 8bbd13b           extracted cell
qc_ratio_stretch                 at least 1.6     1.566, missed (stretch)      sf, 1.08 V, 0 C   CI 8bbd13b           extracted cell
qc_ratio_worst_node              reported         1.015 to 1.073                                 CI 8bbd13b           extracted cell
write_trip, 3 sigma, 30 samples  at least 120 mV  197 mV                       sf, 1.08 V, 0 C   CI 8bbd13b           extracted cell
read_snm, 3 sigma, 30 samples    at least 60 mV   145 mV                       ff, 1.08 V, 70 C  CI 8bbd13b           extracted cell
read_access, code 3              at most 4 ns     2.77 ns                      ss, 1.08 V, 70 C  CI 8bbd13b           extracted macro
read_access_cold, code 3         at most 4 ns     2.74 ns                      ss, 1.08 V, 0 C   CI 8bbd13b           extracted macro
bitline_split at sae, code 3     at least 120 mV  215 mV                       ss, 1.08 V, 70 C  CI 8bbd13b           extracted macro
bitline_split_cold, code 3       at least 120 mV  204 mV                       ss, 1.08 V, 0 C   CI 8bbd13b           extracted macro
sa_offset sigma, 30 samples      at most 15 mV    10.1 mV                      ss                CI 8bbd13b           extracted column
sa_offset sigma, 30 samples      at most 15 mV    8.9 mV                       tt                CI 8bbd13b, column   extracted column
sa_offset_nominal                -2 mV to 2 mV    -0.82 mV to -0.77 mV         ff                CI 8bbd13b           extracted column
energy per read or write, mean   at most 3 pJ     2.73 pJ read, 2.17 pJ write  tt                CI 8bbd13b           extracted macro
energy_write_largest             at most 3 pJ     2.52 pJ                      tt                CI 8bbd13b           extracted macro
energy_read_largest              at most 3 pJ     2.86 pJ                      tt                CI 8bbd13b           extracted macro
function_typical, March C-       0 bits           0                            tt                CI 8bbd13b           extracted macro
function_corners, checkerboard   0 bits           0                            every corner      CI 8bbd13b           extracted macro
startup                          0                0                            every corner      CI 8bbd13b           extracted macro
startup_forced                   0                0                            every corner      CI 8bbd13b           extracted macro
split_table, margin              at least 0 mV    0.002 mV                     fs                CI 8bbd13b           model
write_then_read, 40 % and 60 %   0 bits           0                            tt                CI 8bbd13b           extracted macro
replica_split, codes 0 and 7     at least 0 mV    87 mV and 462 mV             tt                CI 8bbd13b           extracted macro
replica_read, codes 0 and 7      0 bits           0                            tt                CI 8bbd13b           extracted macro
wordline_spread_cold, code 3     at most 5 ps     3.9 ps                       ss, 1.08 V, 0 C   CI 8bbd13b           extracted macro
wordline_split_cold, code 3      at least 120 mV  210 mV                       ss, 1.08 V, 0 C   CI 8bbd13b           extracted macro
latch_set_cold, code 3           at least 90 %    99.98 %                      ss, 1.08 V, 0 C   CI 8bbd13b           extracted macro
rows_read_cold, code 3           0 bits           0                            ss, 1.08 V, 0 C   CI 8bbd13b           extracted macro
wordline_overlap                 at most 10 %     0.192 %                      fs, 1.08 V, 70 C  CI 8bbd13b           decoder bench
precharge_lead                   at least 0 ps    68 ps                        ff, 1.32 V, 0 C   CI 8bbd13b           decoder bench
bitline_swing, until precharge   at most 2        1.049                        ff                CI 8bbd13b           block runs
latch_margin                     at least 100 ps  5062 ps                      sf                CI 8bbd13b           block runs
row_close                        at most 37 ps    0.5 ps                       sf                CI 8bbd13b           block runs
latch_power_up, 3 ramps          every sample     450 of 450                   every corner      CI 8bbd13b           drawn output latch
standby current                  at most 1 uA     1.23 uA, missed (stretch)    ff, 1.32 V, 70 C  CI 8bbd13b           extracted macro
wordline_delay                   at most 0.45 ns  0.255 ns                     ss                CI 8bbd13b, decoder  drawn decoder
write_pull                       at most 500 ps   306 ps                       ss                CI 8bbd13b, driver   drawn write driver
latch_delay                      at most 0.35 ns  0.207 ns                     ss                CI 8bbd13b, latch    drawn output latch
bitline_balance                  at most 0.2 fF   0.0066 fF                                      CI 8bbd13b, column   drawn column
latch_balance                    at most 0.2 fF   0.040 fF                                       CI 8bbd13b, column   drawn column
wordline_spread                  at most 5 %      0.50 %                                         CI 8bbd13b, column   drawn column
latchup_tie_distance (LU.b)      at most 20 um    11.6 um                      column            CI 8bbd13b, leaves   drawn leaves
latchup and wide-metal faults    0                0 and 0                      every leaf        CI 8bbd13b, leaves   drawn leaves
DRC and LVS                      0 errors, match  0, match                     every leaf        CI 8bbd13b, leaves   drawn leaves
model_access, 8 codes, 2 rows    at most 10 %     2.4 %                        sf                CI 8bbd13b           model, extracted
model_split, the same reads      at most 10 mV    15.2 mV, not met             sf, code 1        CI 8bbd13b           model, extracted
ser_relative (stretch)           reported         0.68 to 0.85                 0.85 at ss        CI 8bbd13b           model, extracted
read_fail_log10 (stretch)        reported         -88.0 to -43.5               -43.5 at fs       CI 8bbd13b           model
logic_bench, logic_reset         0                0 and 0                                        CI 8bbd13b           controller RTL
pin_hold, hold margin            at least 0 ps    219 ps                       ss, 0 C and 70 C  CI 8bbd13b           input registers
===============================  ===============  ===========================  ================  ===================  ==================

The energy row of the specification takes the mean read and the mean write
of the checkerboard and inverse passes at twice the stated dout load. Rows
energy_write_largest and energy_read_largest take the largest single access
instead, from all three supply branches over its clock cycle at the stated
dout load: the largest write is the largest of writes that each flip all 16
cells and all 16 din bits, with all four address bits flipping before one
of them (words 7, 8 and 15 written in turn with the complement of their
content); the largest read is the largest of reads that each flip every
address bit, every dout bit and every din bit (words 7 and 8 holding
complementary words, read in turn). The largest write took 2.52 pJ and the
largest read 2.86 pJ (CI 8bbd13b).

Two stretch rows are missed. The hardened-node ratio reaches 1.566 to 1.701
against the stretch of 1.6, and the standby current at ff, 1.32 V, 70 C is
1.23 uA against 1 uA. The project's own row model_split is not met, and
stands in the pending list of the sign-off configuration.

The model's access time lies within 2.4 % of the transistors on every read at
every corner. Its split lies 9.8 mV to 15.2 mV above the macro's, worst at
code 1 at sf, against the 10 mV of row model_split. The shipped split table
is lowered by 17.7 mV, the largest error of the CI run of commit 0882062 on
the kit flip-flops and above this run's (section 7), so the trim code does
not rest on the model's optimism. The soft-error rate relative to
the 6T reference weighs the collecting drain areas of the drawn cell, which
the extra inverter enlarges on node q, against the gain in Qc, with a charge
collection slope Qs of 5 fC. Qs is an assumption, because the AS8-SRAM paper
(section 4, equation 1) gives the form of the rate but no value for this
process. The read-failure figure takes the bitline split of each stored
value at code 3, less the offset mean that a nominal run of the same corner
measures (-0.83 mV to -0.77 mV), over the 15 mV bound of the offset sigma,
so it is an upper bound. In the same run the trim search chose code 3 in
198 cycles at every corner.

6. Plots
========

The plots were made before this release's model bench, solver setting and
lowered split table, from the design runs that each caption names, and were
not made again. The figures of section 5 supersede them.

6.1 Drawn leaves
----------------

The leaves are drawn at the array's pitch, and each abuts the column. Their
sizes are given below.

============  ===================  =========  ===========================
Leaf          Size                 Area       Abuts
============  ===================  =========  ===========================
column        5.07 um x 37.56 um   190.4 um2  the next column
row_decoder   30.25 um x 36.20 um  1095 um2   the columns' left edge
write_driver  5.07 um x 3.30 um    16.7 um2   the column's top edge
output_latch  5.07 um x 7.49 um    38.0 um2   the column's bottom edge
============  ===================  =========  ===========================

Placed by abutment, the decoder, sixteen columns, write drivers and output
latches take 111.37 um by 48.35 um, 21.0 um2 a bit, against 6.9 um2 a bit
for the kit's 4096-bit RM_IHPSG13_1P_256x16 macro. The self-timing,
registers and top-level wiring are not drawn, and the column does not yet
abut itself without DRC errors at its seam, so this area is not final.

.. figure:: column.png

   The drawn bit column, 16 AS8 cells with the precharge and equalizer above
   and the sense amplifier below.

.. figure:: row_decoder.png

   The drawn row decoder, one row cell placed sixteen times with its
   predecode taps, and the predecoders and address complements below row 0.

.. figure:: write_driver.png

   The drawn write driver, its two pull-down stacks mirrored about the
   column's centre and its keepers at the bottom.

.. figure:: output_latch.png

   The drawn output latch with its dout driver at the right.

.. figure:: core.png

   The decoder, sixteen columns, write drivers and output latches placed by
   abutment (``layout/core.py``).

Each picture is made by ``doc/plot_layout.py`` from the layout of
``make layout``.

6.2 Read SNM butterfly
----------------------

.. figure:: butterfly.png

   Read SNM butterfly of the extracted AS8 cell at tt, 1.2 V and 27 C with no
   mismatch (design run of ``doc/plot_butterfly.py`` at tt).

The smaller lobe, with q high, gives 240 mV and the q-low lobe 297 mV. The
row read_snm takes the mean minus 3 sigma of 30 mismatch samples over the
corners and both ends of the ranges, so its figure (147 mV) is lower.

6.3 Critical charge against supply
----------------------------------

.. figure:: qc_supply.png

   Qc of node q in both stored states for the AS8 cell and the 6T reference,
   with the worse-state ratio, at tt and 27 C on the extracted cell (design
   run of ``doc/plot_qc.py`` at tt).

The worse state is q storing 1 at every supply. The ratio rises from 1.53 at
1.08 V to 1.59 at 1.32 V.

6.4 Access time and split against trim code
-------------------------------------------

.. figure:: access_split.png

   Access time from clk rise to dout and split at the latch inputs at sae
   against trim code at tt, 1.2 V and 27 C on the extracted cell and column.
   Lines are the model, open circles the block runs it is fitted to, and
   filled squares the transistor macro (design run of ``doc/plot_model.py``
   at tt).

At the production code 2 the model gives an access time of 1.66 ns and a
split of 226 mV. From code 0 to code 7 the access time grows from 1.62 ns to
1.79 ns, about 25 ps for each code, and the split grows from 129 mV to
403 mV. The transistor macro reads in 1.62 ns, 1.68 ns and 1.79 ns at codes
0, 3 and 7, within 0.5 % of the model, and its split of 132 mV, 248 mV and
397 mV falls 21 mV below the model at code 3.

6.5 Read-failure probability against supply
-------------------------------------------

.. figure:: read_fail.png

   log10 of the read-failure probability of one bit at the production code 2
   against supply, each corner at its own temperature, taken from the
   model's split with the sense offset sigma at its 15 mV bound (design run
   of ``doc/plot_model.py`` at tt, ss, ff, sf and fs).

At 1.08 V the figure is -39.7 at tt, -36.5 at ss, -43.0 at ff, -36.9 at sf
and -42.7 at fs, and ss is the worst point with a split of 190 mV. At 1.32 V
it is -67.9, -65.5, -70.5, -65.7 and -70.7 in the same order. The measured
offset sigma is below the 15 mV bound (section 5), so these figures are upper
bounds. The steps between supplies are uneven because a few millivolts of
scatter in the fitted split move the tail by about one decade.

7. Trim and tester procedure
============================

The tester searches the trim code once for each die with the trim_search
controller, whose ports are listed below.

==========  =========  =============================================================================
Port        Direction  Function
==========  =========  =============================================================================
clk         input      clock, shared with the macro
rst_n       input      reset, active low
start       input      starts a search
split_ok    input      from the tester, high when the table entry of the code on trim reaches 120 mV
dout[15:0]  input      read data from the macro
trim[2:0]   output     code under test, to the macro's trim pins
en          output     macro access enable
we          output     macro write enable
addr[3:0]   output     macro word address
din[15:0]   output     macro write data
code[2:0]   output     chosen code, valid when done is high
done        output     search finished
fail        output     no code passed, the die is rejected
==========  =========  =============================================================================

The procedure is:

1. Hold rst_n low for at least one clock, release it, and raise start. The
   controller shares the macro's 100 MHz clock.
2. From code 0 up, the controller drives the code on trim[2:0], writes the
   checkerboard (0x5555 in even words, 0xAAAA in odd words) to all 16 words
   and reads them back, then does the same with the inverse. Each code takes
   66 clock cycles.
3. While a code is on trim[2:0], the tester looks up its entry in the shipped
   split table (``brusram/split_table.txt``, also in ``doc/split_table.rst``)
   and holds split_ok high when the entry is at least 120 mV. split_ok is
   sampled on every clock edge of both read passes of the code and must be
   high at each of them, so the tester has the 16 write cycles after each
   change of trim[2:0] to set it.
4. A code passes when every bit read back is right and split_ok was high. The
   search stops at the first passing code, and the chosen code is that code
   plus one, saturating at 7.
5. When done rises, code[2:0] holds the chosen code and trim[2:0] is left at
   it. The tester programs this code on the trim pins for all later
   operation of the die.

When fail rises, no code passed, code[2:0] is 7 and the die is rejected. Its
code must not be used.

The split table holds, for each code, the lowest split at the latch inputs
that the model predicts over the five process corners at 1.08 V and 1.32 V
and at 0 C and 70 C, lowered by 17.7 mV. That is the largest amount by which
the model's split exceeded the transistor macro's at any corner on the drawn
periphery (fs, code 0, CI run of commit 0882062), so an entry stands for the
transistors rather than for the model. Every good die therefore gets the same
code, the first whose lowered entry reaches 120 mV, plus one. With the
current table (written by ``make split-table`` from commit 8ca59a4) code 1
holds 76.7 mV and code 2 126.9 mV, so the code is 3. The search gives a higher code
only on a die that misreads at that code, for example through a large sense
offset. A fast die is trimmed as slowly as a slow one. This costs access time on fast dies and is
accepted, because a tester cannot know the corner, supply or temperature that
a die will see in the field. A table for each process class, from a
measurement the tester makes on the die, would recover that time and is not
part of this release.

In sign-off, the ``trim`` bench runs this search once in Icarus against a
behavioural model of the macro that answers as the model predicts, with
split_ok from the table, and then runs the transistor macro at the chosen code
at every corner. It gives no figure when fail rises or when the search does
not finish within 1000 cycles.
