HUTIN start-up from a supply ramp
* Looser tolerance than most benches: at reltol 1e-3 the ready time was unchanged at tt and
* ss_cold, in 68% of the CPU time (README).
.options reltol=1e-3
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

* Supply and reference currents ramped from 0 in 0.2 us, voltage references at their levels
Vdd vdd 0 PWL(0 0 200n {vdd})
Iref iref 0 PWL(0 0 200n 10u)
Vcmi_src vcmi_src 0 0.4
Rcmi vcmi_src vcmi 100
Ccmi vcmi 0 10p
Vocm_src vocm_src 0 0.9
Rocm vocm_src vocm 100
Cocm vocm 0 10p
* Threshold of 0 V in even frames and +0.45 V in odd frames, frame 0 at 310 ns
Vthp_src vthp_src 0 PWL(0 0.9 352n 0.9 352.2n 1.125 392n 1.125 392.2n 0.9 432n 0.9 432.2n 1.125 472n 1.125 472.2n 0.9 512n 0.9 512.2n 1.125 552n 1.125 552.2n 0.9 592n 0.9 592.2n 1.125 632n 1.125 632.2n 0.9 672n 0.9 672.2n 1.125 712n 1.125 712.2n 0.9 752n 0.9 752.2n 1.125 792n 1.125 792.2n 0.9 832n 0.9 832.2n 1.125 872n 1.125 872.2n 0.9 912n 0.9 912.2n 1.125 952n 1.125 952.2n 0.9 992n 0.9 992.2n 1.125)
Rthp vthp_src vthp 1k
Cthp vthp 0 1p
Vthn_src vthn_src 0 PWL(0 0.9 352n 0.9 352.2n 0.675 392n 0.675 392.2n 0.9 432n 0.9 432.2n 0.675 472n 0.675 472.2n 0.9 512n 0.9 512.2n 0.675 552n 0.675 552.2n 0.9 592n 0.9 592.2n 0.675 632n 0.675 632.2n 0.9 672n 0.9 672.2n 0.675 712n 0.675 712.2n 0.9 752n 0.9 752.2n 0.675 792n 0.675 792.2n 0.9 832n 0.9 832.2n 0.675 872n 0.675 872.2n 0.9 912n 0.9 912.2n 0.675 952n 0.675 952.2n 0.9 992n 0.9 992.2n 0.675)
Rthn vthn_src vthn 1k
Cthn vthn 0 1p
Icell vdd vcell PWL(0 0 200n 3.6u)
Ipacket vdd vpacket PWL(0 0 200n 10u)

* Clock from the end of the ramp, reset released 0.1 us later
Vclk clk_src 0 PULSE(0 {vdd} 200n 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vrstn rstn_src 0 PWL(0 0 302.5n 0 302.6n {vdd})
Rrstn rstn_src rst_n 100

* Four cells on colp in every frame

* Neuron and column
Xdut vdd 0 clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn hutin
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integ vdd 0 vcell vpacket vcell vcell vcell vcell 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column

* Feedback capacitor copy for the integrator gain
XCcal1 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal2 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal3 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal4 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
Ical 0 cal PULSE(0 1u 210n 0.1n 0.1n 100n 1)
Rcal cal 0 1G
Cfire fire 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(fire) v(vthp) v(vthn) v(cal) i(vsp) i(vsn)
tran 50p 700n
meas tran vcal find v(cal) at=310n
let cf = 1e-13 / vcal

* Find the first frame from which every fire bit and strobe is right
* Frame 8's bit is read at 690 ns, so two frames confirm the readiness that the
* slowest corner reaches at frame 6.
let ready_frame = -1
let frame = 8
while frame ge 0
  let t_start = 310n + 40n * frame + 9n
  let t_stop = 310n + 40n * frame + 37n
  let t_strobe = 310n + 40n * frame + 37.4n
  let t_read = 310n + 40n * (frame + 1) + 20n
  meas tran qp integ i(vsp) from=$&t_start to=$&t_stop
  meas tran qn integ i(vsn) from=$&t_start to=$&t_stop
  meas tran vop find v(outp) at=$&t_strobe
  meas tran von find v(outn) at=$&t_strobe
  meas tran bit find v(fire) at=$&t_read
  meas tran thp find v(vthp) at=$&t_strobe
  meas tran thn find v(vthn) at=$&t_strobe
  let expected = ((qp - qn) / cf) gt (thp - thn)
  let fired = bit gt 0.9
  let vout_charge = (qp - qn) / cf
  let vth_pins = thp - thn
  let cm_error = abs((vop + von) / 2 - 0.9)
  echo "frame $&frame: charge output $&vout_charge V, threshold $&vth_pins V, strobe common mode error $&cm_error V, fire $&fired"
  if expected ne fired
    break
  end
  if cm_error gt 0.05
    break
  end
  let ready_frame = frame
  let frame = frame - 1
end
if ready_frame lt 0
  echo "the neuron is not ready within the run"
  print no_such_vector_not_ready
end

* Time from the end of the ramp to the first right fire bit
let ready_us = (310n + 40n * (ready_frame + 1) + 5n - 200n) * 1e6
print ready_frame ready_us
.endc
.end
