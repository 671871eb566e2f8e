eisprobe conversion at -55 and -52 dBm

.control
set slots = 2
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-55 on2=-52

.control
if ok_1 and ok_2
  let step = code_2 - code_1
  echo "code_m55 = $&code_1"
  echo "code_m52 = $&code_2"
  echo "code_step_3db = $&step"

  * Take the rail's worst sag in either conversion, once the header has settled
  let rail_from_1 = ten_1 + 100e-9
  let rail_from_2 = ten_2 + 100e-9
  meas tran rail_low_1 min v(vdd_seq) from=$&rail_from_1 to=$&tval_1
  meas tran rail_low_2 min v(vdd_seq) from=$&rail_from_2 to=$&tval_2
  let droop = (supply - min(rail_low_1, rail_low_2)) / supply * 100
  echo "seq_droop_pct = $&droop"
end
.endc

.end
