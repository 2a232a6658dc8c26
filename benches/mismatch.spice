HUTIN firing-threshold error under mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/phases.spice
.include $ROOT/benches/column.spice

* Trial parameters: packet width and height on colp, threshold near full scale
.param width_p=3.5n packet=1 vth=0.57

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
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p2 p2b inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcmp vdd 0 outp outn vthp vthn clkc q qb comparator
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p2 p2b clkc inits initsb integw phases
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integw vddc 0 vcell vpacket 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pktp 0 column
Cq q 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(colp) v(coln) v(q) i(vsp) i(vsn)

* Output with no charge
alterparam packet = 0
reset
tran 20p 40n
let vout = v(outp) - v(outn)
let vin = v(coln) - v(colp)
meas tran zero_output find vout at=37.4n
meas tran ota_input find vin at=37.4n
let zero_output_mv = zero_output * 1e3
let ota_offset_mv = ota_input * 1e3
print zero_output_mv ota_offset_mv
setplot const
let zero_output_v = tran1.zero_output
destroy all
alterparam packet = 1

* Bisect the packet width, low never fires and high always does
setplot const
let low = 2.5e-9
let high = 4.5e-9
let step = 0
let fired_low = 0
let fired_high = 0
let out_low = 0
let out_high = 0
let charge_low = 0
let charge_high = 0
let gain_out_low = 0
let gain_out_high = 0
let gain_charge_low = 0
let gain_charge_high = 0
let vth_pins = 0
while step lt 11
  if step eq 0
    let width = low
  end
  if step eq 1
    let width = high
  end
  if step gt 1
    let width = (low + high) / 2
  end
  alterparam width_p = $&width
  reset
  tran 20p 40n
  let vout = v(outp) - v(outn)
  meas tran bit find v(q) at=39.9n
  meas tran vsettled find vout at=39.9n
  meas tran qp integ i(vsp) from=9n to=37n
  meas tran qn integ i(vsn) from=9n to=37n
  meas tran thp find v(vthp) at=37.4n
  meas tran thn find v(vthn) at=37.4n
  let fired = bit gt 0.9
  let vth_pins = thp - thn
  if step eq 0
    let fired_low = fired
    let gain_out_low = vsettled
    let gain_charge_low = qp - qn
  end
  if step eq 1
    let fired_high = fired
    let gain_out_high = vsettled
    let gain_charge_high = qp - qn
  end
  if fired
    let high = width
    let out_high = vsettled
    let charge_high = qp - qn
  else
    let low = width
    let out_low = vsettled
    let charge_low = qp - qn
  end
  echo "width $&width fired $&fired settled $&vsettled charge $&qp"
  destroy all
  let step = step + 1
end
if fired_low
  echo "the search bracket fires at its low end"
  print no_such_vector_bracket_low
end
if fired_high eq 0
  echo "the search bracket does not fire at its high end"
  print no_such_vector_bracket_high
end

* Refer the flip charge to the output through the gain across the whole bracket
let gain = (gain_out_high - gain_out_low) / (gain_charge_high - gain_charge_low)
let flip_charge = (charge_low + charge_high) / 2
let threshold_error_mv = (gain * flip_charge - vth_pins) * 1e3
let comparator_offset_mv = ((out_low + out_high) / 2 - vth_pins) * 1e3
print threshold_error_mv comparator_offset_mv
.endc
.end
