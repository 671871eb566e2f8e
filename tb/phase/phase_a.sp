eisprobe code against reference phase, set a

.control
set slots = 5
* Keep the 0.1 ns step of the recorded phase table
set step_limit = 0.1n
let slot_phase_1 = -90
let slot_phase_2 = -75
let slot_phase_3 = -60
let slot_phase_4 = -45
let slot_phase_5 = -30
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-49 ph1=-90 on2=-49 ph2=-75 on3=-49 ph3=-60 on4=-49 ph4=-45 on5=-49 ph5=-30

.include $ROOT/tb/phase/phase_read.spice

.end
