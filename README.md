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
        | kit registers, clock gates              self_timing      |
        |      |addr          |din            (settle delay,       |
        |  row_decoder    write_driver x16     dummy decode path,  |
        |  NAND-NOR-NAND3     |                replica column,     |
        |  WL drivers     +---v---------------------+  trim load,  |
        |   wl[15:0] ---> | column x16              |  wle pre_n   |
        |                 |   precharge + equalizer |  sae wen)    |
        |                 |   16 x as8_cell         |              |
        |                 |   sense_amp (isolation) |              |
        |                 +---+---------------------+              |
        |                     | NOR2 latch, dout inverter x16      |
        +---------------------v------------------------------------+
                           dout[15:0]
```

## 2 Results

The figures below come from the CI run of `bash .ci/run` on a clean clone of
commit 38ad173 on 2026-12-25 (`signoff run signoff/brusram.toml`, SIGNOFF
OPEN with model_split as its one open row, and `signoff run
signoff/column.toml`, SIGNOFF PASS), unless the row names another run. The
cell and the column are extracted from the drawn layout in every bench, and
the decoder, write drivers, self-timing, registers and output latches are
schematic with estimated wire loads. A figure is the worst over the corners
that the row names. The model rows compare the model with the transistor
macro of the same corner. Every run used gear, reltol=1e-3, whose error
against a converged run at ss, 1.08 V, 0 C is given beside each split and
access figure (section 2.2).

| Row | Limit | Figure | Worst at | Source | State |
|-----|-------|--------|----------|--------|-------|
| qc_ratio, hardened node, worse state | at least 1.25 | 1.57 | sf, 0 C | extracted cell | met |
| qc_ratio_stretch | at least 1.6 | 1.57 to 1.70 | sf, 0 C | extracted cell | stretch, missed |
| qc_ratio_worst_node (reported) | none | 1.015 to 1.073 | | extracted cell | reported |
| write_trip, mean minus 3 sigma, 30 samples | at least 120 mV | 197 mV | sf, 1.08 V, 0 C | extracted cell | met |
| read_snm, mean minus 3 sigma, 30 samples | at least 60 mV | 145 mV | ff, 1.08 V, 70 C | extracted cell | met |
| read_access, searched code 3 | at most 4 ns | 2.85 ns (solver error up to +4.2%) | ss, 1.08 V, 70 C | extracted column | met |
| read_access_cold | at most 4 ns | 2.81 ns (solver error up to +4.2%) | ss, 1.08 V, 0 C | extracted column | met |
| bitline_split at sae, code 3 | at least 120 mV | 251 mV (solver error down to -8.4%) | ss | extracted column | met |
| bitline_split_cold | at least 120 mV | 249 mV (solver error down to -8.4%) | ss, 1.08 V, 0 C | extracted column | met |
| sa_offset sigma, 30 samples, five corners | at most 15 mV | 6.8 mV (6.3 mV to 6.8 mV) | ss | extracted column | met |
| sa_offset sigma, 30 samples (`column.toml`) | at most 15 mV | 8.1 mV | tt | extracted column | met |
| sa_offset_nominal, no mismatch | -2 mV to 2 mV | -1.68 mV to -1.57 mV | fs | extracted column | met |
| energy per read or write | at most 3 pJ | 2.87 pJ (read), 2.79 pJ (write) | tt | extracted column | met |
| model_access, eight codes on row 14, code 3 on row 15 | at most 10% | 3.2% (2.2% to 3.2%) | tt | model and extracted column | met |
| model_split, the same reads | at most 10 mV | 33.4 mV (18.2 mV to 33.4 mV) | fs, code 0 | model and extracted column | not met, pending |
| ser_relative (reported) | none | 0.68 to 0.85 | 0.85 at ss | model, extracted cell | reported |
| read_fail_log10 at code 3, bitline split and measured offset mean (reported) | none | -144.6 to -75.6 | -75.6 at ss | model | reported |
| split_table, model split less its error less table entry | at least 0 mV | 0.04 mV | ss | model | met |
| function_typical, March C- | 0 bits | 0 (four segments) | tt | extracted column | met |
| function_corners, checkerboard and inverse | 0 bits | 0 | every corner | extracted column | met |
| startup, after the supply ramp | 0 | 0 | every corner | extracted column | met |
| startup_forced, done latch set at power-up | 0 | 0 | every corner | extracted column | met |
| bitline_swing, swing at row close over split | at most 2 | 1.03 | ff | extracted column | met |
| write_then_read, 40% and 60% clock high | 0 bits | 0 | tt | extracted column | met |
| replica_split, codes 0 and 7 | at least 0 mV | 138 mV (code 0), 550 mV (code 7) | tt | extracted column | met |
| replica_read, codes 0 and 7 | 0 bits | 0 | tt | extracted column | met |
| wordline_spread_cold, 50% point over reads that move every address bit | at most 5 ps | 2.8 ps | ss, 1.08 V, 0 C | extracted column | met |
| wordline_split_cold, lowest split of the same reads | at least 120 mV | 267 mV (solver error down to -8.4%) | ss, 1.08 V, 0 C | extracted column | met |
| latch_set_cold, output latch as sae falls | at least 90% of vdd | 99.98% | ss, 1.08 V, 0 C | extracted column | met |
| rows_read_cold, twice the stated dout load | 0 bits | 0 | ss, 1.08 V, 0 C | extracted column | met |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown outputs | | controller RTL in Icarus | met |
| flow_violations, setup and hold slack | 0, at least 0 ns | 0, 3.96 ns, 0.098 ns | slow (setup), fast (hold) | routed controller | met |
| standby current (stretch) | under 1 uA | 1.49 uA | ff, 1.32 V, 70 C | extracted column | stretch, missed |
| bitline_balance, bl against blb wiring | at most 0.2 fF | 0.007 fF (8.280 fF and 8.287 fF) | | extracted column | met |
| latch_balance, sense against senseb wiring | at most 0.2 fF | 0.041 fF (4.102 fF and 4.061 fF) | | extracted column | met |
| wordline_spread, 16 rows | at most 5% | 0.50% (1.350 fF to 1.357 fF a column) | | extracted column | met |
| latchup_tie_distance (LU.b, own script) | at most 20 um | 11.6 um | | drawn column | met |
| latchup_violations, wide_metal_violations | 0 | 0 and 0 | | drawn column | met |
| DRC, LVS (`column.toml`) | 0 errors, match | 0, match | | drawn cell and column | met |

The trim search chose code 3 in 198 cycles at every corner, because the
shipped table is now lowered by the model's largest split error (section 4).
At code 2 in the CI run of commit 23b6745 read access was 2.72 ns. At tt a
read takes 0.35 pJ of registers, 1.77 pJ of periphery and 0.76 pJ of array
(2.87 pJ), and a write 1.23 pJ, 0.85 pJ and 0.70 pJ (2.79 pJ). The model's
access time lies within 3.2% of the macro on every read, but its split lies
18.2 mV (ff) to 33.4 mV (fs) above the macro's, worst at code 0, against the
project's 10 mV, and that row stands in `signoff/pending` (design failures,
sections 7.5 and 7.7). All four planted faults were caught: the predecode
mask slip by replica_read (8 bits), the hn width slip of the layout script by
LVS, the clock wire estimate of the level generator mistyped as 300 fF for
30 fF by model_access (14.6% to 18.5%), and the lost saturation of the
controller by logic_bench (3 failed checks).

The read-failure figure now takes the bitline split of each stored value at
the production code, less the offset mean that the model bench measures at
its corner (-1.57 mV to -1.68 mV), over the specification's 15 mV bound on
sigma, so it is an upper bound. The offset sigmas fell from 9.5 mV to 10.4 mV
to 6.3 mV to 6.8 mV over the corners. Two changes came together in this run.
The offset bench now runs at the configured solver setting in place of
reltol=1e-4, and its stand-ins for the other fifteen columns no longer count
their gate wiring twice (design failures, section 7.5), which makes the sae
edge faster. A design run of the offset bench at ss on the same commit with
reltol=1e-4 gave 6.71 mV against the 6.81 mV of the CI run, so the stand-ins
and not the solver setting moved the sigma.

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

## 3 CI time

The CI run of commit 38ad173 on a clean clone (`/usr/bin/time -v bash
.ci/run`, empty HOME, 8 cores, no other simulation beside it) took 4585 s
(76.4 minutes) of wall time and 419 CPU minutes in all (24979 s user and
137 s system time of `.ci/run` and every child). `signoff run
signoff/brusram.toml` spent 3094 s on the benches and 1398 s on the faults,
and `signoff/column.toml` 62 s on its benches. The landing before it took
71.4 minutes and 487 CPU minutes. Both figures are over the 45 minutes and
200 CPU minutes of the budget, which stands in `signoff/pending`
(ci_budget).

Every command bench now prints `cpu_s`, the user and system time of its own
process and of every process that it started and waited for. The table below
gives it by bench from the same CI run. The model and table benches printed it
from commit 01082f7 onward, so their figures come from design runs of one
corner at tt (model 527 s, table 176 s) times the corners of the run. The deck
benches print no CPU time, so their figures are the CPU of `signoff sim` on a
few samples at one point, divided by the runs, times the runs of CI.

| Bench | ngspice processes | CPU minutes | What runs |
|-------|-------------------|-------------|-----------|
| trim | 36 | 151.3 | six runs, two 32-cycle parts and four forced start-up runs each |
| march | 4 | 75.7 | four segments at tt (48, 48, 48 and 64 cycles) |
| model | 80 | about 44 | a block run, 13 Qc runs, a nominal offset run and a 21-cycle macro run at each corner |
| fault rerun of model_access | 80 | about 44 | the model bench at every corner |
| sa_offset | 185 | about 38 | 10 probes of 4.5 ns each, 30 samples at five corners, the nominal at five, and 30 in `column.toml` |
| table | 20 | about 15 | four 7-cycle block runs at each corner |
| rows | 1 | 10.9 | eight cycles with a 10 ps step at ss, 0 C |
| wtp, rsnm | 1200 | about 9 | 30 samples at each corner, supply end and temperature end |
| code, duty | 4 | 6.6 | 4-cycle macro runs at tt |
| fault rerun of replica_read | 2 | 3.4 | the code bench at codes 0 and 7 |
| qc | 130 | 3.0 | 13 runs at each corner and temperature |
| flow, logic, tests, layout | none | about 5 | the flow in about 100 s on 2 cores, Icarus, pytest, the column script |

The ngspice "analysis time" of the same runs summed to 16721 s for the trim
bench against its 9077 s of CPU, because it counts time while the process
waits for a core. The README of the landing before read its per-bench sums
from that figure.

The cuts of this landing keep every corner, cycle and figure. The kit
flip-flops of the dout load (twice the datasheet's load on 16 pins) became
their D-pin capacitance, which removed 1,024 of about 5,100 devices and 18% of
the CPU time of a macro run (89 s against 108 s of analysis on the 4-cycle
`code` deck at tt). The offset bench lets the solver step up to 80 ps
between edges (12 s against 16 s a sample), the write-trip bench up to 50 ps
on its ramps (0.3 s against 1.2 s a run), and the read SNM sweep takes 5 mV
steps. Segment 4 of the march runs M4 and M5 as one part, which drops 16
cycles of background writes. The new model bench takes 527 s of CPU at tt
against 207 s before its 21-cycle macro run, so with its fault rerun it adds
about 53 CPU minutes over its ten runs.

The budget is not reachable with the present netlist. The locked whole-macro
content (checkerboard and inverse at six points, March C- at tt) is 6.0 us of
macro time, and at the cheapest setting that keeps the split within 10% of a
converged run the macro costs about 2 s of CPU a simulated nanosecond, so that
content alone takes about 200 CPU minutes. Every setting tried that costs less
moved the split by 13% or more (design failures, section 8), and a larger
maximum step saved 5% only. A lower figure needs fewer devices in the macro
runs, for example the 704 devices of the 22 kit registers, which are part of
the macro.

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
the self-timing, the decoder and two extracted columns, with the other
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
then lowered by the largest model_split error over the five corners (33.5 mV
at fs, code 0, in design runs of the model bench on commit 5cbb3b7), which
`brusram/table.py` holds. The `table` bench checks at every corner that no
entry lies above the model's prediction there less that error (row
`split_table`).

The trim search is the controller `rtl/trim_search.sv`, benched in Icarus
around a behavioural macro (`benches/logic/`). The `trim` bench runs it once
with split_ok from the table and then runs the macro at the chosen code at
every corner. With the lowered table, code 1 holds 117.2 mV and code 2
161.5 mV, so every good die gets code 3. Before the lowering the entries were
117.0 mV and 167.2 mV and the code was 2. `flow/` runs the kit's
stock OpenROAD flow on the controller at 100 MHz with slow and fast corners
and a 5% derate. The earlier split table from whole-macro transients is kept
as `doc/split_range.rst` (`make split-range`), and holds the range rules of
the trim: code 0 below 120 mV at 80 mV worst, code 6 above it everywhere, and
code 7 at least twice code 0.

## 5 Crossings

The shortest bench of each block was run once, outside CI, at the two
crossings that the specification's ranges allow beyond the locked corners:
slow and cold (ss, 1.08 V, 0 C) and fast and hot at low supply (ff, 1.08 V,
70 C). These are design runs of `signoff sim` with the benches of `make
crossings`, on 2026-12-24. The table below gives each figure and the netlist
it ran on. The cell benches at ss, 0 C ran before the cell's layout key was
added, so they used the schematic cell. The `code` and `standby` runs used
the final self-timing (commit 14bf38a) and the extracted column.

| Bench (block) | Figure | ss, 1.08 V, 0 C | ff, 1.08 V, 70 C | Limit |
|---|---|---|---|---|
| qc (cell) | hardened-node Qc ratio | 1.48 (extracted) | 1.59 (extracted) | at least 1.25 |
| wtp (cell) | write trip, mean minus 3 sigma, 30 samples | 225 mV (schematic) | 331 mV (extracted) | at least 120 mV |
| rsnm (cell) | read SNM, mean minus 3 sigma, 30 samples | 211 mV (schematic) | 147 mV (extracted) | at least 60 mV |
| sa_offset (column) | offset sigma, 30 samples | 7.4 mV (extracted) | 7.3 mV (extracted) | at most 15 mV |
| code (decoder, write driver, self-timing) | split at codes 0 and 7, wrong bits | 66 mV and 390 mV, 0 bits | 117 mV and 476 mV, 0 bits | 0 bits |
| standby (macro) | idle current | 0.034 uA | 1.17 uA | stretch, 1 uA at ff, 1.32 V, 70 C |

Every block works at both crossings. The Qc bench first stopped without a
figure at ss, 1.08 V, 0 C, because one probe left the extracted cell on its
separatrix at the end of its run. The bench was mended (design failures,
section 6.1), and that case is the locked row qc_ratio at ss, 0 C, which runs
in CI. The offset had a mean of +6.5 mV and +9.1 mV at the two crossings on the
first drawn column, which carried 2.2 fF more wiring on blb than on bl and
0.7 fF more on senseb than on sense. On the redrawn column the offset bench,
which now fires the amplifier as the macro does, gives a nominal offset of
-1.24 mV at ss, 1.08 V, 0 C (design run `signoff sim signoff/brusram.toml
sa_offset --corner ss --at temp=0 --samples 0`).
The crossing of passives against transistors has nothing to act on, because
the macro holds no kit resistor or capacitor.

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
that outlasts the registers' clock-to-output and six more cover stages, so
the row selects have settled about 125 ps before wle at ss, 1.08 V, 0 C. Each
row's predriver is a NAND3 with wle at the top, rowen in the middle and the
row select at the bottom, so every row rises on wle alone, whatever the
address before it.

A read also starts the dummy wordline, which leaves the cover chain two
stages before wle and runs through a copy of a row's NAND3 and driver, so it
leads the data rows by four stages. It carries the wordline load of the
heaviest extracted row. Five replica cells discharge the replica bitline,
which carries the trim load. When the detector trips, rowen falls at once and
closes every row two stages later, and the done latch sets. sae follows the
done latch, so the amplifiers fire as the rows close and the bitline swing
ends at about the split that the amplifiers see. The isolation devices cut the
bitlines from the latches, and the latch outputs set or reset the output
latch within the 14-stage sae pulse. A kit inverter drives dout from the
latch, so no load on dout reaches the latch. Precharge returns after the
dummy wordline has fallen.

A write opens the row from the same wle and enables the write drivers with
it. It ends while clk is low. Every access needs clk high as a level, so with
clk held low no wordline, write driver or sense enable can be active,
whatever state the latches power up in. The output latches power up with dout
high.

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

The decoder, write drivers, self-timing, registers and output latches stay
schematic, with estimated wire loads in `levels/`. Every macro bench and the
offset bench simulate the extracted cell and column, and the Qc bench takes
its 6T reference from the extracted cell.

![Drawn column](doc/column.png)

## 9 Design flow and tools

The circuits are ngspice subcircuits, one block a file in `cells/`, with the
reason for each size beside the device. `cells/column.sp` is the column's
schematic and LVS source. `levels/array.sp` and `levels/brusram.sp` are typed
out by `levels/make_levels.py`, and `cells/row_decoder.sp` by
`cells/make_row_decoder.py`. `cells/self_timing.sp` was first typed out by a
script that was not kept and has been edited by hand since. The other leaves
are hand-written. The macro benches share `brusram/stimulus.py`, which writes
the vectors, runs ngspice and counts wrong bits from dout. `layout/rules.py`
measures LU.b and the wide-metal spacing on the drawn column. The controller is synthesisable SystemVerilog in `rtl/`, its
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
| `make` | sets up Python and runs the checkerboard on the whole macro at tt |
| `make layout` | draws the cell and the column into `build/layout/` |
| `make check` | unit tests, the layout, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make levels` | types out the array, macro and row decoder netlists again |
| `make split-table` | runs the model's block runs at every corner, supply end and temperature end, and writes `brusram/split_table.txt` and `doc/split_table.rst` (about 10 minutes on 8 cores, outside CI) |
| `make split-range` | runs the split of every code on the whole macro at the same points, and writes `doc/split_range.rst` (about 30 minutes, outside CI) |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (outside CI) |
| `make solver-error` | runs the `solver` bench at ss, 1.08 V, 0 C, the configured setting against trap and gear at reltol=1e-4 (about 7 minutes on 3 cores, outside CI) |
| `make plots` | makes the datasheet plots from design runs (about 20 minutes, outside CI) |
