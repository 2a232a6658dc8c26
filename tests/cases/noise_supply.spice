Ideal supply sweep for the supply rejection post script
* outp gains 2 mV/V and outn loses 1 mV/V of supply, so the differential supply gain is 3 mV/V (50.46 dB).
Vdd vdd 0 1.8
Vocm vocm 0 0.9
Ep outp 0 vol = 'v(vocm) + 1m + 2m * (v(vdd) - 1.8)'
En outn 0 vol = 'v(vocm) - 1m * (v(vdd) - 1.8)'

.control
set num_threads=1
op
write psrr.raw
set appendwrite
dc Vdd 1.75 1.85 5m
write psrr.raw v(outp) v(outn) v(vocm)
.endc
.end
