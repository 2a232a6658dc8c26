HUTIN neuron, twenty-two frames of known charge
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
save v(vthp) v(vthn) v(outp) v(outn) v(fire) v(integ) v(cal) v(placed) i(vsp) i(vsn) i(vdd) v(xdut.rsti) v(xdut.cmp) v(xdut.clkc)

* Measure the placed frames' outputs in a first pass, which runs them after the last fixed frame
* Steps of at most 100 ps gave every frame's output within 0.03 mV of 50 ps
* steps at tt (both run on commit 3a75b0a), in 15% less time.
alterparam calibrate=1
reset
tran 20p 498n 0 100p
meas tran vcal_first find v(cal) at=110n
let cf_first = 1e-13 / vcal_first
let first = vector(11)
let frame = 1
while frame <= 10
  let t_start = 60n + 40n * frame + 9n
  let t_stop = 60n + 40n * frame + 37n
  meas tran qp integ i(vsp) from=$&t_start to=$&t_stop
  meas tran qn integ i(vsn) from=$&t_start to=$&t_stop
  let first[frame] = (qp - qn) / cf_first
  let value = first[frame]
  echo "first pass frame $&frame: charge output $&value V"
  let frame = frame + 1
end

* Place the thresholds of frames 13 to 22 and run the whole pattern
alterparam calibrate=0
let value = first[1]
alterparam out13 = $&value
let value = first[2]
alterparam out14 = $&value
let value = first[3]
alterparam out15 = $&value
let value = first[4]
alterparam out16 = $&value
let value = first[5]
alterparam out17 = $&value
let value = first[6]
alterparam out18 = $&value
let value = first[7]
alterparam out19 = $&value
let value = first[8]
alterparam out20 = $&value
let value = first[9]
alterparam out21 = $&value
let value = first[10]
alterparam out22 = $&value
reset
tran 20p 1000n 0 100p

* Feedback capacitance from the copy
meas tran vcal find v(cal) at=110n
let cf = 1e-13 / vcal
let cf_pf = cf * 1e12
print cf_pf

* Compare every frame's fire bit with its delivered charge
let wrong = 0
let worst_cm = 0
let misplaced = 0
let placed_error = 0
let frame = 1
while frame <= 22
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
  meas tran place find v(placed) at=$&t_strobe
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

  * Check a placed frame's output lies within 1 mV of its place beside the threshold
  let distance = vout - vth
  if abs(place) gt 1e-3
    if abs(distance - place) gt abs(placed_error)
      let placed_error = distance - place
    end
    if abs(distance - place) gt 1e-3
      let misplaced = misplaced + 1
    end
  end
  let distance_mv = distance * 1e3
  echo "frame $&frame: charge output $&vout V, strobe output $&vop $&von, threshold $&vth V, distance $&distance_mv mV, expected $&expected, fire $&fired"
  let frame = frame + 1
end

* Count a frame placed more than 1 mV from its place as wrong, since it then tests no flip
* near full scale. Stopping the run instead would hide the other figures.
if misplaced gt 0
  echo "$&misplaced placed frames lie more than 1 mV from their place beside the threshold"
end
let placed_error_mv = abs(placed_error) * 1e3
print placed_error_mv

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
let wrong_fires = wrong + misplaced
print wrong_fires vocm_error_mv idd_ma wordline_delay_ns reset_residue_mv
write neuron.raw v(outp) v(outn) v(fire) v(integ) v(xdut.clkc)
.endc
.end
