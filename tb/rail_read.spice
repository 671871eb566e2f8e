* eisprobe switched rail readout

.control
* Preset every figure, which a failed measure leaves unchanged
let supply = 0
let t_en = -1
let t_rail = -1
let t_ready = -1
let t_start = -1
let t_valid = -1
let sag_max = -1
let idd = 1

* Time the wake-up and the conversion from enable
meas tran supply avg v(vdd)
let half = supply / 2
let settled = 0.98 * supply
meas tran t_en when v(en)=$&half rise=1
meas tran t_rail when v(vdd_seq)=$&settled rise=1
meas tran t_ready when v(ready)=$&half rise=1
meas tran t_start when v(pd_n)=$&half rise=1
meas tran t_valid when v(valid)=$&half rise=1

* Print each wake-up time whose edges were found in order
if (supply gt 0) and (t_en gt 0) and (t_rail gt t_en)
  let rail_ns = (t_rail - t_en) * 1e9
  echo "rail_ns = $&rail_ns"
end
if (supply gt 0) and (t_en gt 0) and (t_ready gt t_en)
  let ready_ns = (t_ready - t_en) * 1e9
  echo "ready_ns = $&ready_ns"
end
if (supply gt 0) and (t_ready gt 0) and (t_start gt t_ready)
  let start_ns = (t_start - t_en) * 1e9
  echo "start_ns = $&start_ns"
end

* Take the sag and the mean current from ready until valid
* The window opens when the sequencer leaves reset. Before that the rail may still ramp,
* and no flop holds anything that a sag could upset.
let conversion = (supply gt 0) and (t_en gt 0) and (t_ready gt t_en) and (t_valid gt t_ready)
if conversion
  let sag = v(vdd) - v(vdd_seq)
  meas tran sag_max max sag from=$&t_ready to=$&t_valid
  meas tran idd avg i(vdd) from=$&t_ready to=$&t_valid
end
if conversion and (sag_max ge 0) and (idd lt 0)
  let seq_droop_pct = sag_max / supply * 100
  let valid_time_us = (t_valid - t_en) * 1e6
  let active_ua = -idd * 1e6
  echo "seq_droop_pct = $&seq_droop_pct"
  echo "valid_time_us = $&valid_time_us"
  echo "active_ua = $&active_ua"
else
  echo "no conversion from ready to valid, so no sag"
end

* Read both signed codes one cycle after valid
* Each is sign and magnitude. Every bit starts at half the supply, so one that is missing
* or stands between the levels voids its code rather than reading as a zero.
if (supply gt 0) and (t_en gt 0) and (t_valid gt t_en)
  let t_read = t_valid + 20n
  let margin = 0.4 * supply
  let bit_i0 = half
  let bit_i1 = half
  let bit_i2 = half
  let bit_i3 = half
  let bit_i4 = half
  let bit_i5 = half
  let bit_i6 = half
  let bit_q0 = half
  let bit_q1 = half
  let bit_q2 = half
  let bit_q3 = half
  let bit_q4 = half
  let bit_q5 = half
  let bit_q6 = half
  meas tran bit_i0 find v(code_i0) at=$&t_read
  meas tran bit_i1 find v(code_i1) at=$&t_read
  meas tran bit_i2 find v(code_i2) at=$&t_read
  meas tran bit_i3 find v(code_i3) at=$&t_read
  meas tran bit_i4 find v(code_i4) at=$&t_read
  meas tran bit_i5 find v(code_i5) at=$&t_read
  meas tran bit_i6 find v(code_i6) at=$&t_read
  meas tran bit_q0 find v(code_q0) at=$&t_read
  meas tran bit_q1 find v(code_q1) at=$&t_read
  meas tran bit_q2 find v(code_q2) at=$&t_read
  meas tran bit_q3 find v(code_q3) at=$&t_read
  meas tran bit_q4 find v(code_q4) at=$&t_read
  meas tran bit_q5 find v(code_q5) at=$&t_read
  meas tran bit_q6 find v(code_q6) at=$&t_read
  let clear_i = (abs(bit_i0 - half) gt margin) + (abs(bit_i1 - half) gt margin)
  let clear_i = clear_i + (abs(bit_i2 - half) gt margin) + (abs(bit_i3 - half) gt margin)
  let clear_i = clear_i + (abs(bit_i4 - half) gt margin) + (abs(bit_i5 - half) gt margin)
  let clear_i = clear_i + (abs(bit_i6 - half) gt margin)
  let magnitude_i = (bit_i0 gt half) + 2*(bit_i1 gt half) + 4*(bit_i2 gt half)
  let magnitude_i = magnitude_i + 8*(bit_i3 gt half) + 16*(bit_i4 gt half) + 32*(bit_i5 gt half)
  if clear_i eq 7
    let code_i = magnitude_i * (1 - 2*(bit_i6 gt half))
    echo "code_i = $&code_i"
  else
    echo "code_i unread, a bit is missing or between the levels"
  end
  let clear_q = (abs(bit_q0 - half) gt margin) + (abs(bit_q1 - half) gt margin)
  let clear_q = clear_q + (abs(bit_q2 - half) gt margin) + (abs(bit_q3 - half) gt margin)
  let clear_q = clear_q + (abs(bit_q4 - half) gt margin) + (abs(bit_q5 - half) gt margin)
  let clear_q = clear_q + (abs(bit_q6 - half) gt margin)
  let magnitude_q = (bit_q0 gt half) + 2*(bit_q1 gt half) + 4*(bit_q2 gt half)
  let magnitude_q = magnitude_q + 8*(bit_q3 gt half) + 16*(bit_q4 gt half) + 32*(bit_q5 gt half)
  if clear_q eq 7
    let code_q = magnitude_q * (1 - 2*(bit_q6 gt half))
    echo "code_q = $&code_q"
  else
    echo "code_q unread, a bit is missing or between the levels"
  end
end
.endc
