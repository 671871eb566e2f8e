eisprobe power mode at -49 dBm in phase, for the quadrature sweep

.control
set slots = 1
set step_limit = 0.125n
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-49

.end
