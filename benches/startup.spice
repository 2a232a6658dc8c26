HUTIN start-up from a supply ramp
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

* Supply ramped from 0 in 0.2 us, references and threshold at their levels
Vdd vdd 0 PWL(0 0 200n {vdd})
Iref iref 0 10u
Vcmi_src vcmi_src 0 0.4
Rcmi vcmi_src vcmi 100
Ccmi vcmi 0 10p
Vocm_src vocm_src 0 0.9
Rocm vocm_src vocm 100
Cocm vocm 0 10p
Vthp_src vthp_src 0 0.9
Rthp vthp_src vthp 1k
Cthp vthp 0 1p
Vthn_src vthn_src 0 0.9
Rthn vthn_src vthn 1k
Cthn vthn 0 1p
Icell vdd vcell 3.6u
Ipacket vdd vpacket 10u

* Clock following the supply, reset released 0.1 us after the ramp
Vclk_unit clk_unit 0 PULSE(0 1 0 100p 100p 2.4n 5n)
Bclk clk_src 0 V = v(vdd) * v(clk_unit)
Rclk clk_src clk 100
Brstn rstn_src 0 V = v(vdd) * pwl(time, 0, 0, 302.5n, 0, 302.6n, 1, 1, 1)
Rrstn rstn_src rst_n 100

* Four cells on colp in even frames and on coln in odd frames, frame 0 at 310 ns
Vodd odd 0 PULSE(0 1 352n 0.2n 0.2n 39.8n 80n)
Beven_gate even_gate 0 V = v(vcell) * (1 - v(odd))
Bodd_gate odd_gate 0 V = v(vcell) * v(odd)
Reven even_gate wp 1k
Rodd odd_gate wn 1k

* Neuron and column
Xdut vdd 0 clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn hutin
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integ vdd 0 vcell vpacket wp wp wp wp 0 0 0 0 wn wn wn wn 0 0 0 0 0 0 column
Cfire fire 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(fire) i(vsp) i(vsn)
tran 50p 1000n

* Find the first frame from which every fire bit and strobe is right
setplot const
let ready_frame = -1
let frame = 15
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
  let expected = qp gt qn
  let fired = bit gt 0.9
  let cm_error = abs((vop + von) / 2 - 0.9)
  echo "frame $&frame: charge $&qp $&qn, strobe common mode error $&cm_error V, fire $&fired"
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
