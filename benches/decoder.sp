* ---------------------------------------------------------------------------
* decoder.sp    row decode and precharge timing over address changes
* ---------------------------------------------------------------------------

.include benches/column_loads.sp
.include levels/brusram.sp

* ---------------------------------------------------------------------------
* supplies and inputs
* ---------------------------------------------------------------------------

Vdd    vdd    0 PWL(0 0 2n {vdd})
Vbench vbench 0 {vdd}

* clock, 100 MHz, high half the cycle, first rise 3 ns after the ramp
Vclk clk_src 0 PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)

* reads only
Ven en_src 0 {vdd}
Vwe we_src 0 0

* Read order 5 10 5 0 1 0 2 0 4 0 8 7 8 0 15 14 15 13 15 11 15 7 15 0, one
* word a cycle, which crosses every all-bit change and every single-bit
* change from word 0 and word 15 in both directions. Each address changes
* 1 ns after the falling edge before its read.
Va0 a0_src 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 21n 0 21.05n {vdd} 31n {vdd} 31.05n 0 41n 0 41.05n {vdd}
+ 51n {vdd} 51.05n 0 111n 0 111.05n {vdd} 121n {vdd} 121.05n 0 141n 0 141.05n {vdd}
+ 151n {vdd} 151.05n 0 161n 0 161.05n {vdd} 231n {vdd} 231.05n 0)
Va1 a1_src 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 61n 0 61.05n {vdd} 71n {vdd} 71.05n 0
+ 111n 0 111.05n {vdd} 121n {vdd} 121.05n 0 141n 0 141.05n {vdd} 171n {vdd} 171.05n 0
+ 181n 0 181.05n {vdd} 231n {vdd} 231.05n 0)
Va2 a2_src 0 PWL(0 {vdd} 11n {vdd} 11.05n 0 21n 0 21.05n {vdd} 31n {vdd} 31.05n 0 81n 0 81.05n {vdd}
+ 91n {vdd} 91.05n 0 111n 0 111.05n {vdd} 121n {vdd} 121.05n 0 141n 0 141.05n {vdd}
+ 191n {vdd} 191.05n 0 201n 0 201.05n {vdd} 231n {vdd} 231.05n 0)
Va3 a3_src 0 PWL(0 0 11n 0 11.05n {vdd} 21n {vdd} 21.05n 0 101n 0 101.05n {vdd} 111n {vdd} 111.05n 0
+ 121n 0 121.05n {vdd} 131n {vdd} 131.05n 0 141n 0 141.05n {vdd} 211n {vdd} 211.05n 0
+ 221n 0 221.05n {vdd} 231n {vdd} 231.05n 0)

* The trim pins sit at code 3, the production code of the trim module. The
* code moves only the replica detector and the close of the row, and every
* other row has settled low by then, so no figure depends on it.
Xbuf_clk clk_pin clk_src vbench 0 sg13g2_buf_1
Xbuf_en  en_pin  en_src  vbench 0 sg13g2_buf_1
Xbuf_we  we_pin  we_src  vbench 0 sg13g2_buf_1
Xbuf_a0  a0_pin  a0_src  vbench 0 sg13g2_buf_1
Xbuf_a1  a1_pin  a1_src  vbench 0 sg13g2_buf_1
Xbuf_a2  a2_pin  a2_src  vbench 0 sg13g2_buf_1
Xbuf_a3  a3_pin  a3_src  vbench 0 sg13g2_buf_1
Xbuf_t0  trim0   vbench  vbench 0 sg13g2_buf_1
Xbuf_t1  trim1   vbench  vbench 0 sg13g2_buf_1
Xbuf_t2  trim2   0       vbench 0 sg13g2_buf_1

* ---------------------------------------------------------------------------
* registers, decoder and self-timing as the macro level
* ---------------------------------------------------------------------------

* The din registers are left out, because they are clocked on writes only
* and load nothing but the din clock gate's output.
Xcontrol clk_pin en_pin we_pin a0_pin a1_pin a2_pin a3_pin clk_i gclk_din en_q we_q a_q0 a_q1 a_q2 a_q3
+ vdd 0 control_registers

* timing and decode
Xtiming clk_i en_q we_q trim0 trim1 trim2 wle rowen pre_n sae wen vdd 0 self_timing
Xdecoder a_q0 a_q1 a_q2 a_q3 wle rowen pa0_n pa1_n pa2_n pa3_n pb0_n pb1_n pb2_n pb3_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
Xdecode_wires wle rowen 0 decode_wires

* ---------------------------------------------------------------------------
* sixteen columns as loads
* ---------------------------------------------------------------------------

Xrow0  wl0  vdd 0 row_gates columns=16
Xrow1  wl1  vdd 0 row_gates columns=16
Xrow2  wl2  vdd 0 row_gates columns=16
Xrow3  wl3  vdd 0 row_gates columns=16
Xrow4  wl4  vdd 0 row_gates columns=16
Xrow5  wl5  vdd 0 row_gates columns=16
Xrow6  wl6  vdd 0 row_gates columns=16
Xrow7  wl7  vdd 0 row_gates columns=16
Xrow8  wl8  vdd 0 row_gates columns=16
Xrow9  wl9  vdd 0 row_gates columns=16
Xrow10 wl10 vdd 0 row_gates columns=16
Xrow11 wl11 vdd 0 row_gates columns=16
Xrow12 wl12 vdd 0 row_gates columns=16
Xrow13 wl13 vdd 0 row_gates columns=16
Xrow14 wl14 vdd 0 row_gates columns=16
Xrow15 wl15 vdd 0 row_gates columns=16
Xcontrol pre_n sae wen vdd 0 control_load columns=16

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------

* Every read is timed in its own cycle. A measure that finds no crossing
* leaves its start value of -1, and the run then ends with an error so that
* no figure is printed from an old value. The measures print nothing, so
* that only the figures at the end are judged.
.control
save v(vdd) v(clk_pin) v(wle) v(pre_n)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
+ v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
+ v(xdecoder.row0) v(xdecoder.row1) v(xdecoder.row2) v(xdecoder.row3)
+ v(xdecoder.row4) v(xdecoder.row5) v(xdecoder.row6) v(xdecoder.row7)
+ v(xdecoder.row8) v(xdecoder.row9) v(xdecoder.row10) v(xdecoder.row11)
+ v(xdecoder.row12) v(xdecoder.row13) v(xdecoder.row14) v(xdecoder.row15)
tran 100p 245n
rusage time

* levels
let last = length(time) - 1
if time[last] lt 244.9n
  echo "decoder: the run stopped early"
  quit 1
end
let supply = v(vdd)[last]
let low_level = 0.1 * supply
let half_level = 0.5 * supply
let high_level = 0.9 * supply

* highest wordline at every time point
let top = v(wl0)
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let top = top + (v(wl$row) - top) * (v(wl$row) gt top)
end

* reads
let cycle = 0
let overlap = 0
let spare = 1
let wle_delay = 0
let wl_latest = 0
let wl_earliest = 1
let lead = 1
set previous = none
set spare_change = none
foreach row 5 10 5 0 1 0 2 0 4 0 8 7 8 0 15 14 15 13 15 11 15 7 15 0
  let start = 4n + cycle * 10n
  let stop = start + 10n

  * edges
  let clock = -1
  let wle_half = -1
  let wle_low = -1
  let row_half = -1
  let first_low = -1
  let released = -1
  meas tran clock when v(clk_pin)=$&half_level rise=1 from=$&start to=$&stop > /dev/null
  meas tran wle_half when v(wle)=$&half_level rise=1 from=$&clock to=$&stop > /dev/null
  meas tran wle_low when v(wle)=$&low_level rise=1 from=$&clock to=$&stop > /dev/null
  meas tran row_half when v(wl$row)=$&half_level rise=1 from=$&clock to=$&stop > /dev/null
  meas tran first_low when top=$&low_level rise=1 from=$&clock to=$&stop > /dev/null
  meas tran released when v(pre_n)=$&high_level rise=1 from=$&clock to=$&stop > /dev/null
  let missing = (clock lt 0) | (wle_half lt 0) | (wle_low lt 0) | (row_half lt 0)
  let missing = missing | (first_low lt 0) | (released lt 0)
  if missing
    echo "decoder: an edge of the read of word $row in cycle $&cycle is missing"
    quit 1
  end

  * wordline and precharge timing
  let wle_ps = 1e12 * (wle_half - clock)
  let wl_ps = 1e12 * (row_half - clock)
  let lead_ps = 1e12 * (first_low - released)
  echo "read $&cycle of word $row: clk to wle $&wle_ps ps, clk to wordline $&wl_ps ps, precharge lead $&lead_ps ps"
  let wle_delay = wle_delay + (wle_half - clock - wle_delay) * ((wle_half - clock) gt wle_delay)
  let wl_delay = row_half - clock
  let wl_latest = wl_latest + (wl_delay - wl_latest) * (wl_delay gt wl_latest)
  let wl_earliest = wl_earliest + (wl_delay - wl_earliest) * (wl_delay lt wl_earliest)
  let lead = lead + (first_low - released - lead) * ((first_low - released) lt lead)

  * other wordlines while this one is open
  let open = (time ge clock) & (time lt stop) & (v(wl$row) gt low_level)
  if vecmax(open) lt 0.5
    echo "decoder: word $row never opened in cycle $&cycle"
    quit 1
  end
  foreach other 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    if $other <> $row
      let peak = vecmax(v(wl$other) * open)
      let overlap = overlap + (peak - overlap) * (peak gt overlap)
    end
  end

  * The old row is released by its select falling, or by its own wordline
  * falling if that is later. The first read follows whatever word the
  * registers powered up with, so it has no old row.
  if cycle gt 0
    let select_low = -1
    let old_low = -1
    meas tran select_low when v(xdecoder.row$previous)=$&low_level fall=1 from=$&clock to=$&stop > /dev/null
    meas tran old_low when v(wl$previous)=$&low_level fall=LAST from=0 to=$&wle_low > /dev/null
    if (select_low lt 0) | (old_low lt 0)
      echo "decoder: the release of word $previous in cycle $&cycle is missing"
      quit 1
    end
    let release = select_low + (old_low - select_low) * (old_low gt select_low)
    let spare_now = 1e12 * (wle_low - release)
    echo "read $&cycle after word $previous: spare $&spare_now ps"
    if (wle_low - release) lt spare
      let spare = wle_low - release
      set spare_change = "$previous to $row"
    end
  end

  set previous = $row
  let cycle = cycle + 1
end

* figures
let overlap_pct = 100 * overlap / supply
let spare_ps = 1e12 * spare
let clk_to_wle_ps = 1e12 * wle_delay
let clk_to_wl_ps = 1e12 * wl_latest
let wordline_spread_ps = 1e12 * (wl_latest - wl_earliest)
let precharge_lead_ps = 1e12 * lead
echo "least spare at the change from word $spare_change"
echo "overlap_pct = $&overlap_pct"
echo "spare_ps = $&spare_ps"
echo "clk_to_wle_ps = $&clk_to_wle_ps"
echo "clk_to_wl_ps = $&clk_to_wl_ps"
echo "wordline_spread_ps = $&wordline_spread_ps"
echo "precharge_lead_ps = $&precharge_lead_ps"
.endc
.end
