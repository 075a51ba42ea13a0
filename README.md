# brusram

brusram is a 256-bit (16 words of 16 bits) soft-error-hardened SRAM hard macro
on IHP SG13G2, built from sg13_lv MOS only. Every bit is an asymmetric 8T
(AS8) cell, a 6T cell with a small extra inverter in parallel with the
inverter that drives node q, so q is hardened in both stored states. The macro
runs from 1.08 V to 1.32 V and 0 C to 70 C at 100 MHz. Replica-bitline
self-timing fires the sense amplifiers, and its load is set by three trim pins.

## 1 Block diagram

```
             clk en we addr[3:0] din[15:0] trim[2:0]
               |   |  |     |        |         |
        +------v---v--v-----v--------v---------v-------------------+
        | kit registers, clock gates              self_timing      |
        |      |addr          |din            (settle delay,       |
        |  row_decoder    write_driver x16     dummy decode path,  |
        |  NAND-NOR +         |                replica column,     |
        |  WL drivers     +---v---------------------+  trim load,  |
        |   wl[15:0] ---> | column x16              |  wle pre_n   |
        |                 |   precharge + equalizer |  sae wen)    |
        |                 |   16 x as8_cell         |              |
        |                 |   sense_amp (isolation) |              |
        |                 +---+---------------------+              |
        |                     | NOR2 set-reset output latch x16    |
        +---------------------v------------------------------------+
                           dout[15:0]
```

## 2 Results

The figures below come from the CI run of `bash .ci/run` on a clean clone of
commit f89c9cb on 2026-12-24 (`signoff run signoff/brusram.toml`, SIGNOFF
OPEN, and `signoff run signoff/column.toml`, SIGNOFF PASS), unless the run
column names another. The cell and the column are extracted from the drawn
layout in every bench; the decoder, write drivers, self-timing, registers and
output latches are schematic with estimated wire loads. A figure is the worst
over the corners that the row names.

| Row | Limit | Figure | Worst at | Netlist | State |
|-----|-------|--------|----------|---------|-------|
| qc_ratio, hardened node, worse state | at least 1.25 | 1.48 | ss, 1.08 V, 0 C | extracted cell | met |
| qc_ratio_stretch | at least 1.6 | 1.48 to 1.58 | ss, 0 C | extracted cell | stretch, missed |
| qc_ratio_worst_node (reported) | none | 0.94 to 1.05 | | extracted cell | reported |
| write_trip, mean minus 3 sigma, 30 samples | at least 120 mV | 215 mV | sf, 1.08 V, 0 C | extracted cell | met |
| read_snm, mean minus 3 sigma, 30 samples | at least 60 mV | 147 mV | ff, 1.08 V, 70 C | extracted cell | met |
| read_access, production code 2 | at most 4 ns | 2.65 ns | ss, 1.08 V, 70 C | extracted column | met |
| read_access_cold | at most 4 ns | 2.62 ns | ss, 1.08 V, 0 C | extracted column | met |
| bitline_split at sae, production code 2 | at least 120 mV | 171 mV | sf | extracted column | met |
| bitline_split_cold | at least 120 mV | 142 mV | ss, 1.08 V, 0 C | extracted column | met |
| sa_offset sigma, 30 samples, five corners | at most 15 mV | 7.5 mV | tt | extracted column | met |
| sa_offset sigma, 30 samples (`column.toml`) | at most 15 mV | 10.4 mV | tt | extracted column | met |
| energy per read or write | at most 3 pJ | 2.70 pJ (read), 2.60 pJ (write) | tt | extracted column | met |
| function_typical, March C- | 0 bits | 0 (four segments) | tt | extracted column | met |
| function_corners, checkerboard and inverse | 0 bits | 0 | every corner | extracted column | met |
| startup, after the supply ramp | 0 | 0 | every corner | extracted column | met |
| startup_forced, done latch set at power-up | 0 | 0 | every corner | extracted column | met |
| bitline_swing, swing at row close over split | at most 2 | 1.09 | fs | extracted column | met |
| write_then_read, 40% and 60% clock high | 0 bits | 0 | tt | extracted column | met |
| replica_split, codes 0 and 7 | at least 0 mV | 104 mV (code 0), 519 mV (code 7) | tt | extracted column | met |
| replica_read, codes 0 and 7 | 0 bits | 0 | tt | extracted column | met |
| standby current (stretch) | under 1 uA | 1.42 uA | ff, 1.32 V, 70 C | extracted column | stretch, missed |
| latchup_tie_distance (LU.b, own script) | at most 20 um | 4.2 um | | drawn column | met |
| latchup_violations, wide_metal_violations | 0 | 0 and 0 (34 wide pieces measured) | | drawn column | met |
| DRC, LVS (`column.toml`) | 0 errors, match | 0, match (148 devices) | | drawn cell and column | met |
| model_access, logic, flow rows | see the specification | none | | | not built, pending |

At tt a read takes 0.30 pJ of registers, 1.64 pJ of periphery and 0.75 pJ of
array (2.70 pJ), and a write 1.19 pJ, 0.71 pJ and 0.69 pJ (2.60 pJ). The
extracted column carries 68 fF of wiring in all. Both planted faults were
caught: the predecode mask slip by replica_read (8 wrong bits at tt, code 0)
and the hn width slip of the layout script by LVS. The two offset rows run
the same deck on the same extracted column at tt with 30 samples each and
differ more than the sampling error of a 30-sample sigma (about 13%) would
explain, which is not understood yet. Both are under the limit.

![One read at tt](doc/read_cycle.png)

The plot shows the read of word 1 at tt in the checkerboard of the CI run
(made by `doc/plot_read.py` from its waveforms). After sae ends, the isolation
devices reconnect the low latch node, and the bitline shares its charge down
to about 0.5 V until precharge. The energy figures include it.

## 3 CI time

The CI run took 3016 s (50.3 minutes) of wall time on 8 cores, 70 minutes
inside the 120-minute limit. `signoff run signoff/brusram.toml` took 2909 s
(46.6 minutes of benches and 1.9 minutes of faults) and `signoff/column.toml`
about 1.5 minutes. The sign-off report of this signoff version holds no CPU
time for each bench, so the table below sums the wall time of every ngspice
process that a bench started, read from the file times of its run folders.
The machine ran up to about 16 processes on 8 cores while the trim and march
benches overlapped, so these process minutes are an upper bound on CPU time.

| Bench | ngspice processes | Process minutes | Longest process |
|-------|-------------------|-----------------|-----------------|
| trim (six runs, two long parts and four start-up runs each) | 36 | 344 | 24.6 min |
| march (four segments, five parts) | 5 | 83 | 17.8 min |
| sa_offset (five corners, 30 samples, ten transients each) | 150 | 60 | 1.7 min |
| wtp | 600 | 16 | under 0.1 min |
| rsnm | 600 | 7 | under 0.1 min |
| code, duty | 4 | 8 | 2.1 min |
| qc | 130 | 3 | under 0.1 min |
| standby | 1 | 0.6 | 0.6 min |
| sa_offset (`column.toml`) | 30 | 8 | 0.4 min |
| fault rerun of replica_read | 2 | about 4 | 2 min |

A pilot of the `code` bench (four cycles, 45 ns) on the extracted column took
92 s at tt alone on one core, about 2.0 s of CPU for each simulated
nanosecond, against 78 s on the schematic column earlier that day (a design
run of an earlier self-timing). The offset bisection now resolves 0.5 mV in
ten transients instead of fourteen, and the Qc bisection 0.03 fC in thirteen
runs instead of sixteen.

## 4 Split table and production code

The split at sae of every trim code at every corner, at both supply ends and
both temperature ends, is in the split table (`doc/split_table.rst`, written
by `make split-table` from commit 015631f, whose uncommitted changes then
were documents and the unused production code constant only). Code 0 splits
80 mV at worst (fs, 1.08 V, 0 C) and 182 mV at best, so it falls below 120 mV
at the weak end. Code 6 splits at least 361 mV everywhere, code 7 at least
twice code 0 everywhere, and the split rises with the code at every point.
Code 1 is the lowest code whose worst split reaches 120 mV (147 mV), so the
production code is 2, one code of margin above it. Its worst split in the
table is 193 mV on word 0, and 142 mV over all 16 words in CI.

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
in CI. The offset has a mean of +6.5 mV and +9.1 mV at the two crossings. The drawn
column carries 2.2 fF more wiring on blb than on bl and 0.7 fF more on senseb
than on sense, the likely cause, which is not balanced yet.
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
and din only when en and we are both high. wle rises after a settle delay that
outlasts the registers' clock-to-output, and opens the addressed row through
the NAND3, NOR2 and NAND2 predriver of the decoder.

A read also starts the dummy wordline, which is driven from clk_late and en
through one NAND3 and a driver, four stages ahead of the data rows. Five
replica cells discharge the replica bitline, which carries the trim load.
When the detector trips, rowen falls at once and closes every row two stages
later, and the done latch sets. sae follows the done latch, so the amplifiers
fire as the rows close and the bitline swing ends at about the split that the
amplifiers see. The isolation devices cut the bitlines from the latches, and
the latch outputs set or reset the output latch. Precharge returns after the
dummy wordline has fallen with clk_late.

A write opens the row from the same wle and enables the write drivers with
it. It ends while clk is low. Every access needs clk high as a level, so with
clk held low no wordline, write driver or sense enable can be active,
whatever state the latches power up in. The output latches power up with dout
low, because the doutb gate is the stronger one.

## 8 Layout

The AS8 cell (4.65 um by 2.84 um) and the bit column (4.65 um by 59.54 um)
are drawn by `layout/column.py` with klayout.db under the kit's ordinary
logic rules. The 16 cells are mirrored in pairs that share the bitline
contacts. The precharge and equalizer sit above them and the sense amplifier
below, within the cell pitch, with the latch pairs mirrored about the column
centre and dummies at the row ends. bl and blb run on Metal2 1.03 um apart,
the wordlines and the control lines on Metal3. Substrate and well ties run
the full column height.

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
measures LU.b and the wide-metal spacing on the drawn column.

The project needs these tools on the machine:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| IHP SG13G2 kit under `PDK_ROOT` | models, standard cells and the KLayout rule deck |
| Magic and netgen | extraction and LVS, run by `signoff` |
| Python 3 with venv | numpy, scipy, pytest, matplotlib and klayout (installed by `make`) |

`signoff run` ends with SIGNOFF PASS, OPEN, PARTIAL or FAIL. Only SIGNOFF PASS
is signed off. OPEN means that every failure stands in `signoff/pending`.

## 10 Commands

| Command | Action |
|---------|--------|
| `make` | sets up Python and runs the checkerboard on the whole macro at tt |
| `make layout` | draws the cell and the column into `build/layout/` |
| `make check` | unit tests, the layout, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make levels` | types out the array, macro and row decoder netlists again |
| `make split-table` | runs the split of every code at every corner, supply end and temperature end, and writes `doc/split_table.rst` (about 30 minutes on 8 cores, outside CI) |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges (outside CI) |

The trim search is not built yet, so the `trim` bench runs the macro at the
fixed production code 2 and prints that code.
