HUTIN model bench, comparator alone
* benches/model.py writes the includes after the title line and the searches
* in place of the search line.

* Supply, bias and the frame phases, as the sequencer drives them
Vdd vdd 0 {vdd}
Iref iref 0 10u
Vocm vocm 0 0.9
Vrst rst_src 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 40n)
Rrst rst_src rst 100
Vint integ_src 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 40n)
Rint integ_src integ 100
Vstb strobe_src 0 PULSE(0 {vdd} 37.5n 0.1n 0.1n 2.4n 40n)
Rstb strobe_src strobe 100
Vini init 0 0

* Inputs and thresholds through 1 kohm and 1 pF
* The preset sources push the first frame's decision low, so each trial's
* frame must flip the latch.
Vinp inpa 0 dc 0.9
Vprep inps inpa PWL(0 -0.025 40n -0.025 40.1n 0)
Vinn inna 0 dc 0.9
Vpren inns inna PWL(0 0.025 40n 0.025 40.1n 0)
Rinp inps inp 1k
Cinp inp 0 1p
Rinn inns inn 1k
Cinn inn 0 1p
Vthp thps 0 dc 0.9
Vthn thns 0 dc 0.9
Rthp thps thp 1k
Cthp thp 0 1p
Rthn thns thn 1k
Cthn thn 0 1p

Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Xdut vdd 0 inp inn thp thn vocm vbn clkc zero zerob load loadb sense senseb q qb comparator
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
@SEARCHES@
.endc
.end
