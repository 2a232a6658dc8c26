* StrongARM comparator check
.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/comparator.spice
.options method=gear reltol=1e-4

* supply and clock
vdd vdd 0 {vdd}
vclk clks 0 PULSE(0 {vdd} 37.45n 100p 100p 2.4n 40n)
rclk clks clk 200

* Frames: 0 sets q low, 1 and 2 take the delay at +2 and -2 mV, 3 to 8 are the fixed cases
* (vth +0.3 V, -0.57 V and +0.57 V, input 5 mV above then below). Levels move at 2 ns into each frame.
.param d1=2m d2=-2m
.param t3=0.3 i3=0.305 t4=0.3 i4=0.295
.param t5=-0.57 i5=-0.565 t6=-0.57 i6=-0.575
.param t7=0.57 i7=0.575 t8=0.57 i8=0.565
vinp inps 0 dc 0 ac 0 PWL(0 0.899 42n 0.899 42.1n {0.9+d1/2} 82n {0.9+d1/2} 82.1n {0.9+d2/2}
+ 122n {0.9+d2/2} 122.1n {0.9+i3/2} 162n {0.9+i3/2} 162.1n {0.9+i4/2} 202n {0.9+i4/2} 202.1n {0.9+i5/2}
+ 242n {0.9+i5/2} 242.1n {0.9+i6/2} 282n {0.9+i6/2} 282.1n {0.9+i7/2} 322n {0.9+i7/2} 322.1n {0.9+i8/2})
vinn inns 0 dc 0 ac 0 PWL(0 0.901 42n 0.901 42.1n {0.9-d1/2} 82n {0.9-d1/2} 82.1n {0.9-d2/2}
+ 122n {0.9-d2/2} 122.1n {0.9-i3/2} 162n {0.9-i3/2} 162.1n {0.9-i4/2} 202n {0.9-i4/2} 202.1n {0.9-i5/2}
+ 242n {0.9-i5/2} 242.1n {0.9-i6/2} 282n {0.9-i6/2} 282.1n {0.9-i7/2} 322n {0.9-i7/2} 322.1n {0.9-i8/2})
vthp thps 0 dc 0 ac 0 PWL(0 0.9 122n 0.9 122.1n {0.9+t3/2} 162n {0.9+t3/2} 162.1n {0.9+t4/2} 202n {0.9+t4/2} 202.1n {0.9+t5/2}
+ 242n {0.9+t5/2} 242.1n {0.9+t6/2} 282n {0.9+t6/2} 282.1n {0.9+t7/2} 322n {0.9+t7/2} 322.1n {0.9+t8/2})
vthn thns 0 dc 0 ac 0 PWL(0 0.9 122n 0.9 122.1n {0.9-t3/2} 162n {0.9-t3/2} 162.1n {0.9-t4/2} 202n {0.9-t4/2} 202.1n {0.9-t5/2}
+ 242n {0.9-t5/2} 242.1n {0.9-t6/2} 282n {0.9-t6/2} 282.1n {0.9-t7/2} 322n {0.9-t7/2} 322.1n {0.9-t8/2})
rinp inps inp 1k
rinn inns inn 1k
rthp thps thp 1k
rthn thns thn 1k

* device under test and the flip-flop load
xdut vdd 0 inp inn thp thn clk q qb comparator
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1

* Run the frames. The time step is left free because a 20 ps maximum step
* stopped the run at clock breakpoints with a time step too small.
tran 10p 372n
let half = 0.5*v(vdd)[0]
let tran_end_ns = time[length(time) - 1]*1e9
echo "tran_end_ns = $&tran_end_ns"

* Measure decision delay and supply current
meas tran m_tpos trig v(clk) val=$&half rise=2 targ v(q) val=$&half rise=1 td=40n
meas tran m_tneg trig v(clk) val=$&half rise=3 targ v(q) val=$&half fall=1 td=80n
meas tran m_iavg avg i(vdd) from=40n to=80n
let delay_pos_ns = m_tpos*1e9
let delay_neg_ns = m_tneg*1e9
let idd_ma = -m_iavg*1e3

* Read q 10 ns into the reset phase after each fixed case
meas tran m_q3 find v(q) at=170n
meas tran m_q4 find v(q) at=210n
meas tran m_q5 find v(q) at=250n
meas tran m_q6 find v(q) at=290n
meas tran m_q7 find v(q) at=330n
meas tran m_q8 find v(q) at=370n
meas tran m_qb8 find v(qb) at=370n
let wrong = (m_q3 lt half) + (m_q4 gt half) + (m_q5 lt half) + (m_q6 gt half) + (m_q7 lt half) + (m_q8 gt half)
let complement_error_v = abs(m_q8 + m_qb8 - 2*half)
echo "delay_pos_ns = $&delay_pos_ns"
echo "delay_neg_ns = $&delay_neg_ns"
echo "idd_ma = $&idd_ma"
echo "q_p300_above = $&m_q3"
echo "q_p300_below = $&m_q4"
echo "q_m570_above = $&m_q5"
echo "q_m570_below = $&m_q6"
echo "q_p570_above = $&m_q7"
echo "q_p570_below = $&m_q8"
echo "wrong_decisions = $&wrong"
echo "complement_error_v = $&complement_error_v"

* Measure input capacitance in the reset state, every input at 0.9 V
alter vinp dc = 0.9
alter vinn dc = 0.9
alter vthp dc = 0.9
alter vthn dc = 0.9
alter vinp acmag = 1
ac lin 1 10meg 10meg
let cin_inp_ff = 1e15*imag((v(inps) - v(inp))/1k/v(inp))/(2*pi*10e6)
echo "cin_inp_ff = $&cin_inp_ff"
alter vinp acmag = 0
alter vthp acmag = 1
ac lin 1 10meg 10meg
let cin_thp_ff = 1e15*imag((v(thps) - v(thp))/1k/v(thp))/(2*pi*10e6)
echo "cin_thp_ff = $&cin_thp_ff"

.endc
.end
