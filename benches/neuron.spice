HUTIN neuron, twelve frames of known charge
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
.include $ROOT/benches/neuron_pattern.spice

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

* Clock and reset, 100 ps edges through 100 ohm
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vrstn rstn_src 0 PWL(0 0 52.5n 0 52.6n {vdd})
Rrstn rstn_src rst_n 100

* Neuron, its column and probes of the column current
Xdut vdd 0 clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn hutin
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integ vddc 0 vcell vpacket wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 0 0 column
Cfire fire 0 5f

* Feedback capacitor copy for the integrator gain
XCcal cal 0 sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5
Ical 0 cal PULSE(0 1u 10n 0.1n 0.1n 100n 1)
Rcal cal 0 1G

.control
set num_threads=1
save v(vthp) v(vthn) v(outp) v(outn) v(fire) v(integ) v(cal) i(vsp) i(vsn) i(vdd) v(xdut.rsti) v(xdut.cmp) v(xdut.clkc)
tran 20p 600n

* Feedback capacitance from the copy
meas tran vcal find v(cal) at=110n
let cf = 1e-13 / vcal
let cf_pf = cf * 1e12
print cf_pf

* Compare every frame's fire bit with its delivered charge
let wrong = 0
let worst_cm = 0
let frame = 1
while frame <= 12
  let t_start = 60n + 40n * frame + 9n
  let t_stop = 60n + 40n * frame + 37n
  let t_strobe = 60n + 40n * frame + 37.4n
  let t_read = 60n + 40n * (frame + 1) + 20n
  meas tran qp integ i(vsp) from=$&t_start to=$&t_stop
  meas tran qn integ i(vsn) from=$&t_start to=$&t_stop
  meas tran vop find v(outp) at=$&t_strobe
  meas tran von find v(outn) at=$&t_strobe
  meas tran bit find v(fire) at=$&t_read
  meas tran thp find v(vthp) at=$&t_strobe
  meas tran thn find v(vthn) at=$&t_strobe
  let vth = thp - thn
  let vout = (qp - qn) / cf
  let expected = vout gt vth
  let fired = bit gt 0.9
  let cm_error = abs((vop + von) / 2 - 0.9)
  if cm_error gt worst_cm
    let worst_cm = cm_error
  end
  if expected ne fired
    let wrong = wrong + 1
  end
  echo "frame $&frame: charge output $&vout V, strobe output $&vop $&von, threshold $&vth V, expected $&expected, fire $&fired"
  let frame = frame + 1
end

* Output left after the reset that follows the full-scale frame
let vout_all = v(outp) - v(outn)
meas tran residue find vout_all at=149.9n
let reset_residue_mv = residue * 1e3

* Word lines only after the input plates are free
meas tran t_release when v(xdut.rsti)=0.9 fall=3
meas tran t_wordline when v(integ)=0.9 rise=3
let wordline_delay_ns = (t_wordline - t_release) * 1e9

meas tran idd_avg avg i(vdd) from=100n to=580n
let idd_ma = -idd_avg * 1e3
let vocm_error_mv = worst_cm * 1e3
let wrong_fires = wrong
print wrong_fires vocm_error_mv idd_ma wordline_delay_ns reset_residue_mv
write neuron.raw v(outp) v(outn) v(fire) v(integ) v(xdut.clkc)
.endc
.end
