* StrongARM comparator check
.param vdd=1.8
.temp 27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/bias.spice
.include ../spice/phases.spice
.include ../spice/comparator.spice
.options method=gear reltol=1e-4

* Supplies, the comparator's own, and the bias
vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}
iref iref 0 10u
vocm vocm 0 0.9
xbias vdd 0 iref vbp vbpc vbnc vbn bias

* Frame phases as the sequencer times them, 100 ps edges through 100 ohm
vrst rsts 0 PULSE(0 {vdd} 0 0.1n 0.1n 9.9n 40n)
rrst rsts rst 100
vint ints 0 PULSE(0 {vdd} 10n 0.1n 0.1n 24.9n 40n)
rint ints integ 100
vstb stbs 0 PULSE(0 {vdd} 37.5n 0.1n 0.1n 2.4n 40n)
rstb stbs strobe 100
vini init 0 0
xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases

* Frames: 0 sets q low, 1 and 2 take the delay at +2 and -2 mV, 3 to 8 are the fixed cases
* (vth +0.3 V, -0.57 V and +0.57 V, input 5 mV above then below). Levels move 2 ns into each frame.
.param d1=2m d2=-2m
.param t3=0.3 i3=0.305 t4=0.3 i4=0.295
.param t5=-0.57 i5=-0.565 t6=-0.57 i6=-0.575
.param t7=0.57 i7=0.575 t8=0.57 i8=0.565
vinp inps 0 dc 0 ac 0 PWL(0 0.89 42n 0.89 42.1n {0.9+d1/2} 82n {0.9+d1/2} 82.1n {0.9+d2/2}
+ 122n {0.9+d2/2} 122.1n {0.9+i3/2} 162n {0.9+i3/2} 162.1n {0.9+i4/2} 202n {0.9+i4/2} 202.1n {0.9+i5/2}
+ 242n {0.9+i5/2} 242.1n {0.9+i6/2} 282n {0.9+i6/2} 282.1n {0.9+i7/2} 322n {0.9+i7/2} 322.1n {0.9+i8/2})
vinn inns 0 dc 0 ac 0 PWL(0 0.91 42n 0.91 42.1n {0.9-d1/2} 82n {0.9-d1/2} 82.1n {0.9-d2/2}
+ 122n {0.9-d2/2} 122.1n {0.9-i3/2} 162n {0.9-i3/2} 162.1n {0.9-i4/2} 202n {0.9-i4/2} 202.1n {0.9-i5/2}
+ 242n {0.9-i5/2} 242.1n {0.9-i6/2} 282n {0.9-i6/2} 282.1n {0.9-i7/2} 322n {0.9-i7/2} 322.1n {0.9-i8/2})
vthp thps 0 dc 0 ac 0 PWL(0 0.9 122n 0.9 122.1n {0.9+t3/2} 162n {0.9+t3/2} 162.1n {0.9+t4/2} 202n {0.9+t4/2} 202.1n {0.9+t5/2}
+ 242n {0.9+t5/2} 242.1n {0.9+t6/2} 282n {0.9+t6/2} 282.1n {0.9+t7/2} 322n {0.9+t7/2} 322.1n {0.9+t8/2})
vthn thns 0 dc 0 ac 0 PWL(0 0.9 122n 0.9 122.1n {0.9-t3/2} 162n {0.9-t3/2} 162.1n {0.9-t4/2} 202n {0.9-t4/2} 202.1n {0.9-t5/2}
+ 242n {0.9-t5/2} 242.1n {0.9-t6/2} 282n {0.9-t6/2} 282.1n {0.9-t7/2} 322n {0.9-t7/2} 322.1n {0.9-t8/2})

* Inputs and thresholds through 1 kohm and 1 pF, about the integrator's output
rinp inps inp 1k
rinn inns inn 1k
rthp thps thp 1k
rthn thns thn 1k
cinp inp 0 1p
cinn inn 0 1p
cthp thp 0 1p
cthn thn 0 1p

* Device under test and the flip-flop load
xdut vddcmp 0 inp inn thp thn vocm vbn clkc zero zerob load loadb sense senseb q qb comparator
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
tran 20p 372n 0 100p
let half = 0.5*v(vdd)[0]
let tran_end_ns = time[length(time) - 1]*1e9
echo "tran_end_ns = $&tran_end_ns"

* Measure decision delay and supply current
meas tran m_tpos trig v(clkc) val=$&half rise=2 targ v(q) val=$&half rise=1 td=40n
meas tran m_tneg trig v(clkc) val=$&half rise=3 targ v(q) val=$&half fall=1 td=80n
meas tran m_iavg avg i(vddcmp) from=40n to=120n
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
.endc
.end
