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

All figures below come from the schematic (no layout is drawn yet) in the
sign-off run of `make check` on a clean clone on 2026-12-23 (`signoff run
signoff/brusram.toml`), except where the run column names a design run. A
figure is the worst over the corners that the row names.

| Row | Limit | Figure | Worst at | Run | State |
|-----|-------|--------|----------|-----|-------|
| qc_ratio, hardened node, worse state | at least 1.25 | 1.60 | ss, 70 C | sign-off | met |
| qc_ratio_worst_node (reported) | none | 1.04 | fs, 70 C | sign-off | reported |
| write_trip, mean minus 3 sigma | at least 120 mV | 220 mV | sf, 1.08 V, 0 C | sign-off, 30 samples | met |
| read_snm, mean minus 3 sigma | at least 60 mV | 140 mV | ff, 1.08 V, 70 C | sign-off, 30 samples | met |
| sa_offset, sigma | at most 15 mV | 8.5 mV | sf | sign-off, 30 samples | met |
| read_access at the production code | at most 4 ns | 2.39 ns | ss, 70 C | sign-off | met |
| bitline_split at sense enable | at least 120 mV | 265 mV | sf | sign-off | met |
| energy per read or write | at most 3 pJ | 3.91 pJ (read) | tt | sign-off | not met, pending |
| function_typical, March C- | 0 bits | 0 (80 reads over four segments) | tt | sign-off | met |
| function_corners, checkerboard | 0 bits | 0 | every corner | sign-off | met |
| startup, after the supply ramp | 0 | 0 | every corner | sign-off | met |
| startup_forced, done latch set at power-up | 0 | 0 | every corner | sign-off | met |
| write_then_read, 40% and 60% clock high | 0 bits | 0 | tt | sign-off | met |
| replica_split, codes 0 and 7 | at least 0 mV | 292 mV (code 0), 493 mV (code 7) | tt | sign-off | met |
| replica_read, codes 0 and 7 | 0 bits | 0 | tt | sign-off | met |
| standby current (stretch) | under 1 uA | 1161 uA | ff, 70 C | sign-off | not met, output latches power up metastable |
| model_access, logic, flow rows | see the specification | none | | | not built, pending |

The trim bench also reports, at the production code 3, the split at the latch
inputs (208 mV worst, ss at 0 C), no overlap of precharge with an open
wordline at any corner, and the energy by supply branch. At tt a read takes
0.30 pJ of registers, 2.00 pJ of periphery and 1.61 pJ of array (3.91 pJ), and
a write 1.20 pJ, 0.76 pJ and 1.06 pJ (3.01 pJ).

A timed pilot of 10 cycles of the whole macro at tt took 274 s on one core,
about 2.6 s for each simulated nanosecond. Each macro bench's `minutes` was set
from it with room for a fully loaded machine. The sign-off run of CI took
68 minutes of wall time (475 CPU minutes) on 8 cores.

![One read at tt](doc/read_cycle.png)

The plot shows a read of word 1 at tt, 70 C, taken from the checkerboard part
of a design run of the trim bench (made by `doc/plot_read.py`).

## 3 Ports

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

## 4 Operation

Address, we and en are registered on the rising edge of clk when en is high,
and din only when en and we are both high. wle rises after a settle delay that
outlasts the registers' clock-to-output. A read opens the addressed wordline
and, through a copy of the decode path, the dummy wordline that drives the
replica cells. When the replica bitline crosses the detector threshold, sae
fires for a least width of its own, the isolation devices cut the bitlines
from the latches, and the latch outputs set or reset the output latch. wle
then falls, and precharge returns only after the dummy wordline has fallen. A
write ends while clk is low. Every access needs clk high as a level, so with
clk held low no wordline, write driver or sense enable can be active,
whatever state the latches power up in.

## 5 Design flow and tools

The circuits are ngspice subcircuits, one block a file in `cells/`, with the reason for each size beside the device. The levels in
`levels/` are typed out by `levels/make_levels.py`, except `column.sp`, which
is hand-written. `cells/row_decoder.sp` is typed out by
`cells/make_row_decoder.py`, and `cells/self_timing.sp` was first typed out by
a script that was not kept and has been edited by hand since. The other
leaves are hand-written. The macro benches share `brusram/stimulus.py`, which writes
the vectors, runs ngspice and counts wrong bits from dout.

The project needs these tools on the machine:

| Tool | Use |
|------|-----|
| `signoff` | the project's sign-off command; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every simulation |
| IHP SG13G2 kit under `PDK_ROOT` | models and standard cells |
| Python 3 with venv | numpy, scipy, pytest, matplotlib (installed by `make`) |

`signoff run` ends with SIGNOFF PASS, OPEN, PARTIAL or FAIL. Only SIGNOFF PASS
is signed off. OPEN means that every failure stands in `signoff/pending`.

## 6 Commands

| Command | Action |
|---------|--------|
| `make` | sets up Python and runs the checkerboard on the whole macro at tt, printing errors, access time, split and energy |
| `make check` | unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make levels` | types out the array, macro and row decoder netlists again |

The trim search is not built yet, so the `trim` bench runs the macro at the
fixed production code 3 and prints that code.
