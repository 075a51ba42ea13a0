* ---------------------------------------------------------------------------
* column.sp    one bit column, leaf schematic of the drawn column
* ---------------------------------------------------------------------------
.include "precharge.sp"
.include "as8_cell.sp"
.include "sense_amp.sp"

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_n sae out outb vdd vss

* precharge and equalizer
Xprecharge bl blb pre_n vdd vss precharge

* cells
X0   bl blb wl0  vdd vss as8_cell
X1   bl blb wl1  vdd vss as8_cell
X2   bl blb wl2  vdd vss as8_cell
X3   bl blb wl3  vdd vss as8_cell
X4   bl blb wl4  vdd vss as8_cell
X5   bl blb wl5  vdd vss as8_cell
X6   bl blb wl6  vdd vss as8_cell
X7   bl blb wl7  vdd vss as8_cell
X8   bl blb wl8  vdd vss as8_cell
X9   bl blb wl9  vdd vss as8_cell
X10  bl blb wl10 vdd vss as8_cell
X11  bl blb wl11 vdd vss as8_cell
X12  bl blb wl12 vdd vss as8_cell
X13  bl blb wl13 vdd vss as8_cell
X14  bl blb wl14 vdd vss as8_cell
X15  bl blb wl15 vdd vss as8_cell

* sense amplifier
Xsense bl blb sae out outb vdd vss sense_amp
.ends
