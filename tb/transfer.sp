eisprobe transfer from -58 to -46 dBm

.control
set slots = 5
* Keep the step at 0.1 ns, because at 0.125 ns -49 dBm read code 39 instead of 40
set step_limit = 0.1n
save v(xcore.lpf_p) v(xcore.lpf_n)
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-58 on2=-55 on3=-52 on4=-49 on5=-46

.control
* Find the least rise over the 3 dB steps
if ok_1 and ok_2 and ok_3 and ok_4 and ok_5
  let steps = vector(4)
  let steps[0] = code_2 - code_1
  let steps[1] = code_3 - code_2
  let steps[2] = code_4 - code_3
  let steps[3] = code_5 - code_4
  let least = vecmin(steps)
  echo "min_step_codes = $&least"
end

* Track the ladder at every strobe
* Each strobe is compared with the last strobe of its slot, so a DAC kick that has not
* decayed by its strobe shows as drift. Readings are preset, because a failed measure
* leaves them unchanged.
let worst = 0
let missing = 0
let edge = 1
dowhile edge le 30
  set n = "$&edge"
  let last = 6 * floor((edge - 1) / 6) + 6
  set m = "$&last"
  let ladp$n = 1e9
  let ladn$n = 0
  let lastp$n = -1e9
  let lastn$n = 0
  meas tran ladp$n find v(xcore.lpf_p) when v(strobe)=$&half rise=$n
  meas tran ladn$n find v(xcore.lpf_n) when v(strobe)=$&half rise=$n
  meas tran lastp$n find v(xcore.lpf_p) when v(strobe)=$&half rise=$m
  meas tran lastn$n find v(xcore.lpf_n) when v(strobe)=$&half rise=$m
  let drift = abs((ladp$n - ladn$n) - (lastp$n - lastn$n)) * 1e3
  if drift gt 1e6
    let missing = missing + 1
  end
  if drift gt worst
    let worst = drift
  end
  let edge = edge + 1
end
if missing eq 0
  echo "ladder_drift_mv = $&worst"
else
  echo "strobes missing from the ladder record"
end
.endc

.end
