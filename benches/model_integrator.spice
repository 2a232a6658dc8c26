HUTIN model bench, integrator with and without a packet
* benches/model.py writes the includes after the title line.

* Packet width, about 0.4 V of output from 200 uA
.param packet_width=2.4n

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
Vthp vthp 0 0.9
Vthn vthn 0 0.9
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* Four frames of 40 ns from a defined start, init in the first 8 ns
Vrst rst_src 0 PULSE({vdd} 0 10n 0.1n 0.1n 29.9n 40n)
Rrst rst_src rst 100
Vint integ_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 40n)
Rint integ_src integ 100
Vstb strobe_src 0 PULSE(0 {vdd} 37.5n 0.1n 0.1n 2.3n 40n)
Rstb strobe_src strobe 100
Vini init_src 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
Rini init_src init 100

* No charge in frames 1 and 4, a packet on colp in frame 2 and on coln in frame 3
Vpkp pktp_src 0 PULSE(0 {vdd} 55n 0.1n 0.1n {packet_width} 1)
Rpkp pktp_src pktp 100
Vpkn pktn_src 0 PULSE(0 {vdd} 95n 0.1n 0.1n {packet_width} 1)
Rpkn pktn_src pktn 100

* Blocks without the sequencer, and their loads
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcmp vdd 0 outp outn vthp vthn vocm vbn clkc zero zerob load loadb sense senseb q qb comparator
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integw vddc 0 vcell vpacket 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pktp pktn column
Cq q 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(colp) v(coln) v(vdd) v(clkc) i(vsp) i(vsn)
tran 20p 160n 0 50p

* Read each frame's outputs 0.2 ns before its own comparator clock rises, as the
* model bench reads the transistor neuron
meas tran supply find v(vdd) at=1n
let half = supply / 2
let frame = 1
while frame <= 4
  let t_start = 40n * (frame - 1)
  let t_from = t_start + 9n
  let t_to = t_start + 37n
  meas tran t_clkc when v(clkc)=$&half rise=$&frame
  let t_strobe = t_clkc - 0.2n
  meas tran qp integ i(vsp) from=$&t_from to=$&t_to
  meas tran qn integ i(vsn) from=$&t_from to=$&t_to
  meas tran vop find v(outp) at=$&t_strobe
  meas tran von find v(outn) at=$&t_strobe
  meas tran vip find v(colp) at=$&t_strobe
  meas tran vin find v(coln) at=$&t_strobe
  let vout = vop - von
  let vcm = (vop + von) / 2
  let vicm = (vip + vin) / 2
  echo "model_integrator $&frame vout $&vout vcm $&vcm vicm $&vicm qp $&qp qn $&qn"
  let frame = frame + 1
end
.endc
.end
