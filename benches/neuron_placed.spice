HUTIN neuron, ten frames placed beside near-full-scale thresholds
* benches/neuron.py writes the includes after the title line: the models, the
* cells, the neuron bench circuit and the placed frames' pattern. Frame 0 is
* the last fixed frame, so that each placed frame follows the frame that it
* follows in the fixed run.
* Looser tolerance than the other benches: at reltol 1e-3 every frame's output moved by
* 0.43 mV or less and the common mode by 0.23 mV at tt, in 42% of the CPU time (README).
.options reltol=1e-3

.control
set num_threads=1

* Wiring across Cf in the extracted integrator, which the copy lacks
let cf_wiring = @CF_WIRING@
save v(vthp) v(vthn) v(outp) v(outn) v(fire) v(integ) v(cal) v(placed) i(v.xcolumn.vcellp) i(v.xcolumn.vcelln)

* Measure the placed frames' outputs in a first pass
tran 20p 498n 0 100p
meas tran vcal_first find v(cal) at=110n
let cf_first = 1e-13 / vcal_first + cf_wiring
let first = vector(11)
let frame = 1
while frame <= 10
  let t_start = 60n + 40n * frame + 9n
  let t_stop = 60n + 40n * frame + 37n
  meas tran qp integ i(v.xcolumn.vcellp) from=$&t_start to=$&t_stop
  meas tran qn integ i(v.xcolumn.vcelln) from=$&t_start to=$&t_stop
  let first[frame] = (qp - qn) / cf_first
  let value = first[frame]
  echo "first pass frame $&frame: charge output $&value V"
  let frame = frame + 1
end

* Place the thresholds and run again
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
tran 20p 520n 0 100p

* Feedback capacitance from the copy
meas tran vcal find v(cal) at=110n
let cf = 1e-13 / vcal + cf_wiring

* Read every frame, numbered as in the whole pattern
let frame = 0
while frame <= 10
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
  meas tran place find v(placed) at=$&t_strobe
  let vout = (qp - qn) / cf
  let vth = thp - thn
  let vcm = (vop + von) / 2
  let icm = (qp + qn) / 2 / 25n
  let fired = bit gt 0.9
  let record = frame + 1
  let number = frame + 12
  echo "neuron_frame $&record number $&number vout $&vout vth $&vth vcm $&vcm icm $&icm fired $&fired place $&place"
  let frame = frame + 1
end
echo "neuron_placed 1 cf $&cf"
write neuron_placed.raw v(outp) v(outn) v(fire) v(integ) v(xdut.clkc)
.endc
.end
