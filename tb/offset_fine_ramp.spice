* eisprobe fine offset ramp

* Shape at the ladder
* The CI ramp's gain estimate scales the shape, so a millivolt of shape moves the ladder
* by about a millivolt at every corner (0.98 to 1.06 in steady state, nominal).
.param fine_far=9m fine_near=0.5m fine_top=2.6m
.param fine_lead=120n fine_hold=200n fine_sweep=400n fine_swing=80n
.param fine_leg={fine_hold+fine_sweep+fine_swing}
.param fine_up={release_end+fine_lead}
.param fine_down={fine_up+fine_leg}
.param fine_next={fine_down+fine_leg}

* Windows behind the pin
* The ladder follows the pin through two poles, near 110 and 35 ns at typical, so it turns
* about 40 ns after the pin, and each window closes then. The zero is read over the first
* 60 ns of the down leg and of the leg after it.
.param fine_settle=40n fine_zero=60n
.param fine_stop={fine_next+fine_zero+cycle}
.csparam release_end={release_end}
.csparam fine_up={fine_up}
.csparam fine_down={fine_down}
.csparam fine_next={fine_next}
.csparam fine_settle={fine_settle}
.csparam fine_zero={fine_zero}
.csparam fine_stop={fine_stop}

* Step out past 3 mV, then sweep slowly through zero
* Each leg steps the tone out to fine_far, which carries the ladder past 3 mV, then back
* to fine_near short of zero, and holds there so that the ladder comes to the middle
* slowly. The sweep then crosses the middle at about 0.15 mV a strobe. A trip more than
* about 1 mV out falls where the ladder moves fast and reads coarser. Every leg is the one
* before it inverted.
vfine_shape fine_shape 0 pwl(0 0 {release_end} 0 {release_end+1n} {-fine_far}
+ {fine_up-1n} {-fine_far} {fine_up} {-fine_near} {fine_up+fine_hold} {-fine_near}
+ {fine_up+fine_hold+fine_sweep} {fine_top} {fine_up+fine_hold+fine_sweep+1n} {fine_far}
+ {fine_down-1n} {fine_far} {fine_down} {fine_near} {fine_down+fine_hold} {fine_near}
+ {fine_down+fine_hold+fine_sweep} {-fine_top} {fine_down+fine_hold+fine_sweep+1n} {-fine_far}
+ {fine_next-1n} {-fine_far} {fine_next} {-fine_near})
bfine_env fine_env 0 v = v(fine_shape) * v(peak) / {reach}
