Resistor divider
* vout = 0.75 vin + 0.25 vsup, so vout crosses zero at vin = -0.6 V
vin in 0 dc 0.9 ac 1
r1 in out 1k
r2 out sup 3k
vsup sup 0 dc 1.8

.control
set num_threads=1
op
write divider.raw
set appendwrite
dc vin -1 1 0.01
write divider.raw
dc vsup 0 1.8 0.05
write divider.raw
ac dec 10 1k 1meg
write divider.raw
.endc
.end
