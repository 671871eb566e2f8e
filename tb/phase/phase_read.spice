* eisprobe phase sweep readout

.control
* Name the phase of each slot that gave a code
* The readout has printed one code a valid slot, in order, so each phase pairs with one.
let index = 1
dowhile index le $slots
  set k = "$&index"
  if ok_$k
    let phase = slot_phase_$k
    echo "phase_deg = $&phase"
  else
    echo "slot $k gave no code"
  end
  let index = index + 1
end
.endc
