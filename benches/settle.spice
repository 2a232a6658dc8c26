HUTIN integrator settling to a 0.4 V step
* Looser tolerance than most benches: at reltol 1e-3 settle_ns moved by 1 ps at tt and
* ss_hot, in 87% of the CPU time (README).
.options reltol=1e-3
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/phases.spice
.include $ROOT/benches/column.spice
.include $ROOT/spice/wiring.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref iref 0 10u
Vcmi_src vcmi_src 0 0.4
Rcmi vcmi_src vcmi 100
Ccmi vcmi 0 10p
Vocm_src vocm_src 0 0.9
Rocm vocm_src vocm 100
Cocm vocm 0 10p
Vthp thp 0 0.9
Vthn thn 0 0.9
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* Frame phases with 100 ps edges through 100 ohm; init holds the first frame
Vrst rst_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 40n)
Rrst rst_src rst 100
Vint integ_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 40n)
Rint integ_src integ 100
Vstb strobe_src 0 PULSE(0 {vdd} 37.5n 0.1n 0.1n 2.4n 40n)
Rstb strobe_src strobe 100
Vini init_src 0 PWL(0 {vdd} 30n {vdd} 30.1n 0)
Rini init_src init 100

* Packets of 2.85 ns, colp in the second frame and coln in the third
Vpkp pktp_src 0 PULSE(0 {vdd} 55n 0.1n 0.1n 2.75n 1)
Rpkp pktp_src pktp 100
Vpkn pktn_src 0 PULSE(0 {vdd} 95n 0.1n 0.1n 2.75n 1)
Rpkn pktn_src pktn 100

* Integrator and its loads
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcmp vdd 0 outp outn thp thn vocm vbn clkc zero zerob load loadb sense senseb q qb comparator
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integw vddc 0 vcell vpacket 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pktp pktn column
Cq q 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(colp) v(coln) i(vsp) i(vsn)
tran 10p 120n

* Delivered differential charge and the lowest input
meas tran qp_positive integ i(vsp) from=50n to=75n
meas tran qn_positive integ i(vsn) from=50n to=75n
meas tran qp_negative integ i(vsp) from=90n to=115n
meas tran qn_negative integ i(vsn) from=90n to=115n
meas tran colp_low min v(colp) from=50n to=75n
meas tran coln_low min v(coln) from=90n to=115n
let charge_positive_pc = (qp_positive - qn_positive) * 1e12
let charge_negative_pc = (qp_negative - qn_negative) * 1e12
print charge_positive_pc charge_negative_pc colp_low coln_low
let vdiff = v(outp) - v(outn)
write settle.raw vdiff
.endc
.end
