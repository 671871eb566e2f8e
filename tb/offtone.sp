eisprobe selectivity against a tone 20 MHz away

.control
set slots = 4
* Limit the step to 0.125 ns, which read the same codes as 0.1 ns at every corner
set step_limit = 0.125n
.endc

.include $ROOT/tb/eis_chain.spice
.param on2=-60 on3=-52 on4=-52 off4=-40

.control
* Compare the on-tone shift from no tone with the off-tone shift from a mid-range pedestal
* The pedestal keeps the code off the floor, so the off-tone shows whichever way it moves.
if ok_1 and ok_2 and ok_3 and ok_4
  let shift_on = code_2 - code_1
  let shift_off = code_4 - code_3
  let margin = shift_on - abs(shift_off)
  echo "pedestal_code = $&code_3"
  echo "shift_on_codes = $&shift_on"
  echo "shift_off_codes = $&shift_off"
  echo "margin_codes = $&margin"
end
.endc

.end
