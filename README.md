# brusram

brusram is a 256-bit (16 words of 16 bits) soft-error-hardened SRAM hard macro
on IHP SG13G2, built from sg13_lv MOS only. Every bit is an asymmetric 8T
(AS8) cell, a 6T cell with a small extra inverter in parallel with the
inverter that drives node q, so q is hardened in both stored states. The macro
runs from 1.08 V to 1.32 V and 0 C to 70 C at 100 MHz. Replica-bitline
self-timing fires the sense amplifiers, and its load is set by three trim pins.
The datasheet, with the tester procedure of the trim search, is
`doc/datasheet.rst`.

## 1 Block diagram

```
             clk en we addr[3:0] din[15:0] trim[2:0]
               |   |  |     |        |         |
        +------v---v--v-----v--------v---------v-------------------+
        | input registers, clock gates            self_timing      |
        |      |addr          |din            (settle delay,       |
        |  row_decoder    write_driver x16     dummy decode path,  |
        |  NAND-NOR-NAND3     |                replica column,     |
        |  WL drivers     +---v---------------------+  trim load,  |
        |   wl[15:0] ---> | column x16              |  wle pre_n   |
        |                 |   precharge + equalizer |  sae wen)    |
        |                 |   16 x as8_cell         |              |
        |                 |   sense_amp (isolation) |              |
        |                 +---+---------------------+              |
        |                     | output_latch x16 (dout driver)     |
        +---------------------v------------------------------------+
                           dout[15:0]
```

## 2 Results

The figures below come from the benches of the CI run of `bash .ci/run` on a
clean clone of commit 8bbd13b on 2026-12-26 (`signoff run` on every
configuration), unless the row names another run. The cell, the column, the
row decoder, the write drivers and the output latches are extracted from the
drawn layout in every bench, and the self-timing and the input registers are
schematic with estimated wire loads for the top-level wiring (section 8). A
figure is the worst over the corners that the row names. The model rows
compare the model with the transistor macro of the same corner. Every run
used gear, reltol=1e-3, whose error against a converged run at ss, 1.08 V,
0 C is given beside each split and access figure (section 2.2).

| Row | Limit | Figure | Worst at | Source | State |
|-----|-------|--------|----------|--------|-------|
| qc_ratio, hardened node, worse state | at least 1.25 | 1.566 | sf, 0 C | extracted cell | met |
| qc_ratio_stretch | at least 1.6 | 1.566 to 1.701 | sf, 0 C | extracted cell | stretch, missed |
| qc_ratio_worst_node (reported) | none | 1.015 to 1.073 | | extracted cell | reported |
| write_trip, mean minus 3 sigma, 30 samples | at least 120 mV | 197 mV | sf, 1.08 V, 0 C | extracted cell | met |
| read_snm, mean minus 3 sigma, 30 samples | at least 60 mV | 145 mV | ff, 1.08 V, 70 C | extracted cell | met |
| read_access, searched code 3 | at most 4 ns | 2.77 ns (solver error up to +4.2%) | ss, 1.08 V, 70 C | extracted macro | met |
| read_access_cold | at most 4 ns | 2.74 ns (solver error up to +4.2%) | ss, 1.08 V, 0 C | extracted macro | met |
| bitline_split at sae, code 3 | at least 120 mV | 215 mV (solver error down to -8.4%) | ss | extracted macro | met |
| bitline_split_cold | at least 120 mV | 204 mV (solver error down to -8.4%) | ss, 1.08 V, 0 C | extracted macro | met |
| sa_offset sigma, 30 samples, five corners | at most 15 mV | 10.1 mV (9.8 mV to 10.1 mV) | ss | extracted column | met |
| sa_offset sigma, 30 samples (`column.toml`) | at most 15 mV | 8.9 mV | tt | extracted column | met |
| sa_offset_nominal, no mismatch | -2 mV to 2 mV | -0.82 mV to -0.77 mV | ff | extracted column | met |
| energy per read or write, mean of the checkerboard passes | at most 3 pJ | 2.73 pJ (read), 2.17 pJ (write) | tt | extracted macro | met |
| energy_write_largest, writes flipping every cell and din bit, stated dout load | at most 3 pJ | 2.52 pJ | tt | extracted macro | met |
| energy_read_largest, reads flipping every address, dout and din bit, stated dout load | at most 3 pJ | 2.86 pJ | tt | extracted macro | met |
| model_access, eight codes on row 14, code 3 on row 15 | at most 10% | 2.4% (1.9% to 2.4%) | sf | model and extracted macro | met |
| model_split, the same reads | at most 10 mV | 15.2 mV (9.8 mV to 15.2 mV) | sf, code 1 | model and extracted macro | not met, pending |
| ser_relative (reported) | none | 0.68 to 0.85 | 0.85 at ss | model, extracted cell | reported |
| read_fail_log10 at code 3, bitline split and measured offset mean (reported) | none | -88.0 to -43.5 | -43.5 at fs | model | reported |
| split_table, model split less its error less table entry | at least 0 mV | 0.002 mV | fs | model | met |
| function_typical, March C- | 0 bits | 0 (four segments) | tt | extracted macro | met |
| function_corners, checkerboard and inverse | 0 bits | 0 | every corner | extracted macro | met |
| startup, after the supply ramp | 0 | 0 | every corner | extracted macro | met |
| startup_forced, done latch set at power-up | 0 | 0 | every corner | extracted macro | met |
| write_then_read, 40% and 60% clock high | 0 bits | 0 | tt | extracted macro | met |
| replica_split, codes 0 and 7 | at least 0 mV | 87 mV (code 0), 462 mV (code 7) | tt | extracted macro | met |
| replica_read, codes 0 and 7 | 0 bits | 0 | tt | extracted macro | met |
| wordline_spread_cold, 50% point over reads that move every address bit | at most 5 ps | 3.9 ps | ss, 1.08 V, 0 C | extracted macro | met |
| wordline_split_cold, lowest split of the same reads | at least 120 mV | 210 mV (solver error down to -8.4%) | ss, 1.08 V, 0 C | extracted macro | met |
| latch_set_cold, output latch as sae falls | at least 90% of vdd | 99.98% | ss, 1.08 V, 0 C | extracted macro | met |
| rows_read_cold, twice the stated dout load | 0 bits | 0 | ss, 1.08 V, 0 C | extracted macro | met |
| wordline_overlap, highest other wordline (decoder bench) | at most 10% of vdd | 0.192% (0.120% to 0.192%) | fs, 70 C | registers, extracted decoder, self-timing, row loads | met |
| precharge_lead, pre_n at 90% to the first wordline at 10% (decoder bench) | at least 0 ps | 68 ps (68 ps to 179 ps) | ff, 0 C | registers, extracted decoder, self-timing, row loads | met |
| bitline_swing, lowest bitline from row close to precharge over split (table bench) | at most 2 | 1.049 | ff | block runs, extracted leaves | met |
| latch_margin, latch node at 90% to sae falling (table bench) | at least 100 ps | 5062 ps | sf | block runs, extracted leaves | met |
| row_close, sae at 50% to the row at 10% (table bench) | at most 37 ps | +0.5 ps (-13.7 ps to +0.5 ps) | sf | block runs, extracted leaves | met |
| latch_power_up, dout high after ramps of 2 ns, 10 us and 1 ms, 30 samples | every sample | 450 of 450 | every corner | extracted output latch | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | controller RTL in Icarus | met |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 3.98 ns, 0.096 ns | slow (setup), fast (hold) | routed controller | met |
| pin_hold, pin_hold_cold: the constraint file's 0.75 ns less the hold time at the pins | at least 0 ps | 219 ps (hold 0.53 ns; 0.25 ns at ff) | ss, 0 C and 70 C | input registers and self-timing | met |
| standby current (stretch) | under 1 uA | 1.23 uA | ff, 1.32 V, 70 C | extracted macro | stretch, missed |
| bitline_balance, latch_balance, wordline_spread (`column.toml`) | at most 0.2 fF, 0.2 fF, 5% | 0.0066 fF, 0.040 fF, 0.50% | | extracted column | met |
| latch-up and wide-metal rows, DRC, LVS, and each leaf's row (`column.toml` and the three leaf configurations, section 2.4) | as in section 8 | met | | drawn leaves | met |

The trim search chose code 3 in 198 cycles at every corner. At tt the mean
read of the checkerboard passes takes 0.21 pJ of registers, 1.80 pJ of
periphery and 0.72 pJ of array (2.73 pJ), and the mean write 0.45 pJ, 0.97 pJ
and 0.75 pJ (2.17 pJ). The largest write and the largest read of the energy
bench take 2.52 pJ and 2.86 pJ at the stated dout load (section 2.5). The
model's access time lies within 2.4% of the macro on every read, and its
split lies 9.8 mV (tt) to 15.2 mV (sf, code 1) above the macro's, against the
project's 10 mV, so that row stays in `signoff/pending`. The shipped split
table is lowered by the 17.7 mV of the CI run of commit 0882062, more than
this run's largest error, and gives code 3 (section 4). Every one of the six
planted faults was caught: `cover_tap` by `wordline_overlap` (101% of vdd at
ss, 0 C), the half-width wordline driver by `row_close` (42 ps to 81 ps), the
clock-wire estimate by `model_access` (14.6% to 19.8%), the controller's code
wrap by `logic_bench`, the zero hold constraint by `pin_hold` (-531 ps at
ss) and the kit din flip-flops by `energy_write_largest` (3.17 pJ), and each
drawn leaf's layout slip by its LVS.

The read-failure figure takes the bitline split of each stored value at the
production code, less the offset mean that the model bench measures at its
corner (-0.83 mV to -0.77 mV), over the specification's 15 mV bound on
sigma, so it is an upper bound. It rose from -73.7 to -43.5 at its worst
with the lower split of the drawn periphery (section 2.4).

### 2.1 The redrawn cell and column

The cell and the column were redrawn symmetric and sized once. Only hp
changed (0.15/0.36 to 0.15/0.27 um), which spends part of the write trip's
margin on Qc. The table below compares the release with this run.

| Figure | Release (CI run of e28ae61) | Redrawn (CI run of 23b6745) |
|--------|-----------------------------|-----------------------------|
| hardened-node Qc ratio, worst | 1.484 (ss, 0 C) | 1.577 (ss, 70 C) |
| write_trip, mean minus 3 sigma | 215.0 mV (sf, 1.08 V, 0 C) | 196.5 mV (sf, 1.08 V, 0 C) |
| read_snm, mean minus 3 sigma | 147.1 mV (ff, 1.08 V, 70 C) | 145.3 mV (ff, 1.08 V, 70 C) |
| cell pitch | 4.65 um by 2.84 um (13.2 um2) | 5.07 um by 1.37 um (6.95 um2) |
| `as8_cell.area_um2` printed by signoff | 15.438 | 14.703 |
| `column.area_um2` printed by signoff | 276.86 | 190.43 |
| bl and blb wiring | 7.98 fF and 10.19 fF | 8.280 fF and 8.287 fF |
| sense and senseb wiring | 4.11 fF and 4.78 fF | 4.102 fF and 4.061 fF |
| wordline wiring a column, 16 rows | 1.13 fF to 1.50 fF | 1.350 fF to 1.357 fF |

The printed cell area stays high because the standalone cell carries its own
tie row for LVS, outside the array pitch. The array itself has its ties in
rows at both ends. No sizing was found that clears the Qc stretch of 1.6 at
both temperatures with the write trip above 170 mV: widening pl and hp to
0.20 um gave 1.61 at ss, 0 C but 1.56 at ss, 70 C and a write trip of 178 mV
(design runs of the qc and wtp benches, design failures, section 1.4).

![One read at tt](doc/read_cycle.png)

The plot shows the read of word 1 at tt in the checkerboard of the CI run of
commit 23b6745 (made by `doc/plot_read.py` from its waveforms). Precharge is
released as the row opens, which overlaps by about 36 ps (listed in
`signoff/pending`). After sae ends, the isolation
devices reconnect the low latch node, and the bitline shares its charge down
to about 0.5 V until precharge. The energy figures include it.

### 2.2 Solver setting and its error

Every deck, macro run and block run takes its solver options from the
`[spice]` options of its configuration alone (gear, reltol=1e-3, KLU), and no
deck sets its own. The `solver` bench (`make solver-error`) runs the reads of
the `rows` bench at the production code (code 2 in the table of that run) at
ss, 1.08 V, 0 C at that setting and at two converged ones. The table below gives its figures (design run on
commit 3c225f4, 2026-12-25).

| Setting | Lowest split at sae | Longest access | Analysis time of the run |
|---|---|---|---|
| gear, reltol=1e-3 (signed off) | 205.8 mV | 2.669 ns | 168 s |
| trap, reltol=1e-4 | 224.1 mV | 2.561 ns | 275 s |
| gear, reltol=1e-4 | 224.5 mV | 2.568 ns | 390 s |

The converged runs agree within 0.4 mV and 7 ps. Against trap at 1e-4 the
signed-off setting gives each split 3% to 8.4% low and each access time up to
4.2% long, so every split and access figure of this README is pessimistic by
up to those amounts. The 2% of the converged run was not reached within the
CPU budget. trap at 1e-4 costs 1.6 times the signed-off setting, and every
looser or cheaper setting that was tried moved the split further (design
failures, section 8). At tt on the 4-cycle `code` deck the same setting gave
splits 4% to 6% low and access 2.7% long.

The deck benches ran at reltol=1e-4 before this landing. At the signed-off
setting the write trip (196.9 mV against 196.5 mV) and the read SNM
(145.3 mV both) barely moved, and the offset sigma at ss moved by 0.1 mV. The
hardened-node Qc ratio did move: at sf, 0 C it is 1.566 in the CI run and
1.605 in a design run of the `qc` bench at reltol=1e-4 on the same commit, so
the signed-off Qc ratios are pessimistic by about 2.4%, and the stretch row's
figure at that point crosses 1.6 with the setting.

### 2.3 Row timing, sense pulse, output latch and offset bench

The `decoder` bench runs the level's control registers and clock gates, the row decoder
and the self-timing, with every wordline loaded by the gates and wiring of an
extracted row and pre_n, sae and wen by the sixteen columns' gates and wire,
but no array. It reads 24 words across every all-bit address change and
every single-bit change from rows 0 and 15, both ways. Before the precharge
repair it read a precharge lead of -58.9 ps on the read of word 10 after
word 5 at tt, 0 C, where the macro's rows bench read -59.9 ps, so its loads
stand for the array's.

The columns' precharge is now released four stages ahead of the rows, by an
AOI211 on clk_dummy and en, while the replica keeps its release from wle
through a quarter-scale copy of the old driver, because an early replica
release let the detector trip at once. In design runs of the decoder bench at
every corner and both temperature ends (commit 29746d1) the lead was +66 ps
to +171 ps and the highest other wordline 0.057% to 0.111% of vdd. The old
row's select still falls below 10% of vdd up to 150 ps after wle reaches 10%
on single-bit changes, and clk to wle is 1.35 ns to 1.40 ns at ss against the
plan's 0.40 ns; both stand in `signoff/pending`.

sae now holds until precharge is on again, through a keeper on its NAND2 that
a local copy of pre_n releases, and the fourteen-stage width chain is gone. In
design runs of the table bench (commit 42d256a) the lowest bitline from the
row closing to the next precharge stayed within 1.046 to 1.055 times the split,
against 2.43 to 2.53 before, and the output latch node reached 90% of vdd at
least 4787 ps before sae fell. The tail still turns off with the isolation,
so the read energy fell only from 2.619 pJ to 2.606 pJ (rows bench at tt,
0 C). A half-width wordline driver no longer moves the swing (1.08), so the
row `row_close` bounds the time from sae to the row at 10% of vdd at 37 ps,
the design's latest close (4.5 ps at sf) plus its spread over the corners,
supplies and temperatures (31.7 ps), and the half-width copy closes 41 ps to
79 ps after sae.

The output latch is a hand-written leaf of 11 transistors. A weak PMOS from
vdd to q, gated by qb, and a weak qb feedback NMOS set its power-up state
without static current, and its inputs load out and outb less than the kit
NOR2 pair did. In design runs on commit 72bf396 it powered up with dout high
in every sample of row `latch_power_up` (30 samples at each corner at ramps of
2 ns, 10 us and 1 ms) and in 1,000 more samples with other seeds. The model
bench reads the power-up word from its own macro run.

The offset bench instantiates the self-timing and output latch leaves and
fires them from its own clock. Each 7 ns cycle fires the amplifier once; the
run pauses at the end of the cycle, sets the next split from the decision,
and goes on, so the search is one transient of six probes over a 96 mV
bracket (1.5 mV final bracket). One nominal run at tt took 11.0 s to 11.5 s of
CPU against 10.6 s to 10.9 s for the old bench's ten 4.5 ns transients, in
runs made side by side on commit a17b759 with the 80 ps step cap. The final
bench ramps its supply over 2 ns, because the 1 ns ramp stopped the solver in
single mismatch samples, and took 14.5 s and 15.8 s against 13.7 s and 14.1 s
for the old bench in runs side by side on commit 1f91e77 beside a CI run. The
bench so costs about 3% to 15% more a run, which stands in
`signoff/pending`. Its offset
sigma at tt is 10.0 mV and 9.4 mV over two independent sets of 30 mismatch
draws (design runs with the instance order changed), against 6.5 mV on the
old bench. The pass devices (0.5 um against 1.5 um) and the latch (leaf
against kit gates) changed no sample by more than 0.1 mV, and the sae edge is
the same (89 ps rise), so the cause is not found. A directed run on the
nominal amplifier at tt found that it repeats its last decision: after a
decision of 1 it still decided 1 at a split of -2.11 mV, and after a 0 it
decided 0 at -1.05 mV, so its threshold moves by about 1.6 mV with the
previous read. This also stands in `signoff/pending`.

### 2.4 The macro on the drawn periphery

The row decoder, the write drivers and the output latches are drawn
(section 8), and every bench now simulates their extraction. Each leaf's own
configuration judges it alone against a limit taken from the plan's budget
or the write timing, as the table below gives (`signoff run` of each leaf
configuration in the CI run of section 3).

| Row | Configuration | Limit | tt | ss | ff |
|-----|---------------|-------|----|----|----|
| wordline_delay, wle at 50% to a row loaded as sixteen columns at 50% | `row_decoder.toml` | at most 0.45 ns | 0.174 ns | 0.255 ns | 0.127 ns |
| write_pull, wen at 50% to the pulled bitline at 10% of vdd, on the extracted column | `write_driver.toml` | at most 500 ps | 196 ps | 306 ps | 140 ps |
| latch_delay, amplifier output at 50% to dout at 50%, twice the stated load | `output_latch.toml` | at most 0.35 ns | 0.134 ns | 0.207 ns | 0.093 ns |

The write pull's limit is an eighth of the 4.38 ns for which wen is high at
ss with 5 ns of clock high, which leaves the cell more than 3.8 ns with its
bitline low.

The drawing moved the macro's figures at tt, 27 C and code 3 as the next
table gives. The figures on the schematic periphery come from the trim bench
of the CI run of commit 5226d7e and from a design run of the code bench on
commit 7ca41ca, which holds the same circuit. Those on the drawn periphery
come from design runs of the trim bench on commit ce56f97 and of the code
bench on commit 14c4d7f.

| Figure at tt, code 3 | Schematic periphery | Drawn periphery |
|----------------------|---------------------|-----------------|
| read access, trim bench | 1.774 ns | 1.725 ns |
| split at sae, code bench | 321 mV | 251 mV |
| energy per read, trim bench | 2.95 pJ | 2.86 pJ |
| energy per write, trim bench | 2.88 pJ | 2.98 pJ |
| CPU of the 45.1 ns code run | 90.2 s | 92.9 s |

The split fell by 10% with the write driver's own wiring on each bitline
(2.24 fF and 2.27 fF), and by 13% more with the drawn decoder, whose row
rises about 11 ps later after wle than the schematic's with its estimates.
The access time fell by 49 ps, and each amplifier output now carries about
2.9 fF of drawn wiring in the column and the latch, against 4.5 fF of the
column's wiring and the estimate before. The write energy rose by the write
driver's wiring, which every write swings to ground on one bitline of each
column, which left the mean write 0.8% below the specification's 3 pJ at tt
until the hand-written registers (section 2.5). The cost a simulated nanosecond rose from
2.00 s to 2.06 s of CPU, so the extraction of the three leaves adds about 3%
to every macro run. The release spare of the old row fell from -150 ps to
-180 ps at ss, 0 C, and the highest other wordline rose to 0.20% of vdd
(decoder bench at every corner and both temperature ends, commit ce56f97).

### 2.5 Input registers: hold time and energy

en, we, addr and din go straight from the pins to their registers and clock
gates, while clk reaches those through the clock buffer, the 30 fF clock
wire, a clock gate and the registers' clock pair, so the pins must hold for
that insertion delay. The `pin_hold` bench searches the hold time by
bisection on block runs of the level's registers and the self-timing, and
rows pin_hold and pin_hold_cold hold it under the 0.75 ns that the
controller's constraint file gives the macro's inputs. Before the constraint
file gave them that, inputs changing 0.1 ns after the edge turned a read
into the write after it at ff and at ss (design failures, section 11.1).

The largest write took 3.31 pJ at tt with the kit flip-flops, above the
specification's 3 pJ, because the energy row takes the mean write of the
trim bench, which never writes a word over its complement (design failures,
section 12.1). The `energy` bench now writes words 7, 8 and 15 in turn with
the complement of their content and reads words 7 and 8 in turn, flipping
every din bit, at the datasheet's largest dout load, and rows
energy_write_largest and energy_read_largest judge the largest of each. The
din, address and we registers are now the hand-written `data_register` bit
(`cells/data_register.sp`), a static master-slave register without reset on
one kit inverter pair for each register row, instead of the kit
sg13g2_dfrbpq_1; the en register stays a kit flip-flop on clk_i. The table
gives the effect at tt, 1.2 V, 27 C and code 3 (design runs of the energy
bench, and of the pin_hold bench at every corner, on the circuit of commit
3b62229 with the kit flip-flops and on commit c185711 with the new
registers).

| Figure | Kit flip-flops | data_register |
|--------|----------------|---------------|
| largest write, every cell and din bit flipping | 3.31 pJ | 2.52 pJ |
| of it, the register branch (clock, clock gates, every register) | 1.41 pJ, 0.91 pJ of it in the din registers | 0.60 pJ |
| largest read, every address, dout and din bit flipping, stated dout load | not run | 2.86 pJ |
| largest read at twice the stated dout load, din steady | 3.13 pJ | 2.97 pJ |
| hold time at the pins, ss (0 C and 70 C) | 0.66 ns | 0.53 ns |
| hold time at the pins, ff | 0.28 ns | 0.25 ns |

A read is dominated by the periphery. In a copy of the level with each
block on its own supply (design run on the circuit of commit 3b62229), a
read at twice the stated load took 1.17 pJ in the self-timing (0.30 pJ of
it the sense enable and 0.26 pJ the detector, done latch and rowen),
0.58 pJ in the output latches and their dout loads, 0.25 pJ in the decoder
and 0.73 pJ in the columns, none of which the registers change. The
decoder bench on the new registers gives the highest other wordline at
0.19% of vdd and the precharge lead at 67.9 ps (every corner and both
temperature ends), and the old row's release spare at -187 ps at ss, 0 C.
The CI run of commit 8bbd13b gave the same energy, hold and decoder figures.
Against the CI run of commit 0882062 on the kit flip-flops, the split at sae
rose from 206 mV to 215 mV at ss and the read access fell from 2.79 ns to
2.77 ns, and the model's largest split error fell from 17.7 mV to 15.2 mV;
the block runs of the model hold no registers, so the change is the macro's,
and its cause was not isolated.

## 3 CI time

The CI run of commit 8bbd13b on a clean clone (`/usr/bin/time -v bash
.ci/run`, empty HOME, 8 cores, nothing else running) took 6448 s (107.5
minutes) of wall time and 539 CPU minutes (32145 s user and 211 s system
time of `.ci/run` and every child), and exited 0. `signoff run
signoff/brusram.toml` spent 3605 s on its benches and 2662 s on its six
faults, and the column and three leaf configurations about 2 minutes
together. The landing before, commit 76d98b4 (CI of its code, commit
2e05476), took 81.1 minutes and 472 CPU minutes, and the run of commit
0882062 75.5 minutes and 427. This run adds the pin hold bench, the energy
bench and their two faults (about 33 CPU minutes together), while the
hand-written registers make every macro run cheaper (section 2.5); yet the
benches that this work did not touch took more CPU than in the run of
0882062 (table 23.9 against 17.2 minutes, qc 3.1 against 2.1), so the machine
ran slower in this run, as it varied by 12% to 27% between the two runs
before. The longest chain is the fault stage's rerun of the model bench at
the five corners one after another (44 minutes, each corner's 21-cycle macro
run about 8 minutes), after the benches' stage (60 minutes). Both budgets of
the plan, 45 minutes and 200 CPU minutes, are missed, and the run stands
12.5 minutes inside the 120-minute limit of a landing, which stands in
`signoff/pending` (ci_budget).

Every command bench prints `cpu_s`, the user and system time of its own
process and of every process that it started and waited for. The table below
sums it by bench over the same run. The deck benches print no CPU time, so
their figures are the CPU of `signoff sim` on one point times the runs of CI,
and the fault reruns are taken as the bench they rerun.

| Bench | ngspice processes | CPU minutes | What runs |
|-------|-------------------|-------------|-----------|
| trim | 36 | 149.3 | six runs, the search, two 32-cycle parts and four forced start-up runs each |
| march | 4 | 71.7 | four segments at tt (48, 48, 48 and 64 cycles) |
| model | 80 | 43.9 | block runs, 13 Qc runs, a nominal offset run and a 21-cycle macro run at each corner |
| fault rerun of model_access | 80 | 52.3 | the model bench at every corner |
| sa_offset | 185 | about 40 | one transient of six probes, 30 samples at five corners, the nominal at five, and 30 in `column.toml` |
| table | 20 | 23.9 | four 8-cycle block runs at each corner |
| fault rerun of row_close | 20 | 26.0 | the table bench at every corner |
| decoder | 10 | about 15 | 24 reads at every corner and both temperature ends |
| fault rerun of wordline_overlap | 10 | about 15 | the decoder bench at every corner and both temperature ends |
| pin_hold | 36 | 12.3 | six bisection runs of the input registers and self-timing, 16.5 ns each, at every corner and ss, 0 C |
| fault rerun of pin_hold | 36 | 10.6 | the pin_hold bench at every point |
| rows | 1 | 12.3 | eight cycles with a 10 ps step at ss, 0 C |
| wtp, rsnm | 1200 | about 9 | 30 samples at each corner, supply end and temperature end |
| code, duty | 4 | 7.0 | 4-cycle macro runs at tt |
| energy | 1 | 4.8 | a 12-cycle macro run at tt |
| fault rerun of energy_write_largest | 1 | 5.5 | the energy bench with the kit din flip-flops |
| qc | 130 | 3.1 | 13 runs at each corner and temperature |
| latch_power_up | 450 | about 3.5 | a supply ramp of the output latch, 30 samples at three ramps at each corner |
| leaf configurations | 9 | under 1 | DRC, LVS, extraction and one deck at three corners for each drawn leaf |
| flow, logic, tests, layout | none | about 5 | the flow in about 100 s on 2 cores, Icarus, pytest, the layout scripts |

The hand-written registers make every macro run cheaper: side by side on a
quiet machine, the 4-cycle `code` run at tt took 95.8 s of CPU on them
against 120.5 s on the kit flip-flops, and the model bench at tt 602 s
against 640 s (design runs on commits b5f106a and 76d98b4).

The budget is not reachable with the present netlist. The locked whole-macro
content (checkerboard and inverse at six points, March C- at tt) is 6.0 us of
macro time, and at the cheapest setting that keeps the split within 10% of a
converged run the macro costs about 2 s of CPU a simulated nanosecond, so that
content alone takes about 200 CPU minutes. Every setting tried that costs less
moved the split by 13% or more (design failures, section 8), and a larger
maximum step saved 5% only.

## 4 Model, split table and trim search

`brusram/model.py` predicts the access time of each trim code as
t_wl + t_sae(c) + t_sense + t_out, with t_sae counted from the 50% point of
the wordline to sae and t_sense from the regeneration law of the latch, and
the split at the latch inputs of each code as a quadratic in the code. The
read-failure probability per bit is the normal tail of the bitline split at
the production code, less the sense offset's mean, over a sigma of 15 mV
(the specification's bound), for the worse stored value. The soft-error rate
over the 6T reference comes from the collecting drain areas of the drawn cell
and the Qc of both nodes in both states. Qs is 5 fC, an assumption, because
the AS8-SRAM paper (section 4, equation 1) gives the form but no value for
this process. The parameters come from block runs (`brusram/blocks.py`) of
the self-timing, the extracted decoder and two extracted columns with their
write drivers and output latches, with the other
fourteen columns as their gate and wire loads (`benches/column_loads.sp`).
The block runs read codes 0, 2, 5 and 7 on rows that carry the load of row
14, the heaviest extracted row, and never include the level files.

The `model` bench makes one block run at the corner, the Qc searches, a
nominal run of the offset deck for the offset's mean, and one macro transient
of 21 cycles. The transient reads row 0, then row 15 (the lightest, 1.3503 fF
of wordline a column) at the production code after every address bit has
changed, then row 14 (the heaviest, 1.3571 fF) at each of the eight codes,
with row 1 read between them so that every read toggles every dout bit. The
trim pins change between cycles. The bench prints the model's access and
split error on every read, and rows `model_access` (locked, at most 10%) and
`model_split` (the project's own, at most 10 mV) judge the largest.

The shipped split table (`brusram/split_table.txt`, with
`doc/split_table.rst`) is written by `make split-table` from the block runs of
every corner at both supply ends and both temperature ends. Every entry is
then lowered by the largest model_split error over the five corners (17.7 mV
at fs, code 0, in the CI run of commit 0882062 on the drawn periphery), which
`brusram/table.py` holds. The `table` bench checks at every corner that no
entry lies above the model's prediction there less that error (row
`split_table`).

The trim search is the controller `rtl/trim_search.sv`, benched in Icarus
around a behavioural macro (`benches/logic/`). The `trim` bench runs it once
with split_ok from the table and then runs the macro at the chosen code at
every corner. With the lowered table of the drawn periphery (written on
commit 8ca59a4), code 1 holds 76.7 mV and code 2 126.9 mV, so every good die
gets code 3. On the schematic periphery the entries were 119.1 mV and
167.9 mV, lowered by 33.5 mV, and the code was also 3. The drawn periphery
lowered every prediction by 40 mV to 65 mV (section 2.4), and its smaller
model error gave 16 mV of that back. `flow/` runs the kit's
stock OpenROAD flow on the controller at 100 MHz with slow and fast corners
and a 5% derate. Its constraint file holds the macro's inputs 0.75 ns after
the clock edge, above the macro's largest hold time of 0.53 ns at ss (rows
pin_hold and pin_hold_cold, bench `pin_hold`), and the flow meets that with
52 hold buffers. The earlier split table from whole-macro transients is kept
as `doc/split_range.rst` (`make split-range`), and holds the range rules of
the trim: code 0 below 120 mV at 80 mV worst, code 6 above it everywhere, and
code 7 at least twice code 0.

## 5 Crossings

The shortest bench of each block was run once, outside CI, at the two
crossings that the specification's ranges allow beyond the locked corners:
slow and cold (ss, 1.08 V, 0 C) and fast and hot at low supply (ff, 1.08 V,
70 C). These are design runs of `make crossings` on 2026-12-25 on commit
036c17b, and of the `table` bench and the offset bench at ff, 1.08 V, 70 C
again on commit 5226d7e, whose circuits are the same, after the table
script's missing import and a step cap that stopped two offset samples on the
supply ramp were mended. Every bench simulated the extracted cell and column.
The table below gives each figure.

| Bench (block) | Figure | ss, 1.08 V, 0 C | ff, 1.08 V, 70 C | Limit |
|---|---|---|---|---|
| qc (cell) | hardened-node Qc ratio | 1.58 | 1.67 | at least 1.25 |
| wtp (cell) | write trip, mean minus 3 sigma, 30 samples | 205 mV | 315 mV | at least 120 mV |
| rsnm (cell) | read SNM, mean minus 3 sigma, 30 samples | 214 mV | 145 mV | at least 60 mV |
| sa_offset (column, self-timing, output latch) | offset sigma, 30 samples | 10.6 mV | 9.5 mV | at most 15 mV |
| sa_offset, no mismatch | nominal offset | -0.95 mV | -1.07 mV | -2 mV to 2 mV |
| code (macro) | split at codes 0 and 7, wrong bits | 116 mV and 449 mV, 0 bits | 136 mV and 512 mV, 0 bits | 0 bits |
| decoder (registers, decoder, self-timing) | highest other wordline, precharge lead | 0.079% of vdd, 167 ps | 0.076% of vdd, 103 ps | at most 10%, at least 0 ps |
| table (block runs at 1.08 V and 1.32 V, 0 C and 70 C, of that process) | swing over split, latch margin, row close | 1.045, 5028 ps, -1.7 ps | 1.061, 5035 ps, +3.0 ps | at most 2, at least 100 ps, at most 37 ps |
| table | model split less the shipped entry, lowest | 0.02 mV | 19.4 mV | at least 0 mV |
| latch_power_up (output latch) | samples with dout high, 30 at each of three ramps | 90 of 90 | 90 of 90 | every sample |
| standby (macro) | idle current | 0.056 uA | 1.22 uA | stretch, 1 uA at ff, 1.32 V, 70 C |

Every block works at both crossings. These runs were made on the schematic
decoder, write drivers and output latches and were not made again on the
drawn ones. The crossing of passives against
transistors has nothing to act on, because the macro holds no kit resistor or
capacitor.

## 6 Ports

The macro subcircuit `brusram` in `levels/brusram.sp` has the ports below.

| Port       | Direction | Function |
|------------|-----------|----------|
| clk        | input     | clock, access starts on the rising edge |
| en         | input     | access enable, registered every cycle |
| we         | input     | write when high, registered with addr when en is high |
| addr[3:0]  | input     | word address |
| din[15:0]  | input     | write data, registered only on writes |
| trim[2:0]  | input     | replica load code, 0 is fastest |
| dout[15:0] | output    | read data, held until the next read |
| vdd, vss   | supply    | 1.08 V to 1.32 V |

`brusram_core` is the same circuit with the supply split into the register,
periphery and array branches, which the testbenches use to report energy by
branch.


## 7 Operation

Address, we and en are registered on the rising edge of clk when en is high,
and din only when en and we are both high. The predecode is two static NAND2
groups, and each row select is their NOR2. wle rises after a settle delay
that outlasts the registers' clock-to-output and six more cover stages. Each
row's predriver is a NAND3 with wle at the top, rowen in the middle and the
row select at the bottom, so every row rises on wle alone, whatever the
address before it. On a single rising address bit the old row's select can
still be falling as wle rises, so the order rests on the NAND3's threshold,
and the decoder bench reads the highest other wordline at every corner.

A read also starts the dummy wordline, which leaves the cover chain two
stages before wle and runs through a copy of a row's NAND3 and driver, so it
leads the data rows by four stages. It carries the wordline load of the
heaviest extracted row. Five replica cells discharge the replica bitline,
which carries the trim load. When the detector trips, rowen falls at once and
closes every row two stages later, and the done latch sets. sae follows the
done latch, so the amplifiers fire as the rows close and the bitline swing
ends at about the split that the amplifiers see. The isolation devices cut the
bitlines from the latches, and the latch outputs set or reset the output
latch. sae holds until precharge is on again, so the latch never pulls a
bitline down after sensing. The output latch is a hand-written leaf whose
inverter drives dout, so no load on dout reaches the latch. The columns'
precharge is released four stages ahead of the rows, from the cover chain,
and returns after the dummy wordline has fallen. The replica's own precharge
is released from wle.

A write opens the row from the same wle and enables the write drivers with
it. It ends while clk is low. Every access needs clk high as a level, so with
clk held low no wordline, write driver or sense enable can be active,
whatever state the latches power up in. The output latches power up with dout
high over mismatch, on supply ramps from 2 ns to 1 ms.

en, we, addr and din go straight to their registers and clock gates, while
clk reaches those through the clock buffer, the clock wire and a clock gate,
so the pins must hold for that insertion delay after the edge: 0.53 ns at
ss, and a setup time of 0.03 ns (datasheet section 3).

## 8 Layout

The AS8 cell (pitch 5.07 um by 1.37 um) and the bit column (5.07 um by
37.56 um) are drawn by `layout/column.py` with klayout.db under the kit's
ordinary logic rules. The cell is mirrored about its centre line in every
shape that bl and blb see, so both bitlines have the same length, width,
neighbours and contact count. Only the storage-node wiring, hn, hp and the
PMOS between the two vss rails break the symmetry. The Metal3 wordline sits
at mid-height, so mirrored rows keep one pitch, and grounded dummy lines lie
beyond rows 0 and 15. Substrate and well ties stand in rows at both ends of
the array, and mirrored rows share their rail contacts. The precharge and
equalizer sit above the cells and the sense amplifier below, with the latch
drawn point-symmetric and sae up its centre on Metal3.

The row decoder, the write driver and the output latch are drawn by their
own scripts beside it (`layout/row_decoder.py`, `layout/write_driver.py`,
`layout/output_latch.py`), which share the layers, cut sizes and rectangle
helpers of `layout/rules.py`. Each is its own leaf with a configuration of
kind analog (`signoff/row_decoder.toml`, `signoff/write_driver.toml`,
`signoff/output_latch.toml`): DRC, LVS against the schematic in `cells/`,
the rule script's rows and one timing row on the block alone. The leaves
abut the array at its pitch, as the table below gives.

| Leaf | Size | Area | Abuts | Placement |
|------|------|------|-------|-----------|
| column | 5.07 um x 37.56 um | 190.4 um2 | the next column | sixteen columns side by side |
| row_decoder | 30.25 um x 36.20 um | 1095 um2 | the columns' left edge | wl0 to wl15 leave on Metal3 at the 1.37 um row pitch, level with the column's wordlines |
| write_driver | 5.07 um x 3.30 um | 16.7 um2 | the column's top edge | bl and blb on Metal2 at x = 0.63 um and 4.44 um |
| output_latch | 5.07 um x 7.49 um | 38.0 um2 | the column's bottom edge | out and outb drop on Metal3 from the sense amplifier |

Every row of the decoder is one drawn cell placed sixteen times, each with
its two predecode taps, and the predecoders and address complements sit
below row 0. The predecode lines run up across the rows on Metal2 at a
0.75 um pitch, because at 0.45 um their coupling, 5 fF to 6 fF between lines
that switch against each other, delayed the old row's release by 70 ps at
ss. The write driver's two halves mirror each other about the column's
centre, and its keepers cross on two mirrored Metal3 lines, so bl and blb
carry 2.24 fF and 2.27 fF of its wiring. The output latch's q and qb are
each one straight Metal1 line (1.30 fF and 1.57 fF of wiring).

`layout/core.py` places the leaves by abutment into `build/layout/core.gds`:
the decoder, sixteen columns, and a write driver above and an output latch
below each column, 111.37 um by 48.35 um (5385 um2, 21.0 um2 a bit). The
IHP 256x16 single-port macro of the kit (RM_IHPSG13_1P_256x16) is
236.8 um by 118.78 um for 4096 bits, 6.9 um2 a bit, and the column alone is
11.9 um2 a bit. The core is a picture and an area, and no configuration judges
it: the drawn column does not abut itself at 5.07 um yet, because its
wordline via stacks at x = 0.20 um and its Metal2 rails 0.015 um from the edge
break Gat.b, M2.b, M3.b, V1.b and V2.b across the seam (`signoff/pending`,
array_abutment), and the self-timing, registers and top-level wiring are not
drawn.

Every macro bench, the block runs and the offset bench simulate the extracted
cell, column, decoder, write drivers and output latches, and the Qc bench
takes its 6T reference from the extracted cell. The self-timing and the kit
registers stay schematic, and these estimated wire loads remain in
`levels/make_levels.py`: clk_i along the register row (30 fF), pre_n, sae
and wen from the self-timing to the array (8 fF each), din from its register
to the write driver (4 fF a bit), and wle and rowen from the self-timing to
the decoder's top pins (10 fF each).

![Drawn column](doc/column.png)

![Drawn core: decoder, columns, write drivers and output latches](doc/core.png)

## 9 Design flow and tools

The circuits are ngspice subcircuits, one block a file in `cells/`, with the
reason for each size beside the device. `cells/column.sp` is the column's
schematic and LVS source. `levels/array.sp` and `levels/brusram.sp` are typed
out by `levels/make_levels.py`; the macro level's input registers are its
subcircuits `control_registers` (clock buffer, clock wire, clock gates, the
kit en flip-flop, and the we and address bits of `cells/data_register.sp` on
one kit inverter pair) and `data_registers` (the din bits on their own
pair), which the decoder and pin timing benches instantiate. `cells/row_decoder.sp` is typed out by
`cells/make_row_decoder.py`. `cells/self_timing.sp` was first typed out by a
script that was not kept and has been edited by hand since. The other leaves
are hand-written. The benches are in `benches/`: plain decks, and short
Python scripts for the command benches, which take their measurements from
the package in `brusram/` (the model in `model.py`, the block runs in
`blocks.py`, the model's agreement with the macro in `agreement.py`). The
macro benches share `brusram/stimulus.py`, which writes the vectors, runs
ngspice and counts wrong bits from dout. `layout/rules.py`
holds the layers and rectangle helpers that every layout script draws with,
and measures LU.b and the wide-metal spacing on each drawn leaf. The controller is synthesisable SystemVerilog in `rtl/`, its
benches are in `benches/logic/`, and its flow setup is in `flow/`.

The project needs these tools on the machine:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| IHP SG13G2 kit under `PDK_ROOT` | models, standard cells and the KLayout rule deck |
| Magic and netgen | extraction and LVS, run by `signoff` |
| Python 3 with venv | numpy, scipy, pytest, matplotlib and klayout (installed by `make`) |
| Icarus Verilog (`iverilog`, `vvp`) | the controller's benches and the trim search |
| Yosys with read_slang, OpenROAD and the OpenROAD flow scripts under `FLOW_HOME` | the controller's flow |

`signoff run` ends with SIGNOFF PASS, OPEN, PARTIAL or FAIL. Only SIGNOFF PASS
is signed off. OPEN means that every failure stands in `signoff/pending`.

## 10 Commands

| Command | Action |
|---------|--------|
| `make` | sets up Python, draws the layout and runs the `trim` bench at tt, 27 C: the trim search, then the checkerboard and its inverse on the whole macro at the chosen code (see below) |
| `make layout` | draws the cell, the column, the row decoder, the write driver and the output latch into `build/layout/`, and places them by abutment into `build/layout/core.gds` |
| `make check` | unit tests, the layout, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make levels` | types out the array, macro and row decoder netlists again |
| `make split-table` | runs the model's block runs at every corner, supply end and temperature end, and writes `brusram/split_table.txt` and `doc/split_table.rst` (about 10 minutes on 8 cores, outside CI) |
| `make split-range` | runs the split of every code on the whole macro at the same points, and writes `doc/split_range.rst` (about 30 minutes, outside CI) |
| `make crossings` | runs the shortest bench of each block, the decoder and table benches and the power-up bench at the crossings of the ranges (outside CI) |
| `make solver-error` | runs the `solver` bench at ss, 1.08 V, 0 C, the configured setting against trap and gear at reltol=1e-4 (about 7 minutes on 3 cores, outside CI) |
| `make plots` | makes the datasheet plots from design runs (about 20 minutes, outside CI) |

On a fresh clone of commit 036c17b with an empty HOME, `make` built the
virtual environment, drew the layout and ran the `trim` bench at tt in 9.5
minutes of wall time and 19.3 CPU minutes on 8 cores, and exited 0. It printed
the bench's figures on one line and then its rows, for example:

```
trim tt temp=27.0: code=3, search_cycles=198, reads=32, errors=0, access_ns=1.7735, split_mv=312.75, ...
row read_access, met on the schematic: 1.77346 ns (at most 4) at tt temp=27.0
row energy, met on the schematic: 2.94922 pJ (at most 3) at tt temp=27.0
row function_corners, met on the schematic: 0 bits (at most 0) at tt temp=27.0
```

"On the schematic" means that `signoff sim` ran the extracted cell and column
with the schematic periphery, as every macro bench does. Only `make check`
gives a sign-off.
