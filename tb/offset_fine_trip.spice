* eisprobe fine offset readout

.control
meas tran fine_supply avg v(vdd)
let fine_half = fine_supply / 2
let ladder = v(xcore.lpf_p) - v(xcore.lpf_n)

* Find each leg's trip inside its window
* The latch must start each window on one side, cross once and hold, so a stuck or
* chattering decision gives no figure. The times are preset, because a failed measure
* leaves them unchanged.
let rise_from = fine_up + fine_settle
let rise_to = fine_down + fine_settle
let fall_to = fine_next + fine_zero
let fine_trip_up = -1
let fine_trip_down = -1
let fine_again_up = -1
let fine_again_down = -1
meas tran fine_trip_up when v(cmp)=$&fine_half rise=1 from=$&rise_from to=$&rise_to
meas tran fine_trip_down when v(cmp)=$&fine_half fall=1 from=$&rise_to to=$&fall_to
meas tran fine_again_up when v(cmp)=$&fine_half rise=2 from=$&rise_from to=$&rise_to
meas tran fine_again_down when v(cmp)=$&fine_half fall=2 from=$&rise_to to=$&fall_to
meas tran fine_cmp_from find v(cmp) at=$&rise_from
meas tran fine_cmp_turn find v(cmp) at=$&rise_to
meas tran fine_cmp_to find v(cmp) at=$&fall_to
let up_ok = (fine_trip_up gt 0) and (fine_again_up lt 0) and (fine_cmp_from lt fine_half) and (fine_cmp_turn gt fine_half)
let down_ok = (fine_trip_down gt 0) and (fine_again_down lt 0) and (fine_cmp_to lt fine_half)

if up_ok and down_ok
  * Read the ladder at the strobe that tripped and at the one before
  * The threshold lies between the two, so each trip is taken at their mean.
  let up_at = release_end + floor((fine_trip_up - release_end) / cycle) * cycle
  let up_before = up_at - cycle
  let down_at = release_end + floor((fine_trip_down - release_end) / cycle) * cycle
  let down_before = down_at - cycle
  meas tran fine_up_at find ladder at=$&up_at
  meas tran fine_up_before find ladder at=$&up_before
  meas tran fine_down_at find ladder at=$&down_at
  meas tran fine_down_before find ladder at=$&down_before
  let up_step = fine_up_at - fine_up_before
  let down_step = fine_down_before - fine_down_at

  * Take the ladder's zero from two mirrored stretches
  * The leg after the down leg starts as the down leg inverted, and so does what came before
  * each as far back as the lead's swing, so the ladder's mean over the same stretch of both
  * is its level with no tone. The up leg is not used, because its short lead left the
  * same mean about 0.1 mV off.
  let down_zero_to = fine_down + fine_zero
  let next_zero_to = fine_next + fine_zero
  meas tran fine_zero_down avg ladder from=$&fine_down to=$&down_zero_to
  meas tran fine_zero_next avg ladder from=$&fine_next to=$&next_zero_to

  if (up_step gt 0) and (down_step gt 0)
    let trip = (fine_up_at + fine_up_before + fine_down_at + fine_down_before) / 4
    let zero = (fine_zero_down + fine_zero_next) / 2
    let offset = (zero - trip) * 1e3
    let resolution = up_step * 1e3
    if down_step gt up_step
      let resolution = down_step * 1e3
    end
    echo "resolution_mv = $&resolution"
    echo "offset_mv = $&offset"
  else
    echo "no offset: the ladder did not follow the sweep at a trip"
  end
else
  echo "no offset: a trip fell outside its window"
end
.endc
