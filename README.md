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

## 2 Ports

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

## 3 Results

RESULTS_TABLE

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

The circuits are hand-written ngspice subcircuits, one block a file in
`cells/`, with the reason for each size beside the device. The levels in
`levels/` are typed out by `levels/make_levels.py`, except `column.sp`, which
is hand-written. The macro benches share `brusram/stimulus.py`, which writes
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
| `make levels` | types out the array and macro level netlists again |

The trim search is not built yet, so the `trim` bench runs the macro at the
fixed production code 3 and prints that code.
