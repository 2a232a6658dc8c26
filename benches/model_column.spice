HUTIN model bench, column cell current
* benches/model.py writes the includes after the title line.

* Line level, between vcmi and the lowest level that a full-scale frame reaches
.param vline=0.3

* Supplies and references
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref iref 0 10u
Vcmi vcmi 0 0.4
Vocm vocm 0 0.9
Vthp vthp 0 0.9
Vthn vthn 0 0.9
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* Two frames from a defined start, as the sequencer gives them
Vrst rst_src 0 PULSE({vdd} 0 10n 0.1n 0.1n 29.9n 40n)
Rrst rst_src rst 100
Vint integ_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 40n)
Rint integ_src integ 100
Vstb strobe_src 0 PULSE(0 {vdd} 37.5n 0.1n 0.1n 2.3n 40n)
Rstb strobe_src strobe 100
Vini init_src 0 PWL(0 {vdd} 8n {vdd} 8.1n 0)
Rini init_src init 100

* Phases with their switch loads, so integw has its real delay after rsti
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcmp vdd 0 outp outn vthp vthn vocm vbn clkc zero zerob load loadb sense senseb q qb comparator
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Cq q 0 5f

* Eight cells on colp in frame 1 and none in frame 2, lines held at vline,
* then stepped down by 50 mV in the third reset to weigh the line's capacitance
* The word lines copy vcell through 125 ohm as in the neuron benches, since
* gates tied to the reference diode would pull it up as the switches close.
* In frame 2 the cells are off, but their drain nodes, discharged while
* the switches were open, still draw charge from the line as they close.
Bwp wp_src 0 V = v(vcell) * pwl(time, 0, 1, 42n, 1, 42.2n, 0, 1, 0)
Rwp wp_src wp 125
Vlinep colp_column 0 PWL(0 {vline} 82n {vline} 82.1n {vline - 0.05})
Vlinen coln_column 0 PWL(0 {vline} 82n {vline} 82.1n {vline - 0.05})
Xcolumn colp_column coln_column integw vddc 0 vcell vpacket wp wp wp wp wp wp wp wp 0 0 0 0 0 0 0 0 0 0 column

.control
set num_threads=1
save i(vlinep) i(vlinen)

* Charge of the eight cells in each frame, and of the line step, over the line's range
let index = 1
foreach level 0.4 0.3 0.2
  alterparam vline = $level
  reset
  tran 20p 90n 0 50p
  meas tran q_on integ i(vlinep) from=0 to=40n
  meas tran q_released integ i(vlinep) from=40n to=80n
  meas tran q_step integ i(vlinen) from=81n to=89n
  let on = -q_on
  let released = -q_released
  let line = q_step / 0.05
  echo "model_column $&index level $level on $&on released $&released line $&line"
  let index = index + 1
end
.endc
.end
