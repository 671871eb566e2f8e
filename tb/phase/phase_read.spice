* eisprobe phase sweep readout

.control
* Pair each slot's code with its phase
let index = 1
dowhile index le $slots
  set k = "$&index"
  if ok_$k
    let phase = slot_phase_$k
    echo "phase_deg = $&phase"
    echo "phase_code = $&code_$k"
  else
    echo "slot $k gave no code"
  end
  let index = index + 1
end
.endc
