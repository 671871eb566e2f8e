eisprobe code against reference phase, set b

.control
set slots = 5
* Keep the 0.1 ns step of the recorded phase table
set step_limit = 0.1n
let slot_phase_1 = -15
let slot_phase_2 = 0
let slot_phase_3 = 15
let slot_phase_4 = 30
let slot_phase_5 = 45
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-49 ph1=-15 on2=-49 ph2=0 on3=-49 ph3=15 on4=-49 ph4=30 on5=-49 ph5=45

.include $ROOT/tb/phase/phase_read.spice

.end
