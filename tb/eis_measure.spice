* eisprobe conversion readout

* Take the chain's slot length
.csparam slot={slot}

.control
save v(vdd) v(en) v(valid) v(strobe) i(vdd)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* Run one conversion a slot
* Icarus cannot be restarted inside one ngspice process, so the conversions share one
* transient instead of running as separate analyses.
let stop = $slots * slot
* Keep SPICE's default truncation tolerance of 7, which ngspice otherwise lowers to 1 for
* the sequencer's d_cosim devices. The step limit still bounds every step. One slot at
* typical read the same code, valid time and supply current with it, at 14% less CPU.
* Each deck sets its own step_limit, which a deck without one cannot run.
set xtrtol = 7
tran $step_limit $&stop 0 $step_limit

* Read each slot's code once valid has settled
meas tran supply avg v(vdd)
let half = supply / 2
let index = 1
dowhile index le $slots
  set k = "$&index"

  * Preset the times, which a failed measure leaves unchanged
  let ten_$k = -1
  let tval_$k = -1
  let vread_$k = 0
  meas tran ten_$k when v(en)=$&half rise=$k
  meas tran tval_$k when v(valid)=$&half rise=$k
  let tread = index * slot - 50e-9
  meas tran vread_$k find v(valid) at=$&tread
  let ok_$k = (vread_$k gt half) and (ten_$k gt 0) and (tval_$k gt 0)

  * Read the code and the supply only for a conversion that ended
  if ok_$k
    meas tran iavg_$k avg i(vdd) from=ten_$k to=tval_$k
    meas tran code0_$k find v(code0) at=$&tread
    meas tran code1_$k find v(code1) at=$&tread
    meas tran code2_$k find v(code2) at=$&tread
    meas tran code3_$k find v(code3) at=$&tread
    meas tran code4_$k find v(code4) at=$&tread
    meas tran code5_$k find v(code5) at=$&tread
    let value = (code0_$k gt half) + 2*(code1_$k gt half) + 4*(code2_$k gt half)
    let value = value + 8*(code3_$k gt half) + 16*(code4_$k gt half) + 32*(code5_$k gt half)
    let code_$k = value
    let time_us = (tval_$k - ten_$k) * 1e6
    let power_mw = -iavg_$k * supply * 1e3
    echo "code = $&value"
    echo "valid_time_us = $&time_us"
    echo "active_mw = $&power_mw"
  else
    echo "slot $k gave no valid code"
  end
  let index = index + 1
end
.endc
