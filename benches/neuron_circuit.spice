* Neuron bench circuit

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
XCcal1 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal2 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal3 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
XCcal4 cal 0 sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18
Ical 0 cal PULSE(0 1u 10n 0.1n 0.1n 100n 1)
