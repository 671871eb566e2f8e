eisprobe faint tones at -65 and -62 dBm

.control
set slots = 2
* Limit the step to 0.125 ns, which read the same codes as 0.1 ns at every corner
set step_limit = 0.125n
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-65 on2=-62

.control
if ok_1 and ok_2
  let step = code_2 - code_1
  echo "code_step_m62 = $&step"
end
.endc

.end
