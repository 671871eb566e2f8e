eisprobe code against reference phase, set c

.control
set slots = 3
* Keep the 0.1 ns step of the recorded phase table
set step_limit = 0.1n
let slot_phase_1 = 60
let slot_phase_2 = 75
let slot_phase_3 = 90
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-49 ph1=60 on2=-49 ph2=75 on3=-49 ph3=90

.include $ROOT/tb/phase/phase_read.spice

.end
