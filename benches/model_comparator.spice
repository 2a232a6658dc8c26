HUTIN model bench, comparator alone
* benches/model.py writes the includes after the title line and the searches
* in place of the search line.

* Supply and the clock as the phases block drives it, one decision every 20 ns
Vdd vdd 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 2.45n 100p 100p 2.4n 20n)
Rclk clk_src clk 100

* Inputs and thresholds through 1 kohm and 1 pF
* The integrator's outputs have about 1/(beta gm) of closed-loop output
* impedance, near 1 kohm, and the comparator's kickback only cancels between
* pins driven alike. The preset sources push the first decision low, so
* each trial must flip the latch.
Vinp inpa 0 dc 0.9
Vprep inps inpa PWL(0 -0.025 10n -0.025 10.1n 0)
Vinn inna 0 dc 0.9
Vpren inns inna PWL(0 0.025 10n 0.025 10.1n 0)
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

Xdut vdd 0 inp inn thp thn clk q qb comparator
Cq q 0 5f
Cqb qb 0 5f

.control
set num_threads=1
@SEARCHES@
.endc
.end
