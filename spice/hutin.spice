* HUTIN column neuron

.subckt hutin vdd vss clk rst_n iref vcmi vocm vthp vthn colp coln integ fire outp outn
Xbias vdd vss iref vbp vbpc vbnc vbn bias

* Current sunk from colp raises outp, so colp goes to the inverting input
Xota vdd vss coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd vss outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd vss integrator
Xcmp vdd vss outp outn vthp vthn vocm vbn clkc zero zerob load loadb sense senseb cmp cmpb comparator
Xphases vdd vss rst integs strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integ zero zerob load loadb sense senseb phases
Xseq vdd vss clk rst_n cmp rst integs strobe init fire sequencer

* Estimated wiring between the cells, from the floorplan
.include wiring.spice
.include wiring_sequencer.spice
.ends hutin
