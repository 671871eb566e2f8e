eisprobe conversion at -55 and -52 dBm

.control
set slots = 2
* Limit the step to 0.125 ns, which read the same codes as 0.1 ns at every corner
set step_limit = 0.125n
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-55 on2=-52

.control
if ok_1 and ok_2
  let step = code_2 - code_1
  echo "code_m55 = $&code_1"
  echo "code_m52 = $&code_2"
  echo "code_step_3db = $&step"
end
.endc

.end
