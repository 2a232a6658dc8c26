HUTIN firing-threshold error trial
* benches/mismatch.py writes the includes and the trial parameters (vth,
* width_p, packet) after the title line.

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
Vthp_src vthp_src 0 {0.9 + vth / 2}
Rthp vthp_src vthp 1k
Cthp vthp 0 1p
Vthn_src vthn_src 0 {0.9 - vth / 2}
Rthn vthn_src vthn 1k
Cthn vthn 0 1p
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* One frame from a defined start, init during the first 8 ns of reset
Vrst rst_src 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
Rrst rst_src rst 100
Vint integ_src 0 PWL(0 0 10n 0 10.1n {vdd} 35n {vdd} 35.1n 0)
Rint integ_src integ 100
Vstb strobe_src 0 PWL(0 0 37.5n 0 37.6n {vdd} 39.9n {vdd} 40n 0)
Rstb strobe_src strobe 100
Vini init_src 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
Rini init_src init 100
Vpkp pktp_src 0 PULSE(0 {vdd * packet} 15n 0.1n 0.1n {width_p} 1)
Rpkp pktp_src pktp 100

* Blocks without the sequencer, and their loads
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcmp vdd 0 outp outn vthp vthn vocm vbn clkc zero zerob load loadb sense senseb q qb comparator
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integw vddc 0 vcell vpacket 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pktp 0 column
Cq q 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(colp) v(coln) v(q) v(clkc) v(vdd) v(vthp_src) v(vthn_src) i(vsp) i(vsn)
tran 20p 40n 0 100p

* Outputs and the OTA's input as the comparator is strobed
let sampled = 37.4e-9
meas tran outp_strobe find v(outp) at=$&sampled
meas tran outn_strobe find v(outn) at=$&sampled
meas tran colp_strobe find v(colp) at=$&sampled
meas tran coln_strobe find v(coln) at=$&sampled
meas tran supply find v(vdd) at=1n
let tenth = supply / 10
meas tran clkc_rise when v(clkc)=$&tenth rise=1
meas tran outp_decide find v(outp) when v(clkc)=$&tenth rise=1
meas tran outn_decide find v(outn) when v(clkc)=$&tenth rise=1
meas tran outp_late find v(outp) at=39.9n
meas tran outn_late find v(outn) at=39.9n
meas tran thp find v(vthp_src) at=$&sampled
meas tran thn find v(vthn_src) at=$&sampled
meas tran q_level find v(q) at=39.9n

* Charge delivered in the frame
meas tran qp integ i(vsp) from=9n to=37n
meas tran qn integ i(vsn) from=9n to=37n

let strobe = outp_strobe - outn_strobe
let decide = outp_decide - outn_decide
let late = outp_late - outn_late
let common = (outp_strobe + outn_strobe) / 2
let threshold = thp - thn
let charge = qp - qn
let ota_input = coln_strobe - colp_strobe
echo "mismatch_trial strobe $&strobe decide $&decide late $&late common $&common threshold $&threshold charge $&charge input $&ota_input sampled $&sampled clkc $&clkc_rise latch $&q_level supply $&supply"
.endc
.end
