HUTIN model bench, transistor neuron
* benches/model.py writes the includes after the title line and the word
* lines of its frames in place of the pattern line.
* Looser tolerance than the block decks: at reltol 1e-3 the agreement moved from 0.835% to
* 0.864% and no frame by more than 0.17 mV at tt, in 69% of the CPU time (README).
.options reltol=1e-3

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

* Threshold at zero, since the outputs are read before the comparator decides
Vthp_src vthp_src 0 0.9
Rthp vthp_src vthp 1k
Cthp vthp 0 1p
Vthn_src vthn_src 0 0.9
Rthn vthn_src vthn 1k
Cthn vthn 0 1p

* Clock, and reset released so that frame 1 starts at 20 ns
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vrstn rstn_src 0 PWL(0 0 12.5n 0 12.6n {vdd})
Rrstn rstn_src rst_n 100

* Word lines of the frames
@PATTERN@

* Neuron, its column and probes of the column current
Xdut vdd 0 clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn hutin
Vsp colp colp_column 0
Vsn coln coln_column 0
Xcolumn colp_column coln_column integ vddc 0 vcell vpacket wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 0 0 column
Cfire fire 0 5f

.control
set num_threads=1
save v(outp) v(outn) v(vdd) v(xdut.clkc) i(vsp) i(vsn)
tran 20p @STOP@ 0 50p

* Read each frame's outputs 0.2 ns before its own comparator clock rises
* The comparator's capacitors join the outputs 2 ns before the strobe, and the
* loop has not fully restored them by then, so the packet frames that set the
* model's Cf are read at the same place in their frames.
meas tran supply find v(vdd) at=1n
let half = supply / 2
let frame = 1
while frame <= @FRAMES@
  let t_start = 20n + 40n * (frame - 1)
  let t_from = t_start + 9n
  let t_to = t_start + 37n
  meas tran t_clkc when v(xdut.clkc)=$&half rise=$&frame
  let t_strobe = t_clkc - 0.2n
  meas tran qp integ i(vsp) from=$&t_from to=$&t_to
  meas tran qn integ i(vsn) from=$&t_from to=$&t_to
  meas tran vop find v(outp) at=$&t_strobe
  meas tran von find v(outn) at=$&t_strobe
  let vout = vop - von
  let vcm = (vop + von) / 2
  echo "model_neuron $&frame vout $&vout vcm $&vcm qp $&qp qn $&qn"
  let frame = frame + 1
end
.endc
.end
