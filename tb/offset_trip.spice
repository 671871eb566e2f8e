* eisprobe offset from trip points

.control
meas tran supply avg v(vdd)
let half = supply / 2
let ladder = v(xcore.lpf_p) - v(xcore.lpf_n)
let leg = ramp_top - ramp_start

* Find each leg's trip as the ladder sees it
* The ladder lags the pin, so a trip may come up to a quarter leg after the pin has
* turned, and each window runs a quarter leg late. The latch must start the window on
* one side, cross once and hold, so a stuck or chattering decision gives no figure. The
* times are preset, because a failed measure leaves them unchanged.
let up_from = ramp_start + leg / 4
let up_to = ramp_top + leg / 4
let down_to = ramp_end + leg / 4
let trip_up = -1
let trip_down = -1
let again_up = -1
let again_down = -1
meas tran trip_up when v(cmp)=$&half rise=1 from=$&up_from to=$&up_to
meas tran trip_down when v(cmp)=$&half fall=1 from=$&up_to to=$&down_to
meas tran again_up when v(cmp)=$&half rise=2 from=$&up_from to=$&up_to
meas tran again_down when v(cmp)=$&half fall=2 from=$&up_to to=$&down_to
meas tran cmp_up_from find v(cmp) at=$&up_from
meas tran cmp_up_to find v(cmp) at=$&up_to
meas tran cmp_down_to find v(cmp) at=$&down_to
let up_ok = (trip_up gt 0) and (again_up lt 0) and (cmp_up_from lt half) and (cmp_up_to gt half)
let down_ok = (trip_down gt 0) and (again_down lt 0) and (cmp_down_to lt half)

* Take the slope over the middle half of each leg as the ladder sees it
* The ladder follows the pin by the lag, which the two trip times give without the gain.
let lag_time = ((trip_up - ramp_start) + (trip_down - ramp_top)) / 2 - leg / 2
let rise_from = ramp_start + leg / 4 + lag_time
let rise_to = rise_from + leg / 2
let fall_from = ramp_top + leg / 4 + lag_time
let fall_to = fall_from + leg / 2
let window_ok = (lag_time gt 0) and (fall_to lt stop)

if up_ok and down_ok and window_ok
  meas tran env_start find v(env) at=$&ramp_start
  meas tran env_top find v(env) at=$&ramp_top
  meas tran env_end find v(env) at=$&ramp_end
  meas tran ladder_rise_from find ladder at=$&rise_from
  meas tran ladder_rise_to find ladder at=$&rise_to
  meas tran ladder_fall_from find ladder at=$&fall_from
  meas tran ladder_fall_to find ladder at=$&fall_to
  let rise_rate = (env_top - env_start) / leg
  let fall_rate = (env_end - env_top) / leg
  let gain_up = (ladder_rise_to - ladder_rise_from) / (rise_rate * leg / 2)
  let gain_down = (ladder_fall_to - ladder_fall_from) / (fall_rate * leg / 2)
  let gain = (gain_up + gain_down) / 2

  * Read the pin on each leg's own line at its trip
  * A trip may come after the pin has turned, so the level is taken from the leg's line
  * rather than from the pin.
  if (gain_up gt 0) and (gain_down gt 0)
    let env_up = env_start + rise_rate * (trip_up - ramp_start)
    let env_down = env_top + fall_rate * (trip_down - ramp_top)
    let offset = -gain * (env_up + env_down) / 2 * 1e3
    let lag = gain * (env_up - env_down) / 2 * 1e3
    let step = gain * rise_rate * cycle * 1e3
    let lag_ns = lag_time * 1e9
    echo "chain_gain = $&gain"
    echo "lag_ns = $&lag_ns"
    echo "lag_mv = $&lag"
    echo "resolution_mv = $&step"
    echo "offset_mv = $&offset"
  else
    echo "no offset: the ladder did not follow the ramp"
  end
else
  echo "no offset: a trip fell outside its leg"
end
.endc
