Sequencer gate netlist on the kit's transistor cells

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/sequencer/sequencer.spice

* Supply
Vdd vdd 0 1.8
Vss vss 0 0

* Clock, 200 MHz with rising edges at 2.5 ns + k 5 ns
Vclk clk_source 0 PULSE(0 1.8 2.45n 100p 100p 2.4n 5n)
Rclk clk_source clk 100

* Release rst_n at 61.25 ns, between the falling edge at 60 ns and the rising edge at 62.5 ns
* The synchroniser then starts frame 0 on the rising edge at 67.5 ns.
Vrst rst_n_source 0 PWL(0 0 61.2n 0 61.3n 1.8)
Rrst rst_n_source rst_n 100

* Set the decisions 1 0 1 0 for frames 0 to 3
* cmp is high from the start, and each later decision is set 1 ns after its strobe rises.
Vcmp cmp_source 0 PWL(0 1.8 145.95n 1.8 146.05n 0 185.95n 0 186.05n 1.8 225.95n 1.8 226.05n 0)
Rcmp cmp_source cmp 100

* Sequencer and output loads
Xsequencer vdd vss clk rst_n cmp rst integ strobe init fire sequencer
Crst rst 0 10f
Cinteg integ 0 10f
Cstrobe strobe 0 10f
Cinit init 0 10f
Cfire fire 0 10f

* Frame starts
.meas tran frame0 WHEN v(clk)=0.9 RISE=1 TD=65n
.meas tran frame1 WHEN v(clk)=0.9 RISE=1 TD=105n
.meas tran frame_period_ns param='(frame1-frame0)*1e9'
.meas tran init_fall WHEN v(init)=0.9 FALL=1
.meas tran init_fall_ns param='(init_fall-frame0)*1e9'

* Output edges in frame 1
* The search for rst rise starts just before frame 1, and the other searches start
* after it, because the strobe of frame 0 falls a gate delay after frame 1 begins.
.meas tran rst_rise WHEN v(rst)=0.9 RISE=1 TD=106n
.meas tran rst_fall WHEN v(rst)=0.9 FALL=1 TD=110n
.meas tran integ_rise WHEN v(integ)=0.9 RISE=1 TD=110n
.meas tran integ_fall WHEN v(integ)=0.9 FALL=1 TD=110n
.meas tran strobe_rise WHEN v(strobe)=0.9 RISE=1 TD=110n
.meas tran strobe_fall WHEN v(strobe)=0.9 FALL=1 TD=110n
.meas tran fire_fall WHEN v(fire)=0.9 FALL=1 TD=110n
.meas tran rst_rise_ns param='(rst_rise-frame1)*1e9'
.meas tran rst_fall_ns param='(rst_fall-frame1)*1e9'
.meas tran integ_rise_ns param='(integ_rise-frame1)*1e9'
.meas tran integ_fall_ns param='(integ_fall-frame1)*1e9'
.meas tran strobe_rise_ns param='(strobe_rise-frame1)*1e9'
.meas tran strobe_fall_ns param='(strobe_fall-frame1)*1e9'
.meas tran fire_fall_ns param='(fire_fall-frame1)*1e9'

* Fire in frames 0 to 2, read in tick 4
.meas tran fire_frame0 FIND v(fire) AT=87.5n
.meas tran fire_frame1 FIND v(fire) AT=127.5n
.meas tran fire_frame2 FIND v(fire) AT=167.5n

* Supply current over frame 1
.meas tran idd_frame1 AVG i(Vdd) FROM=107.5n TO=147.5n
.meas tran idd_ua param='-idd_frame1*1e6'

.option noinit

.control
set num_threads=1
save v(clk) v(rst_n) v(cmp) v(rst) v(integ) v(strobe) v(init) v(fire) i(Vdd)
tran 10p 240n 0 50p
rusage time
quit
.endc

.end
