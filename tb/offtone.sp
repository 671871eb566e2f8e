eisprobe selectivity against a tone 20 MHz away

.control
set slots = 3
.endc

.include $ROOT/tb/eis_chain.spice
.param on2=-60 off3=-40

.control
* Compare both shifts with the code for no tone
if ok_1 and ok_2 and ok_3
  let shift_on = code_2 - code_1
  let shift_off = code_3 - code_1
  let margin = shift_on - abs(shift_off)
  echo "shift_on_codes = $&shift_on"
  echo "shift_off_codes = $&shift_off"
  echo "margin_codes = $&margin"
end
.endc

.end
