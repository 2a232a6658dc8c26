HUTIN firing point against the threshold, charge swept
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/phases.spice
.include $ROOT/spice/hutin.spice
.include $ROOT/benches/column.spice

* Trial parameters: packet widths on each side and the threshold
.param width_p=1n width_n=1n vth=0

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

* Clock, and reset released so that frame 0 starts at 20 ns
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vrstn rstn_src 0 PWL(0 0 12.5n 0 12.6n {vdd})
Rrstn rstn_src rst_n 100

* Packets 5 ns after the reset of frame 0
Vpkp pktp_src 0 PULSE(0 {vdd} 35n 0.1n 0.1n {width_p} 1)
Rpkp pktp_src pktp 100
Vpkn pktn_src 0 PULSE(0 {vdd} 35n 0.1n 0.1n {width_n} 1)
Rpkn pktn_src pktn 100

* Neuron and column
Xdut vdd 0 clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn hutin
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integ vddc 0 vcell vpacket 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pktp pktn column
Cfire fire 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(fire) i(vsp) i(vsn)

* Thresholds, the fixed packet on the other side and the search bracket
setplot const
let thresholds = vector(3)
let thresholds[0] = -0.3
let thresholds[1] = 0
let thresholds[2] = 0.3
let fixed_n = vector(3)
let fixed_n[0] = 2.6e-9
let fixed_n[1] = 1.0e-9
let fixed_n[2] = 0.5e-9
let centre_p = vector(3)
let centre_p[0] = 0.6e-9
let centre_p[1] = 1.0e-9
let centre_p[2] = 2.7e-9
let worst = 0
let case = 0
while case lt 3
  let vth = thresholds[case]
  let width_n = fixed_n[case]
  let low = centre_p[case] - 0.5e-9
  let high = centre_p[case] + 0.5e-9
  let out_low = 0
  let out_high = 0
  let charge_low = 0
  let charge_high = 0
  let gain_out_low = 0
  let gain_out_high = 0
  let gain_charge_low = 0
  let gain_charge_high = 0
  let fired_low = 0
  let fired_high = 0
  alterparam vth = $&vth
  alterparam width_n = $&width_n

  * Bisect the packet width, low never fires and high always does
  let step = 0
  while step lt 10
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
    tran 20p 80n
    let vout = v(outp) - v(outn)
    meas tran bit find v(fire) at=75n
    meas tran vstrobe find vout at=57.4n
    meas tran vsettled find vout at=59.9n
    meas tran qp integ i(vsp) from=29n to=57n
    meas tran qn integ i(vsn) from=29n to=57n
    let fired = bit gt 0.9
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
    echo "threshold $&vth width $&width fired $&fired strobe $&vstrobe settled $&vsettled charge $&qp $&qn"
    destroy all
    let step = step + 1
  end

  * Refer the flip charge to the output through the gain across the whole bracket
  if fired_low
    echo "the search bracket fires at its low end"
    print no_such_vector_bracket_low
  end
  if fired_high eq 0
    echo "the search bracket does not fire at its high end"
    print no_such_vector_bracket_high
  end
  let gain = (gain_out_high - gain_out_low) / (gain_charge_high - gain_charge_low)
  let flip_charge = (charge_low + charge_high) / 2
  let flip_output = (out_low + out_high) / 2
  let error = gain * flip_charge - vth
  echo "threshold $&vth: gain $&gain V/C, flip charge $&flip_charge C, settled output there $&flip_output V, error $&error V"
  if abs(error) gt abs(worst)
    let worst = error
  end
  let case = case + 1
end
let flip_error_mv = abs(worst) * 1e3
let flip_error_signed_mv = worst * 1e3
print flip_error_mv flip_error_signed_mv
.endc
.end
