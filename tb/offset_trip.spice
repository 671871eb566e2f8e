* eisprobe offset from trip points

.control
meas tran supply avg v(vdd)
let half = supply / 2
let ladder = v(xcore.lpf_p) - v(xcore.lpf_n)

* Take the chain gain from the settled ends of the ramp
meas tran ladder_low find ladder at=$&ramp_start
meas tran ladder_high find ladder at=$&hold_end
meas tran env_low find v(env) at=$&ramp_start
meas tran env_high find v(env) at=$&hold_end
let gain = (ladder_high - ladder_low) / (env_high - env_low)

* Find the latch's trip on the way up and on the way down
* Averaging both trips cancels the lag of the chain behind the ramp. The trip times are
* preset, because a failed measure leaves them unchanged.
let trip_up = -1
let trip_down = -1
meas tran trip_up when v(cmp)=$&half rise=1 td=$&ramp_start
meas tran trip_down when v(cmp)=$&half fall=1 td=$&hold_end
if (trip_up gt 0) and (trip_down gt 0)
  meas tran env_up find v(env) at=$&trip_up
  meas tran env_down find v(env) at=$&trip_down
  let offset = -gain * (env_up + env_down) / 2 * 1e3
  let hysteresis = gain * (env_up - env_down) * 1e3
  echo "chain_gain = $&gain"
  echo "hysteresis_mv = $&hysteresis"
  echo "offset_mv = $&offset"
else
  echo "the latch did not trip both ways within the ramp"
end
.endc
