HUTIN OTA common-mode gain with the offset corrected
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/benches/column.spice
.include $ROOT/spice/wiring.spice

* Supplies and references
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Iref iref 0 10u
Vcmi vcmi 0 0.4
Vocm vocm 0 0.9
Vthp thp 0 0.9
Vthn thn 0 0.9
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* Hold integration, reset switches open and the CMFB in p2
Vrsti rsti 0 0
Vrstib rstib 0 {vdd}
Vrsto rsto 0 0
Vrstob rstob 0 {vdd}
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vp2d p2d 0 {vdd}
Vp2db p2db 0 0
Vinit inits 0 0
Vinitb initsb 0 {vdd}
Vclk clkc 0 0
* Integrator and its loads, word lines and packets off
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcolumn colp coln 0 vddc 0 vcell vpacket 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column

* Comparator in its decision phase, outer plates on the outputs
* Its gates float in the decision, so 1 Gohm to vocm gives them an operating point.
Vzero zero 0 0
Vzerob zerob 0 {vdd}
Vload load 0 0
Vloadb loadb 0 {vdd}
Vsense sense 0 {vdd}
Vsenseb senseb 0 0
Xcmp vdd 0 outp outn thp thn vocm vbn clkc zero zerob load loadb sense senseb q qb comparator
Rgp xcmp.gp vocm 1G
Rgn xcmp.gn vocm 1G

* Common-mode loop closed through 1 GH, as in the loop bench
* vcmfb sits at vbn plus the output common-mode error, where the refreshed CMFB holds it at DC.
Bcm cmset 0 V = v(vbn) + 0.5 * (v(outp) + v(outn)) - v(vocm)
Lcm cmset vcmfb 1G

* Differential feedback through 1 GH, each input 0.5 V below its output
* The followers Efbp and Efbn are set to zero gain to break the loop at DC, and Vlsp and Vlsn then hold the inputs.
Efbp fbp_out 0 outp 0 1
Vlsp fbp_held fbp_out -0.5
Edp fbp_dm fbp_held vdm 0 -0.5
Ecp fbp fbp_dm vcm 0 1
Lfbp fbp colp 1G
Efbn fbn_out 0 outn 0 1
Vlsn fbn_held fbn_out -0.5
Edn fbn_dm fbn_held vdm 0 0.5
Ecn fbn fbn_dm vcm 0 1
Lfbn fbn coln 1G

* Differential and common-mode input sweeps, added to the held inputs
Vdm vdm 0 0
Vcm vcm 0 0

* Pull qb up, since with the clock low the operating point finds the latch balanced
Rqb qb vdd 1meg

.control
set num_threads=1

* Find the unity-gain operating point
op
let vout_cm = 0.5 * (v(outp) + v(outn))
let op_vocm_error_mv = 1e3 * (vout_cm - v(vocm))
let op_colp_error_mv = 1e3 * (v(colp) - v(vcmi))
let op_coln_error_mv = 1e3 * (v(coln) - v(vcmi))
let op_vcmfb_v = v(vcmfb)
print op_vocm_error_mv op_colp_error_mv op_coln_error_mv op_vcmfb_v
let op_bad = (abs(op_vocm_error_mv) gt 10) or (abs(op_colp_error_mv) gt 10) or (abs(op_coln_error_mv) gt 10)

* Stop with an error on a wrong operating point, so the run is void
if op_bad
  echo "operating point more than 10 mV from vocm or vcmi"
  print operating_point_outside_10mv
else
  write cmgain.raw v(outp) v(outn) v(colp) v(coln) v(vocm)
  set appendwrite

  * Break the loop at DC and hold each input where unity gain put it
  let colp_held = v(colp)
  let coln_held = v(coln)
  alter efbp gain=0
  alter efbn gain=0
  alter vlsp dc=$&colp_held
  alter vlsn dc=$&coln_held

  * Sweep the differential input 0.1 mV either side of the corrected offset
  * Every point of this sweep needs gmin stepping, so the sweep is kept to 21 points.
  dc vdm -100u 100u 10u
  write cmgain.raw v(outp) v(outn) v(colp) v(coln) v(vocm)

  * Hold the differential input where the output crosses zero
  let vout_diff = v(outp) - v(outn)
  meas dc vdm_zero find v(vdm) when vout_diff=0
  alter vdm dc=$&vdm_zero

  * Sweep the input common mode 50 mV either side of vcmi
  dc vcm -50m 50m 10m
  write cmgain.raw v(outp) v(outn) v(colp) v(coln) v(vocm)
end
.endc
.end
