eisprobe conversion waveform at -52 dBm

.control
set slots = 1
save v(en) v(pd) v(rf_short) v(az1) v(az2) v(bypass) v(strobe) v(valid) v(cmp)
+ v(xcore.lpf_p) v(xcore.lpf_n) v(xcore.dac) v(xcore.zero)
.endc

.include $ROOT/tb/eis_chain.spice
.param on1=-52

.control
* Write the controls, the ladder and the threshold for the plots
let ladder_mv = (v(xcore.lpf_p) - v(xcore.lpf_n)) * 1e3
let threshold_mv = (v(xcore.dac) - v(xcore.zero)) * 1e3
wrdata waveform.txt ladder_mv threshold_mv v(en) v(pd) v(rf_short) v(az1) v(az2) v(bypass) v(strobe) v(valid) v(cmp)
.endc

.end
