RC pole of 1 kohm and 1 nF
vin in 0 dc 0 ac 1 pulse(0 1 1u 1p 1p 1 2)
r1 in out 1k
c1 out 0 1n

* sqrt(2) of gain puts |T| = 1 exactly at the pole
eloop loop 0 out 0 1.4142135623730951

.control
set num_threads=1
save v(in) v(out) v(loop)
ac dec 100 1k 100meg
write rc_pole.raw
set filetype=ascii
write rc_pole_ascii.raw
set appendwrite

* keep the step short against the 1 us time constant
tran 2n 21u 0 2n
write rc_pole_ascii.raw
set filetype=binary
write rc_pole.raw
.endc
.end
