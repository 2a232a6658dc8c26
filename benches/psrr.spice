HUTIN OTA supply rejection in unity gain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice

* Supply and references
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vocm vocm 0 0.9

* OTA with its bias, inputs named as in the neuron
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota

* DC loops of the noise and loop benches, so each output drives its own input 0.5 V lower
Lfbp outp fbp 1G
Vlsp fbp colp 0.5
Lfbn outn fbn 1G
Vlsn fbn coln 0.5
Ecm cmsrc 0 vol = 'v(vbn) + (v(outp) + v(outn)) / 2 - v(vocm)'
Lcm cmsrc vcmfb 1G

.control
set num_threads=1

* Operating point
op
let vout_mv = 1e3 * (v(outp) - v(outn))
let vocm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))
print v(vdd) v(outp) v(outn) v(colp) v(coln) v(vcmfb) v(vbn) v(vbp) v(vbpc) v(vbnc) i(vdd) vout_mv vocm_error_mv
write psrr.raw
set appendwrite

* Supply sweep, 50 mV either side
let vdd_low = v(vdd) - 0.05
let vdd_high = v(vdd) + 0.05
dc Vdd $&vdd_low $&vdd_high 5m
write psrr.raw v(outp) v(outn) v(vocm)
.endc
.end
