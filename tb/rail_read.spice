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
.endc
