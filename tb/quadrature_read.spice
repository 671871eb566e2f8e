* eisprobe quadrature readout

* Take the spur's phase of each slot from the chain
.csparam spur_1={ph1}
.csparam spur_2={ph2}
.csparam spur_3={ph3}
.csparam spur_4={ph4}
.csparam spur_5={ph5}

.control
* Read the phase against the in-phase axis turned by the mixer's lag at typical
* The datasheet gives the lag at every corner, and the rows place the spur at its angle plus
* this lag, so the lag's spread over the corners falls inside the phase row.
let lag = 17.81

let index = 1
dowhile index le $slots
  set k = "$&index"
  let spur = spur_$k
  echo "spur_deg = $&spur"

  * Read both signed codes at the end of a slot whose conversions ended
  let unread = 1
  if ok_$k
    let tread = index * slot - 50e-9
    let bit = 0
    let magnitude_i = 0
    let magnitude_q = 0
    let unread = 0
    dowhile bit le 6
      set b = "$&bit"
      let bit_i$k$b = half
      let bit_q$k$b = half
      meas tran bit_i$k$b find v(code_i$b) at=$&tread
      meas tran bit_q$k$b find v(code_q$b) at=$&tread
      let magnitude_i = magnitude_i + (bit_i$k$b gt half) * 2^bit * (bit lt 6)
      let magnitude_q = magnitude_q + (bit_q$k$b gt half) * 2^bit * (bit lt 6)

      * Count a bit that is missing or between the rails
      let unread = unread + (abs(bit_i$k$b - half) lt 0.5 * half) + (abs(bit_q$k$b - half) lt 0.5 * half)
      let bit = bit + 1
    end

    * Bit 6 is the sign, high for a negative product
    let negative_i = bit_i$k$b gt half
    let negative_q = bit_q$k$b gt half
    let value_i = magnitude_i * (1 - 2 * negative_i)
    let value_q = magnitude_q * (1 - 2 * negative_q)

    * Count the signs that differ from the spur's own
    let turned = (spur_$k - lag) * pi / 180
    let errors = (negative_i ne (cos(turned) lt 0)) + (negative_q ne (sin(turned) lt 0))

    * Wrap the read phase into 0 to 360 degrees and its error into -180 to 180
    let phase = ph(value_i + j(value_q)) * 180 / pi + lag
    let phase = phase - 360 * floor(phase / 360)
    let error = phase - spur_$k
    let error = error - 360 * floor((error + 180) / 360)
    let difference = abs(magnitude_i - magnitude_q)
    let quad_us = (tval_$k - ten_$k) * 1e6
  end

  if ok_$k and (unread eq 0)
    echo "code_i = $&value_i"
    echo "code_q = $&value_q"
    echo "sign_errors = $&errors"
    echo "magnitude_diff_codes = $&difference"
    echo "phase_deg = $&phase"
    echo "phase_error_deg = $&error"
    echo "quad_valid_us = $&quad_us"
  else
    echo "slot $k gave no quadrature reading"
  end
  let index = index + 1
end
.endc
