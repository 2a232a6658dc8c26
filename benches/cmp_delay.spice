HUTIN strobe to cmp delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/phases.spice

* Supply
Vdd vdd 0 {vdd}
Vocm vocm 0 0.9
Iref iref 0 10u
Xbias vdd 0 iref vbp vbpc vbnc vbn bias

* Clock and reset, 100 ps edges through 100 ohm
* rst_n rises at 12.5 ns, so the frames start at 20 ns and the strobe opens
* on the falling clock edges at 57.5, 97.5, 137.5, 177.5 and 217.5 ns.
Vclk clk_src 0 PULSE(0 {vdd} 0 100p 100p 2.4n 5n)
Rclk clk_src clk 100
Vrstn rstn_src 0 PWL(0 0 12.5n 0 12.6n {vdd})
Rrstn rstn_src rst_n 100

* Comparator inputs, one level a frame, moved in the reset phase
* Frames: +20 mV sets cmp high, then -1 mV, +1 mV, -0.6 V and +0.6 V, so that
* every later strobe flips cmp.
.param d1=20m d2=-1m d3=1m d4=-0.6 d5=0.6
Vinp inps 0 PWL(0 {0.9+d1/2} 65n {0.9+d1/2} 65.1n {0.9+d2/2} 105n {0.9+d2/2} 105.1n {0.9+d3/2}
+ 145n {0.9+d3/2} 145.1n {0.9+d4/2} 185n {0.9+d4/2} 185.1n {0.9+d5/2})
Vinn inns 0 PWL(0 {0.9-d1/2} 65n {0.9-d1/2} 65.1n {0.9-d2/2} 105n {0.9-d2/2} 105.1n {0.9-d3/2}
+ 145n {0.9-d3/2} 145.1n {0.9-d4/2} 185n {0.9-d4/2} 185.1n {0.9-d5/2})
Vth ths 0 0.9

* Drive every comparator input through 1 kohm and 1 pF, as the neuron bench drives the threshold pins
Rinp inps inp 1k
Rinn inns inn 1k
Rthp ths thp 1k
Rthn ths thn 1k
Cinp inp 0 1p
Cinn inn 0 1p
Cthp thp 0 1p
Cthn thn 0 1p

* Sequencer, phases and comparator as wired in the neuron
* The OpenROAD flow places a port buffer on every output of the sequencer, so
* the strobe passes the same buffer here on its way to the phases block.
Xseq vdd 0 clk rst_n cmp rst integ strobe_core init fire sequencer
Xport strobe_core 0 0 vdd vdd strobe sky130_fd_sc_hd__clkdlybuf4s15_1
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Xcmp vdd 0 inp inn thp thn vocm vbn clkc zero zerob load loadb sense senseb cmp cmpb comparator
Cwire cmp 0 5f $ estimated wiring from the latch to the sequencer's input buffer
Cfire fire 0 5f

.control
set num_threads=1
save v(clk) v(strobe) v(clkc) v(cmp) v(vdd)

tran 20p 225n 0 50p
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* Check the first decision, which the later strobes flip
meas tran cmp_first find v(cmp) at=95n
let first_high = cmp_first gt half
echo "first_decision_high = $&first_high"

* Measure the strobe and cmp delays from each falling clock edge that opens the strobe
meas tran strobe_small_neg trig v(clk) val=$&half fall=1 td=95n targ v(strobe) val=$&half rise=1 td=95n
meas tran small_neg trig v(clk) val=$&half fall=1 td=95n targ v(cmp) val=$&half fall=1 td=95n
meas tran small_pos trig v(clk) val=$&half fall=1 td=135n targ v(cmp) val=$&half rise=1 td=135n
meas tran large_neg trig v(clk) val=$&half fall=1 td=175n targ v(cmp) val=$&half fall=1 td=175n
meas tran large_pos trig v(clk) val=$&half fall=1 td=215n targ v(cmp) val=$&half rise=1 td=215n

* Measure the cmp edges, 10 to 90%
meas tran fall_small trig v(cmp) val=$&high fall=1 td=95n targ v(cmp) val=$&low fall=1 td=95n
meas tran rise_small trig v(cmp) val=$&low rise=1 td=135n targ v(cmp) val=$&high rise=1 td=135n
meas tran fall_large trig v(cmp) val=$&high fall=1 td=175n targ v(cmp) val=$&low fall=1 td=175n
meas tran rise_large trig v(cmp) val=$&low rise=1 td=215n targ v(cmp) val=$&high rise=1 td=215n

* Report the worst decision at 1 mV and the fastest of all
let strobe_delay_ns = strobe_small_neg*1e9
let cmp_delay_neg_ns = small_neg*1e9
let cmp_delay_pos_ns = small_pos*1e9
let delays = vector(4)
let delays[0] = small_neg*1e9
let delays[1] = small_pos*1e9
let delays[2] = large_neg*1e9
let delays[3] = large_pos*1e9
let cmp_delay_ns = vecmax(delays[0,1])
let cmp_delay_fastest_ns = vecmin(delays)
let edges = vector(4)
let edges[0] = fall_small*1e9
let edges[1] = rise_small*1e9
let edges[2] = fall_large*1e9
let edges[3] = rise_large*1e9
let cmp_transition_ns = vecmax(edges[0,1])
let cmp_transition_fastest_ns = vecmin(edges)
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "cmp_delay_neg_ns = $&cmp_delay_neg_ns"
echo "cmp_delay_pos_ns = $&cmp_delay_pos_ns"
echo "cmp_delay_ns = $&cmp_delay_ns"
echo "cmp_delay_fastest_ns = $&cmp_delay_fastest_ns"
echo "cmp_transition_ns = $&cmp_transition_ns"
echo "cmp_transition_fastest_ns = $&cmp_transition_fastest_ns"
.endc
.end
