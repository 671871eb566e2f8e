* eisprobe offset ramp and timing

* Sequencer phases in clock cycles
* These must equal the phase lengths in rtl/eis_seq.sv, which the readout tests compare.
.param cycle=20n sync_cycles=2 bypass_cycles=24 hold_cycles=8 release_cycles=2
.param az_start={sync_cycles*cycle}
.param bypass_end={az_start+bypass_cycles*cycle}
.param az1_open={bypass_end+hold_cycles*cycle}
.param az2_open={az1_open+cycle}
.param release_end={az1_open+release_cycles*cycle}

* Ramp legs at the pin
* A quarter leg leads in from zero, so the chain enters the up leg already following a
* falling ramp, as it enters the down leg following a rising one. The two trips then lag
* alike and their mean holds no lag. The ramp turns up again after the down leg, because
* the ladder reaches each trip up to a quarter leg after the pin has turned.
.param leg=0.4u lead={leg/4}
.param ramp_start={release_end+lead} ramp_top={ramp_start+leg} ramp_end={ramp_top+leg}
.param stop={ramp_end+leg/4+cycle}
.csparam cycle={cycle}
.csparam ramp_start={ramp_start}
.csparam ramp_top={ramp_top}
.csparam ramp_end={ramp_end}
.csparam stop={stop}

* Size the ramp from the chain gain at the corner
* The estimate follows the chain gain from rf_in to the ladder over the corners, about
* 77 at -40 C, 52 at 27 C and 29 at 125 C, and the peak swings the ladder 8 mV either
* way at that gain. The slope that the ladder shows in mid-leg is 70 to 90% of the
* estimate, and with 70% a trip of 3 mV either way still falls inside its window for a
* lag of up to 170 ns.
.param reach=8m
bpeak peak 0 v = {reach} / (52 * exp((27 - temper) / 168))

* Peak of the in-phase tone at the pin
vshape shape 0 pwl(0 0 {release_end} 0 {ramp_start} -1 {ramp_top} 1 {ramp_end} -1 {ramp_end+leg} 1)
benv env 0 v = v(shape) * v(peak)
