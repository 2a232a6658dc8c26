HUTIN flip search trial
* benches/flip.py writes the includes and the trial parameters (vth, cm_shift,
* width_p, width_n) after the title line.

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

* Threshold, held through every frame
Vthp_src vthp_src 0 {0.9 + cm_shift + vth / 2}
Rthp vthp_src vthp 1k
Cthp vthp 0 1p
Vthn_src vthn_src 0 {0.9 + cm_shift - vth / 2}
Rthn vthn_src vthn 1k
Cthn vthn 0 1p

* Clock, and reset released so that frame 0 starts at 20 ns
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vrstn rstn_src 0 PWL(0 0 12.5n 0 12.6n {vdd})
Rrstn rstn_src rst_n 100

* Full scale on colp in frame 0 and on coln in frame 1, set during each reset
Bwp wp_src 0 V = v(vcell) * pwl(time, 0n, 0, 22n, 0, 22.2n, 1, 62n, 1, 62.2n, 0, 1, 0)
Rwp wp_src wp 125
Bwn wn_src 0 V = v(vcell) * pwl(time, 0n, 0, 62n, 0, 62.2n, 1, 102n, 1, 102.2n, 0, 1, 0)
Rwn wn_src wn 125

* Searched frame 2 from 100 ns, packets 5 ns after its integration starts
Vpkp pktp_src 0 PULSE(0 {vdd} 115n 0.1n 0.1n {width_p} 1)
Rpkp pktp_src pktp 100
Vpkn pktn_src 0 PULSE(0 {vdd} 115n 0.1n 0.1n {width_n} 1)
Rpkn pktn_src pktn 100

* Neuron, its column and probes of the column current
Xdut vdd 0 clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn hutin
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integ vddc 0 vcell vpacket wp wp wp wp wp wp wp wp wn wn wn wn wn wn wn wn pktp pktn column
Cfire fire 0 5f

* Feedback capacitor copy for the integrator gain
XCcal cal 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5
Ical 0 cal PULSE(0 1u 10n 0.1n 0.1n 100n 1)
Rcal cal 0 1G

.control
set num_threads=1
save v(outp) v(outn) v(vthp) v(vthn) v(fire) v(vdd) v(cal) v(xdut.cmp) v(xdut.clkc) i(vsp) i(vsn)
* Steps of at most 100 ps, as in the neuron bench
tran 20p 150n 0 100p

* Feedback capacitance from the copy
meas tran vcal find v(cal) at=110n
let cf = 1e-13 / vcal

* Sample the comparator inputs just before clkc rises in frame 2
let sampled = 137.4e-9
meas tran outp_strobe find v(outp) at=$&sampled
meas tran outn_strobe find v(outn) at=$&sampled
meas tran vthp_strobe find v(vthp) at=$&sampled
meas tran vthn_strobe find v(vthn) at=$&sampled

* Find clkc's rise and the inputs as it starts, and at the end of tick 7
meas tran supply find v(vdd) at=1n
let half = supply / 2
let tenth = supply / 10
meas tran clkc_rise when v(xdut.clkc)=$&half rise=3
meas tran outp_decide find v(outp) when v(xdut.clkc)=$&tenth rise=3
meas tran outn_decide find v(outn) when v(xdut.clkc)=$&tenth rise=3
meas tran outp_late find v(outp) at=139.9n
meas tran outn_late find v(outn) at=139.9n

* Read the latch before the fire register takes it, then the fire bit
meas tran cmp_level find v(xdut.cmp) at=144n
meas tran fire_level find v(fire) at=149n

* Charge delivered in frame 2
meas tran qp integ i(vsp) from=109n to=137n
meas tran qn integ i(vsn) from=109n to=137n

let strobe = outp_strobe - outn_strobe
let decide = outp_decide - outn_decide
let late = outp_late - outn_late
let common = (outp_strobe + outn_strobe) / 2
let threshold = vthp_strobe - vthn_strobe
let charge = qp - qn
echo "flip_trial strobe $&strobe decide $&decide late $&late common $&common threshold $&threshold charge $&charge cf $&cf sampled $&sampled clkc $&clkc_rise cmp $&cmp_level fire $&fire_level supply $&supply"
.endc
.end
