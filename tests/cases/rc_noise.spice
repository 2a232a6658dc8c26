RC pole thermal noise
* the noise of r1 is 4kTR at the deck temperature, and KLU is kept off since it breaks .noise
.options temp=27 sparse
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1
* span seven decades either side of the 159 kHz pole
noise v(out) vin dec 100 1 10g
write rc_noise.raw noise1.all noise2.all
.endc
.end
