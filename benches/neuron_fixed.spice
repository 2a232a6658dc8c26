HUTIN neuron, twelve frames of known charge
* benches/neuron.py writes the includes after the title line: the models, the
* cells, the neuron bench circuit and the fixed frames' pattern.
* Looser tolerance than the other benches: at reltol 1e-3 every frame's output moved by
* 0.43 mV or less and the common mode by 0.23 mV at tt, in 42% of the CPU time (README).
.options reltol=1e-3

.control
set num_threads=1

* Wiring across Cf in the extracted integrator, which the copy lacks
let cf_wiring = @CF_WIRING@
save v(vthp) v(vthn) v(outp) v(outn) v(fire) v(integ) v(cal) i(v.xcolumn.vcellp) i(v.xcolumn.vcelln) i(vdd) v(xdut.rsti) v(xdut.clkc)

* Steps of at most 100 ps gave every frame's output within 0.03 mV of 50 ps
* steps at tt (both run on commit 3a75b0a), in 15% less time.
tran 20p 600n 0 100p

* Feedback capacitance from the copy
meas tran vcal find v(cal) at=110n
let cf = 1e-13 / vcal + cf_wiring

* Read every frame's charge, strobe outputs, threshold and fire bit
let frame = 1
while frame <= 12
  let t_start = 60n + 40n * frame + 9n
  let t_stop = 60n + 40n * frame + 37n
  let t_strobe = 60n + 40n * frame + 37.4n
  let t_read = 60n + 40n * (frame + 1) + 20n
  meas tran qp integ i(v.xcolumn.vcellp) from=$&t_start to=$&t_stop
  meas tran qn integ i(v.xcolumn.vcelln) from=$&t_start to=$&t_stop
  meas tran vop find v(outp) at=$&t_strobe
  meas tran von find v(outn) at=$&t_strobe
  meas tran bit find v(fire) at=$&t_read
  meas tran thp find v(vthp) at=$&t_strobe
  meas tran thn find v(vthn) at=$&t_strobe
  let vout = (qp - qn) / cf
  let vth = thp - thn
  let vcm = (vop + von) / 2
  let icm = (qp + qn) / 2 / 25n
  let fired = bit gt 0.9
  echo "neuron_frame $&frame number $&frame vout $&vout vth $&vth vcm $&vcm icm $&icm fired $&fired place 0"
  let frame = frame + 1
end

* Output left after the reset that follows the full-scale frame
let vout_all = v(outp) - v(outn)
meas tran residue find vout_all at=149.9n

* Word lines only after the input plates are free
meas tran t_release when v(xdut.rsti)=0.9 fall=3
meas tran t_wordline when v(integ)=0.9 rise=3
let wordline = t_wordline - t_release

* Supply current over twelve frames
meas tran idd_avg avg i(vdd) from=100n to=580n
let idd = -idd_avg
echo "neuron_fixed 1 cf $&cf idd $&idd wordline $&wordline residue $&residue"
write neuron_fixed.raw v(outp) v(outn) v(fire) v(integ) v(xdut.clkc)
.endc
.end
