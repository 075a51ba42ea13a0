* ---------------------------------------------------------------------------
* wordline_delay.sp    wle to wordline delay of the drawn decoder
* ---------------------------------------------------------------------------

.include benches/column_loads.sp

* ---------------------------------------------------------------------------
* supply and inputs
* ---------------------------------------------------------------------------

Vdd vdd 0 {vdd}

* Reads of word 0 and then word 15, at both ends of the array and across
* every address bit, 5 ns apart. The address changes at the start of each
* cycle, wle rises 1 ns later, and rowen closes the row 1.5 ns after that.
* The 225 ps ramps give the 180 ps rise (10% to 90%) that wle has at ss in
* the decoder bench on the extracted decoder, and are kept at every corner.
Va0 a0 0 PWL(0 0 6n 0 6.05n {vdd})
Va1 a1 0 PWL(0 0 6n 0 6.05n {vdd})
Va2 a2 0 PWL(0 0 6n 0 6.05n {vdd})
Va3 a3 0 PWL(0 0 6n 0 6.05n {vdd})
Vwle   wle   0 PULSE(0 {vdd} 2n 225p 225p 1.775n 5n)
Vrowen rowen 0 PULSE({vdd} 0 3.5n 225p 225p 0.775n 5n)

* ---------------------------------------------------------------------------
* decoder and rows
* ---------------------------------------------------------------------------

Xdecoder a0 a1 a2 a3 wle rowen pa0_n pa1_n pa2_n pa3_n pb0_n pb1_n pb2_n pb3_n
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder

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

* ---------------------------------------------------------------------------
* measurements
* ---------------------------------------------------------------------------

* A measure that finds no crossing leaves its start value of -1, and the
* run then ends with an error so that no figure is printed.
.control
save v(vdd) v(wle) v(wl0) v(wl15)
tran 10p 8n
rusage time

let last = length(time) - 1
let half_level = 0.5 * v(vdd)[last]

let cycle = 0
let delay = 0
foreach row 0 15
  let start = cycle * 5n + 1n
  let stop = start + 2n
  let wle_half = -1
  let row_half = -1
  meas tran wle_half when v(wle)=$&half_level rise=1 from=$&start to=$&stop > /dev/null
  meas tran row_half when v(wl$row)=$&half_level rise=1 from=$&start to=$&stop > /dev/null
  if (wle_half lt 0) | (row_half lt 0)
    echo "wordline_delay: an edge of the read of word $row is missing"
    quit 1
  end
  let row_ps = 1e12 * (row_half - wle_half)
  echo "read of word $row: wle to wordline $&row_ps ps"
  let delay = delay + (row_half - wle_half - delay) * ((row_half - wle_half) gt delay)
  let cycle = cycle + 1
end

let wle_to_wl_ns = 1e9 * delay
echo "wle_to_wl_ns = $&wle_to_wl_ns"
.endc
.end
