==============================
brusram design review findings
==============================

1. Findings on the plan
=======================

The plan was reviewed by working concrete cases through it before design
work. Each finding below gives the failing case, its severity, the fix, and the
test or run that covers it. A finding whose part is not built yet names that
part, and the part stands in ``signoff/pending`` until it lands.

The table below lists the findings in the order they were raised.

+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| Item  | Failing case                               | Severity | Fix                                        | Covered by                                   |
+=======+============================================+==========+============================================+==============================================+
| DR-1  | The model counted the sense delay from the | blocks   | The sense delay is counted once, from the  | ``tests/test_model.py``: the slow-corner     |
|       | wordline in the access time and from the   | model    | 50% far-end wordline, and the split comes  | case (wordline at 0.8 ns, sae 0.35 ns later) |
|       | clock in the split, so at ss the split     |          | from block runs.                           | must give t_sae 0.35 ns and an access of 1.8 |
|       | came out negative.                         |          |                                            | ns, so a double count (2.6 ns) or a sign     |
|       |                                            |          |                                            | error fails. Row ``model_access`` at every   |
|       |                                            |          |                                            | corner.                                      |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-2  | The replica wordline rose 0.1 ns after     | blocks   | A dummy decode path of the same NAND3,     | ``code`` bench at codes 0 and 7 at tt, rows  |
|       | wle while data wordlines took 0.45 ns, so  | function | NOR2 and driver, and a dummy wordline      | ``replica_split`` and ``replica_read``.      |
|       | sae fired before the bitlines moved.       |          | loaded like a data row.                    |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-3  | A split counted from the 50% wordline with | blocks   | The model takes the split per code from a  | ``trim`` prints ``split_mv`` and             |
|       | a constant cell current ignores the        | split    | block run at the latch inputs. The         | ``latch_split_mv``. The ``model`` bench      |
|       | wordline edge and the isolation filter.    |          | isolation time constant is held short.     | prints ``split_error_mv``, the model's latch |
|       |                                            |          |                                            | split against the macro's at codes 0, 3 and  |
|       |                                            |          |                                            | 7.                                           |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-4  | A write to word 15 followed by a read of   | blocks   | wle rises after a settle delay longer than | ``duty`` bench at 40% and 60% clock high     |
|       | word 0 drove the bitlines with the old     | function | the registers' clock-to-output, and wen    | time at tt, row ``write_then_read``.         |
|       | data while the registered we settled.      |          | starts from wle.                           |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-5  | A transparent output latch passed the      | blocks   | A set-reset latch of two kit NOR2 gates on | ``trim`` checkerboard, in which every bit    |
|       | unresolved amplifier to dout and closed    | reads    | out and outb, and an sae of least width.   | toggles both ways between reads, access on   |
|       | inside its own hold window.                |          |                                            | the settled word.                            |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-6  | With hp equal to pl the write trip at sf   | blocks   | Weak long pull-ups, a long hp and access   | ``wtp`` and ``qc`` at sf and tt, figures in  |
|       | came to 80 mV to 150 mV, and a narrow hn   | write    | devices set against both rows.             | the results table of the README.             |
|       | capped the Qc gain near 1.33.              | trip     |                                            |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-7  | A 230-cycle march on about 4,300 devices   | blocks   | March C- in four segments side by side,    | The timed pilot and the CI wall time in the  |
|       | overran the 30-minute run limit.           | CI       | long patterns cut into independent parts   | results section of the README.               |
|       |                                            |          | that run side by side.                     |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-8  | With no passing code the controller        | false    | The trim bench gives no figure when the    | The ``trim`` bench runs the search in Icarus |
|       | returns code 7 and fail, and the macro at  | pass     | search fails or does not finish.           | and gives no figure when fail rises or the   |
|       | code 7 meets every row.                    |          |                                            | search passes its cycle limit.               |
|       |                                            |          |                                            | ``tests/test_trim.py`` holds a table that    |
|       |                                            |          |                                            | keeps split_ok low.                          |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-9  | A Qc bracket whose top does not flip left  | false    | Both bracket ends are simulated first, and | Unit tests in ``tests/test_qc.py`` (top that |
|       | the crossing measure with an old value.    | pass     | a missing crossing is an error.            | never flips, bottom that already flips).     |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-10 | A planted trim-load fault moves the model  | blocks   | The fault that must move a model figure    | Fault                                        |
|       | and the transistors together.              | fault    | lies in a level file outside the model's   | ``tests/cases/faults/clock_wire.patch``, a   |
|       |                                            | check    | blocks.                                    | clock wire estimate ten times too large in   |
|       |                                            |          |                                            | ``levels/brusram.sp``, shown on a copy to    |
|       |                                            |          |                                            | give access_error_pct 22.4% at tt. Row       |
|       |                                            |          |                                            | ``model_access`` catches it.                 |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-11 | Clocking every register each cycle costs   | costs    | din registers are clocked on writes only,  | ``trim`` energy by supply branch (registers, |
|       | about 1.2 pJ of the 3 pJ budget.           | margin   | and the output latches are NOR2 pairs.     | periphery, array).                           |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| DR-12 | Precharge followed wle while the wordline  | costs    | pre_n stays high until the dummy wordline  | ``trim`` prints ``overlap_ps``.              |
|       | fell up to 0.45 ns later.                  | energy   | has fallen.                                |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+

2. Second review of the plan
============================

Two more cases were raised on the plan and the specification. Both held.

+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| Item  | Failing case                               | Severity | Fix                                        | Covered by                                   |
+=======+============================================+==========+============================================+==============================================+
| SR-1  | A search repeated at every supply and      | false    | split_ok comes from one shipped table of   | The ``trim`` bench searches once with the    |
|       | corner picks a higher code at low supply,  | pass     | each code's lowest predicted split over    | shipped table (``brusram/split_table.txt``)  |
|       | while a shipped part keeps the one code    |          | all corners. The search runs once with it, | and runs the macro at that code at every     |
|       | found at test.                             |          | and the macro runs at that code everywhere.| corner.                                      |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| SR-2  | A latch that powers up set with we high    | blocks   | Every access ends while clk is low as a    | ``trim`` start-up check, repeated with the   |
|       | holds a wordline open when access ends     | start-up | level. The done latch is cleared while clk | done latch forced set for each state of the  |
|       | only on a clock edge, and clk stays low.   |          | is low, and wle needs clk high.            | en and we registers, row ``startup_forced``. |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+

3. Review of the first landing
==============================

The landed macro was read at a design review from its netlists, its read
waveform, its sign-off figures and a clean CI run. Ten cases held and one was
wrong (RV-10, of which one point held).

+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| Item  | Failing case                               | Severity | Fix                                        | Covered by                                   |
+=======+============================================+==========+============================================+==============================================+
| RV-1  | The wordline stayed open about 0.6 ns past | blocks   | rowen, a strong copy of the done latch's   | ``trim`` energy at tt (row ``energy``) and   |
|       | sae, so every read ran one bitline of each | energy   | OAI21, falls one stage after the replica   | the swing at wordline close over the split   |
|       | column to ground (3.91 pJ per read).       |          | detector and closes every row through a    | at sae (row ``bitline_swing``, at most 2).   |
|       |                                            |          | NAND2 predriver two stages later. sae      |                                              |
|       |                                            |          | follows the done latch, so the rows are    |                                              |
|       |                                            |          | closing as it fires. The sense amplifier   |                                              |
|       |                                            |          | and the sae and precharge drivers were     |                                              |
|       |                                            |          | sized to their loads.                      |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-2  | Every code split above 120 mV at every     | blocks   | The dummy path starts from clk_late and    | The split table of every code at every       |
|       | corner, so the trim did nothing.           | trim     | en, ahead of the wle NAND4, with five      | corner, supply end and temperature end       |
|       |                                            |          | replica cells, so code 0 falls below       | (``make split-table``), and the ``code``     |
|       |                                            |          | 120 mV at the weak end and the trim load   | bench at codes 0 and 7 in CI.                |
|       |                                            |          | adds delay in steps.                       |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-3  | The symmetric NOR2 output latches powered  | blocks   | The doutb gate is the stronger kit NOR2    | ``standby`` at ff, 70 C from a supply ramp,  |
|       | up metastable and drew 1161 uA in standby. | standby  | with the lighter load, so every latch      | and the start-up rows.                       |
|       |                                            |          | powers up with dout low.                   |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-4  | CI took 68 minutes before the drawn        | blocks   | The offset bisection resolves 0.5 mV in    | CI wall time and the CPU time of every bench |
|       | column, model, flow and faults existed.    | landing  | ten transients, and the macro runs only    | in the README.                               |
|       |                                            |          | what its rows need.                        |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-5  | The trim search took split_ok from the     | false    | split_ok comes from one shipped table of   | Row ``split_table`` at every corner, from    |
|       | corner under test.                         | pass     | each code's lowest predicted split.        | block runs at both supply and temperature    |
|       |                                            |          |                                            | ends, and the logic bench case with a table  |
|       |                                            |          |                                            | entry below 120 mV.                          |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-6  | The level column held wire loads and could | blocks   | The column is a leaf (``cells/column.sp``) | LVS of the column in ``column.toml`` and the |
|       | not be the LVS source.                     | layout   | without wire loads.                        | macro benches on the extracted column.       |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-7  | Ending wle from the detector still closed  | costs    | As RV-1: the rows close from rowen, not    | Row ``bitline_swing``.                       |
|       | the row after the whole decode path.       | energy   | through wle and the decoder.               |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-8  | A worst-case table gives every good die    | accepted | The search raises the code only on a die   | Logic bench cases with a table entry below   |
|       | the same code.                             |          | that misreads. Code 6 must reach 120 mV    | 120 mV and with data errors at low codes.    |
|       |                                            |          | everywhere.                                | The datasheet, section 7, states both.       |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-9  | The split was not judged at ss, 0 C, and   | false    | Rows ``bitline_split_cold`` and            | Rows ``bitline_split_cold`` and              |
|       | the slow 70 C case ran twice.              | pass     | ``read_access_cold`` at ss, 0 C.           | ``read_access_cold``, and row                |
|       |                                            |          |                                            | ``split_table`` at both supply and           |
|       |                                            |          |                                            | temperature ends of every corner.            |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-10 | Kind analog needs tt and two extremes.     | wrong in | ``column.toml`` declares tt, ss and ff and | ``signoff run signoff/column.toml`` in CI.   |
|       |                                            | part     | has its own limits.                        |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-11 | The locked rows alone fix about 300 CPU    | blocks   | A 60-minute budget on 8 cores, measured on | CI wall time, CPU time by bench and the      |
|       | minutes of macro transients.               | landing  | a clean clone.                             | extracted-column pilot in the README.        |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+

4. Review of the release
========================

The released macro was reviewed from its netlists, the drawn column and its
extraction, and directed macro runs at ss, 1.08 V, 0 C and 70 C and at ff,
1.32 V, 0 C. RV-12 to RV-17 and RV-24 are mended in the circuits and the
drawing. RV-18, RV-19, RV-21 and RV-23 are mended in the model, its benches,
the configurations and the level generator. RV-20 has its row, which is not
met yet, and RV-22 is reduced but not met, and both stand in
``signoff/pending``.

The table below lists these findings.

+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| Item  | Failing case                               | Severity | Fix                                        | Covered by                                   |
+=======+============================================+==========+============================================+==============================================+
| RV-12 | The drawn blb carried 10.19 fF of wiring   | costs    | bl and blb drawn with the same length,     | Row ``bitline_balance`` of ``column.toml``   |
|       | against 7.98 fF on bl, so a stored value   | split    | width, neighbours and contacts.            | (within 0.2 fF) and row                      |
|       | read through the weaker side discharged    |          |                                            | ``sa_offset_nominal``.                       |
|       | the heavier line.                          |          |                                            |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-13 | The latch's cross-coupling wiring was not  | costs    | A point-symmetric latch with equal legs,   | Row ``latch_balance`` of ``column.toml``     |
|       | mirrored (sense 4.11 fF, senseb 4.78 fF),  | offset   | vias and spines about sae and saeb.        | (within 0.2 fF) and row                      |
|       | so the sae edge injected a differential    |          |                                            | ``sa_offset_nominal``.                       |
|       | charge.                                    |          |                                            |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-14 | The offset rows took sigma about the mean, | false    | The bench runs the amplifier on precharged | Row ``sa_offset_nominal`` at every corner    |
|       | and the bench held the bitlines through 2  | pass     | floating bitlines with the macro's sae     | (at most 2 mV) and the sigma rows on the     |
|       | kohm with a 2 ns sae.                      |          | pulse and output loads.                    | same bench.                                  |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-15 | Mirrored pairs put their Metal3 wordlines  | costs    | A uniform wordline pitch with the same     | Row ``wordline_spread`` of ``column.toml``   |
|       | 0.45 um apart, so rows 1 to 14 carried     | split    | neighbours on every row.                   | (at most 5%) and the row timing rows of      |
|       | 1.50 fF per column against 1.13 fF on row  |          |                                            | RV-16.                                       |
|       | 0.                                         |          |                                            |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-16 | At ss, 1.08 V, 0 C the addressed wordline  | costs    | Static predecode settles behind six cover  | Rows ``wordline_spread_cold`` (at most 5     |
|       | passed 50% 1197 ps to 1222 ps after clk by | split    | stages before wle, every row predriver is  | ps), ``wordline_split_cold`` and             |
|       | address, and the split at sae ran 145 mV   |          | a NAND3 with wle at the top, and the dummy | ``rows_read_cold`` at ss, 0 C from the       |
|       | to 188 mV.                                 |          | wordline carries the heaviest row's load.  | ``rows`` bench, whose reads move every       |
|       |                                            |          |                                            | address bit both ways.                       |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-17 | dout was the output latch's own node, and  | blocks   | A kit inverter from the latch drives dout, | Row ``latch_set_cold`` (latch above 90% of   |
|       | the output pull-up ran only while sae was  | tape-out | the sae pulse is 14 stages wide, and the   | vdd before sae falls, ss, 0 C), and every    |
|       | high, so a 20 fF load misread half the     |          | datasheet states the largest dout load.    | macro bench loads dout with twice the stated |
|       | bits.                                      |          |                                            | load, so the function, access and energy     |
|       |                                            |          |                                            | rows judge it.                               |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-18 | The model bench read codes 0, 3 and 7 and  | false    | The macro run reads every code on row 14,  | Row ``model_access`` over the eight codes    |
|       | confounded word with code.                 | pass     | the heaviest extracted row (1.3571 fF a    | and both rows at every corner, 2.2% to 3.2%  |
|       |                                            |          | column), and the production code on row    | in the CI run of commit 38ad173.             |
|       |                                            |          | 15, the lightest (1.3503 fF), after every  |                                              |
|       |                                            |          | address bit has moved, switching the trim  |                                              |
|       |                                            |          | pins between cycles. The block runs' read  |                                              |
|       |                                            |          | rows carry row 14's load.                  |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-19 | The read-failure figure took the latch     | wrong    | The bitline split of each stored value at  | ``tests/test_model.py`` fails on mixed latch |
|       | split against a typed zero-mean sigma.     | figure   | the production code against the offset     | and bitline splits and on a lost sign of the |
|       |                                            |          | mean of a nominal run that the model bench | mean. Row ``read_fail_log10`` (reported).    |
|       |                                            |          | makes at its corner, with the              |                                              |
|       |                                            |          | specification's 15 mV as a bound on sigma, |                                              |
|       |                                            |          | the worse stored value counting.           |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-20 | The shipped table was checked against the  | false    | Row ``model_split`` bounds the model's     | Row ``model_split``, 18.2 mV to 33.4 mV      |
|       | model that wrote it.                       | pass     | split error against the macro, and every   | against 10 mV in the CI run of commit        |
|       |                                            |          | table entry is lowered by the largest      | 38ad173, not met and listed in               |
|       |                                            |          | error over the corners (33.5 mV at fs).    | ``signoff/pending`` with three attempts. Row |
|       |                                            |          |                                            | ``split_table`` checks the lowered entries.  |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-21 | The macro decks set reltol=1e-3 against    | wrong    | Every deck takes its options from the      | The ``solver`` bench at ss, 0 C: splits 3%   |
|       | the configuration's 1e-4, moving the       | figures  | configuration alone (gear, reltol=1e-3).   | to 8.4% low, access up to 4.2% long against  |
|       | lowest split from 169.5 mV to 145.0 mV.    |          | The error against converged runs is stated | trap and gear at 1e-4.                       |
|       |                                            |          | in the README, because trap at 1e-4 costs  |                                              |
|       |                                            |          | 1.6 times as much.                         |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-22 | CI needs about 330 CPU minutes, which a    | blocks   | dout loads as their pin capacitance,       | The CPU and wall time of the CI run of       |
|       | 2-core machine cannot land within 120      | landing  | shorter deck runs and one part for March   | commit 38ad173 (419 CPU minutes, 76.4        |
|       | minutes.                                   |          | segment 4 cut the CPU from 487 to 419      | minutes) and the CPU of each bench, in the   |
|       |                                            |          | minutes, and every command bench prints    | README.                                      |
|       |                                            |          | its CPU time. The budget is not reached,   |                                              |
|       |                                            |          | and stays in ``signoff/pending`` with its  |                                              |
|       |                                            |          | analysis.                                  |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-23 | The clock-wire fault added a capacitor to  | weak     | clk_i carries a 30 fF wire estimate in the | Fault                                        |
|       | a generated file with no clock wire        | fault    | level generator and in the block runs'     | ``tests/cases/faults/clock_wire.patch``,     |
|       | estimate.                                  |          | clock load, and the fault mistypes it as   | caught by ``model_access`` (17.2% at tt on a |
|       |                                            |          | 300 fF in the generator, which builds the  | copy when planted, 12.9% to 19.9% over the   |
|       |                                            |          | level.                                     | corners in the CI run of commit 0882062).    |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-24 | The cell pitch was 4.65 um by 2.84 um      | cost     | Substrate and well ties in rows at both    | The areas that ``signoff run                 |
|       | (13.2 um2), with ties and rails in every   |          | ends of the array (every 16 cells), and    | signoff/column.toml`` prints, in the README  |
|       | cell.                                      |          | rail contacts shared by mirrored rows,     | against the release, and row                 |
|       |                                            |          | give a 5.07 um by 1.37 um pitch (6.95      | ``latchup_tie_distance``.                    |
|       |                                            |          | um2).                                      |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+

5. Review of the column and the revised plan
============================================

The symmetric column, the revised plan and its work orders were reviewed by
working cases through the netlists, with an address stress on the extracted
column at code 2 at ff, 1.32 V, 0 C, at ss and fs at 1.08 V, 0 C, and at tt
and fs at 70 C. RV-25 to RV-36 are covered below, and every part not built
stands in ``signoff/pending``.

The table below lists these findings.

+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| Item  | Failing case                               | Severity | Fix                                        | Covered by                                   |
+=======+============================================+==========+============================================+==============================================+
| RV-25 | The old row is released by the predecode   | guard    | None in the circuit. The decoder bench     | Row ``wordline_overlap`` (at most 10% of     |
|       | cover's delay, not by an order, and no row |          | reads every all-bit and single-bit change  | vdd), worst 0.195% at fs, 70 C on the drawn  |
|       | read the overlap at every corner.          |          | from rows 0 and 15 at every corner and     | decoder in the CI run of commit 0882062      |
|       |                                            |          | both temperature ends.                     | (0.111% on the schematic decoder). The least |
|       |                                            |          |                                            | spare, -180 ps at ss, 0 C, stands in         |
|       |                                            |          |                                            | ``signoff/pending``.                         |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-26 | The sae width was judged as a level at ss, | thin     | sae holds until precharge is on, so the    | Row ``latch_margin`` (at least 100 ps) from  |
|       | 0 C, and the margin was 115 ps at ff, 0 C. | margin   | pulse no longer races the output latch.    | the table bench at both supply ends and      |
|       |                                            |          |                                            | temperature ends of every corner, least 4787 |
|       |                                            |          |                                            | ps at ss in design runs on commit 42d256a.   |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-27 | The kit NOR2 latch powered up low in 72 of | false    | A hand-written latch leaf whose power-up   | Row ``latch_power_up``, 30 samples at ramps  |
|       | 150 samples on a 1 ms ramp.                | claim    | state is set by a weak pull-up on q and a  | of 2 ns, 10 us and 1 ms. The row judged tt   |
|       |                                            |          | weak qb feedback device. The model bench   | alone until it listed the five corners       |
|       |                                            |          | reads the power-up word from its own macro | (design failures, section 10.9), and on the  |
|       |                                            |          | run.                                       | drawn latch all 450 samples at the five      |
|       |                                            |          |                                            | corners powered up high in a design run on   |
|       |                                            |          |                                            | commit 5788198.                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-28 | The isolation reopened with the tail on as | costs    | sae holds until precharge is on, so the    | Row ``bitline_swing`` (at most 2), read from |
|       | sae fell, and the latch ran the low        | energy   | latch never pulls a bitline down after     | the row closing to the next precharge in the |
|       | bitline to 0.42 V to 0.51 V before         |          | sensing. The tail still turns off with the | table bench, 1.046 to 1.055 in design runs   |
|       | precharge.                                 |          | isolation, which stands in                 | on commit 42d256a. Read energy 2.619 pJ      |
|       |                                            |          | ``signoff/pending``.                       | before and 2.606 pJ after (rows bench at tt, |
|       |                                            |          |                                            | 0 C).                                        |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-29 | pre_n reached 90% of vdd 75 ps after the   | costs    | The column precharge is released by an     | Row ``precharge_lead`` (at least 0 ps) from  |
|       | addressed wordline reached 10% at tt.      | energy   | AOI211 on clk_dummy and en, four stages    | the decoder bench, least +66 ps at ff, 0 C   |
|       |                                            |          | ahead of the rows. The replica keeps its   | in design runs on commit 29746d1, and +90 ps |
|       |                                            |          | release from wle through its own quarter-  | to +100 ps in the macro (code bench at tt).  |
|       |                                            |          | scale driver.                              |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-30 | The offset bench carried a hand copy of    | drift    | The bench instantiates the self-timing and | Rows ``sa_offset`` and ``sa_offset_nominal`` |
|       | the sae path.                              |          | output latch leaves and fires them from    | on that bench at every corner.               |
|       |                                            |          | its own clock.                             |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-31 | The datasheet and the crossings table held | stale    | The crossings were run again with the      | ``make crossings`` on the landing commit, in |
|       | figures of earlier designs.                |          | decoder, table and power-up benches added. | the README.                                  |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-32 | A decoder bench with pre_n unloaded reads  | false    | pre_n, sae and wen carry the sixteen       | Before the repair the bench read -58.9 ps    |
|       | the precharge lead 70 ps to 90 ps early.   | pass     | columns' gate and wire loads and every     | and the macro's rows bench -59.9 ps on the   |
|       |                                            |          | wordline the gates and wiring of an        | read of word 10 after word 5 at tt, 0 C.     |
|       |                                            |          | extracted row.                             |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-33 | A latch bench without the decoder cannot   | false    | The latch margin and the swing are read in | Fault ``tests/cases/faults/wordline_driver_h |
|       | see the row close.                         | pass     | the table bench's block runs, which hold   | alf.patch``, which closes the row 41 ps to   |
|       |                                            |          | the decoder. After the swing repair a      | 79 ps after sae, caught by ``row_close``.    |
|       |                                            |          | half-width wordline driver moves the swing |                                              |
|       |                                            |          | only to 1.08, so row ``row_close`` bounds  |                                              |
|       |                                            |          | the time from sae to the row at 10% of vdd |                                              |
|       |                                            |          | by the design's latest close and spread    |                                              |
|       |                                            |          | (37 ps).                                   |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-34 | The overlap row tested only all-bit        | thin     | The decoder bench reads every single-bit   | Row ``wordline_overlap`` and the printed     |
|       | changes.                                   | guard    | change from rows 0 and 15 both ways and    | spare at every corner and both temperature   |
|       |                                            |          | prints the least spare with its change.    | ends.                                        |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-35 | The offset bench on the leaf would double  | budget   | One transient fires the amplifier once a   | One nominal run at tt, timed before and      |
|       | each of its 185 runs.                      |          | cycle, and each cycle's split is set from  | after, in the README.                        |
|       |                                            |          | the last decision, in six probes.          |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-36 | Drawing the decoder disarmed the           | blocks   | The circuit fault moved into the self-     | Faults ``cover_tap`` (caught by              |
|       | predecode-mask fault, which patched the    | CI       | timing, which stays schematic: the cover's | ``wordline_overlap``, 101% of vdd at fs, 0   |
|       | decoder's generator, because every bench   |          | last stage takes its gate from cover1      | C), ``wordline_driver_half`` (caught by      |
|       | now simulates the decoder's extraction.    |          | instead of cover5. The decoder's layout    | ``row_close``, 42 ps to 81 ps) and           |
|       |                                            |          | slips go to its LVS, and the half-width    | ``predecode_tap`` (caught by the decoder's   |
|       |                                            |          | wordline driver is planted in its layout   | LVS), in the CI run of commit 0882062.       |
|       |                                            |          | script.                                    |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-37 | The controller's constraints gave the      | blocks   | The constraint file holds the inputs       | Rows ``pin_hold`` and ``pin_hold_cold``.     |
|       | inputs no hold; inputs changing 0.1 ns     | function | 0.75 ns, above the largest hold time,      |                                              |
|       | after clk made a read a write.             |          | 0.53 ns.                                   |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+
| RV-38 | The energy row took the mean write; a      | blocks   | Hand-written static din, address and we    | Rows ``energy_write_largest`` and            |
|       | write flipping every cell, din and address | energy   | register bits on a shared clock pair.      | ``energy_read_largest``.                     |
|       | bit took 3.31 pJ.                          |          |                                            |                                              |
+-------+--------------------------------------------+----------+--------------------------------------------+----------------------------------------------+

6. Runs
=======

The figures of the runs that cover these findings are kept in the results
table of the README, each with the run that made it.
