HUTIN flip search trial
* benches/flip.py writes the includes and the trial parameters (vth, cm_shift,
* rth, width_p, width_n) after the title line.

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
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* Threshold through its driver, held through every frame
Vthp_src vthp_src 0 {0.9 + cm_shift + vth / 2}
Rthp vthp_src vthp {rth}
Cthp vthp 0 1p
Vthn_src vthn_src 0 {0.9 + cm_shift - vth / 2}
Rthn vthn_src vthn {rth}
Cthn vthn 0 1p

* Frame phases as the sequencer times them, 100 ps edges through 100 ohm
* init holds the first 8 ns of reset, so frame 0 starts from a defined state.
Vrst rst_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 40n)
Rrst rst_src rst 100
Vint integ_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 40n)
Rint integ_src integ 100
Vstb strobe_src 0 PULSE(0 {vdd} 37.5n 0.1n 0.1n 2.4n 40n)
Rstb strobe_src strobe 100
Vini init_src 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
Rini init_src init 100

* Full scale on colp in frame 0 and on coln in frame 1, set during each reset
Bwp wp_src 0 V = v(vcell) * pwl(time, 0n, 0, 2n, 0, 2.2n, 1, 42n, 1, 42.2n, 0, 1, 0)
Rwp wp_src wp 125
Bwn wn_src 0 V = v(vcell) * pwl(time, 0n, 0, 42n, 0, 42.2n, 1, 82n, 1, 82.2n, 0, 1, 0)
Rwn wn_src wn 125

* Searched frame 2 from 80 ns, packets 5 ns after its integration starts
Vpkp pktp_src 0 PULSE(0 {vdd} 95n 0.1n 0.1n {width_p} 1)
Rpkp pktp_src pktp 100
Vpkn pktn_src 0 PULSE(0 {vdd} 95n 0.1n 0.1n {width_n} 1)
Rpkn pktn_src pktn 100

* Analog blocks as wired in the neuron, and the column
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcmp vdd 0 outp outn vthp vthn vocm vbn clkc zero zerob load loadb sense senseb cmp cmpb comparator
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integw vddc 0 vcell vpacket wp wp wp wp wp wp wp wp wn wn wn wn wn wn wn wn pktp pktn column
Ccmp cmp 0 5f $ sequencer input and its wire

* Feedback capacitor copy for the integrator gain
XCcal1 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal2 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal3 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal4 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
Ical 0 cal PULSE(0 1u 10n 0.1n 0.1n 100n 1)
Rcal cal 0 1G

.control
set num_threads=1

* Wiring across Cf in the extracted integrator, which the copy lacks
let cf_wiring = @CF_WIRING@
save v(outp) v(outn) v(vthp_src) v(vthn_src) v(vdd) v(cal) v(cmp) v(clkc) i(vsp) i(vsn)
tran 20p 120n 0 100p

* Feedback capacitance from the copy
meas tran vcal find v(cal) at=110n
let cf = 1e-13 / vcal + cf_wiring

* Sample the outputs just before clkc rises in frame 2
* The threshold is read at its sources, because the comparator samples the
* pins 2 ns earlier and each driver carries its own part of the error.
let sampled = 117.4e-9
meas tran outp_strobe find v(outp) at=$&sampled
meas tran outn_strobe find v(outn) at=$&sampled
meas tran vthp_strobe find v(vthp_src) at=$&sampled
meas tran vthn_strobe find v(vthn_src) at=$&sampled

* Find clkc's rise and the outputs as it starts, and at the end of tick 7
meas tran supply find v(vdd) at=1n
let half = supply / 2
let tenth = supply / 10
meas tran clkc_rise when v(clkc)=$&half rise=3
meas tran outp_decide find v(outp) when v(clkc)=$&tenth rise=3
meas tran outn_decide find v(outn) when v(clkc)=$&tenth rise=3
meas tran outp_late find v(outp) at=119.9n
meas tran outn_late find v(outn) at=119.9n

* Read the latch at the end of the frame, where the fire register takes it
meas tran cmp_level find v(cmp) at=119.9n

* Charge delivered in frame 2
meas tran qp integ i(vsp) from=89n to=117n
meas tran qn integ i(vsn) from=89n to=117n

let strobe = outp_strobe - outn_strobe
let decide = outp_decide - outn_decide
let late = outp_late - outn_late
let common = (outp_strobe + outn_strobe) / 2
let threshold = vthp_strobe - vthn_strobe
let charge = qp - qn
echo "flip_trial strobe $&strobe decide $&decide late $&late common $&common threshold $&threshold charge $&charge cf $&cf sampled $&sampled clkc $&clkc_rise cmp $&cmp_level supply $&supply"
.endc
.end
