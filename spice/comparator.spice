* StrongARM comparator with threshold pair

.subckt comparator vdd vss inp inn thp thn clk q qb

* tail switch and tail precharge
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 27 ohm on: tail at 25 mV under 0.75 mA, so 0.615 V gates still conduct at ss_cold
XMS tail clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail at vdd in reset keeps the pairs off: 25.6 fF per input instead of 32 at ss_hot

* input pair on inp/inn and threshold pair on thp/thn, summed in xp and xn
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 18 um2: sigma(dVt) 1.82 mV a pair, 2.57 mV for both; gm/ID 4.5, 180 uA at 0.9 V
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM1
XM3 xn thp tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to XM1 so the flip is exact at any vth with equal common modes
XM4 xp thn tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM3

* cross-coupled latch
XM5 lp ln xp vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4.8 um2: 1.8 mV, referred to the input by 0.37, 0.68 mV
XM6 ln lp xn vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XM5
XM7 lp ln vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for fast regeneration at 1.7 V; 5.4 mV, referred by 0.03
XM8 ln lp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM7

* precharge
XM9 lp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest load on lp; lp back within 5% of vdd 1.6 ns into reset at ss_cold; referred under 0.1 mV
XM10 ln clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM9
XM11 xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 mV, referred by 0.025 through the xp overshoot, 0.4 mV
XM12 xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM11

* Buffer lp and ln before the SR latch. A NAND input loads its node by an amount that
* depends on the latch state, which put a few mV of memory on the decision.
XM21 mp lp vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ trip 0.78 to 0.87 V, 120 mV or more below the losing node's dip at 2 mV
XM22 mp lp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with XM21
XM23 mn ln vdd vdd sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ as XM21
XM24 mn ln vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM22
XM25 sp mp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two NAND gates, about 3 fF
XM26 sp mp vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with XM25
XM27 sn mn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM25
XM28 sn mn vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as XM26

* NAND SR latch, set by sp low and reset by sn low
XM13 q sp vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lifts 5 fF of flip-flop load in under 0.1 ns
XM14 q qb vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM13
XM15 q sp sq vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two in series match the pull-up
XM16 sq qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM15
XM17 qb sn vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM13
XM18 qb q vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM13
XM19 qb sn sqb vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM15
XM20 sqb q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM15

* estimated wiring
CWT tail vss 5f $ estimated wiring, four sources and two drains
CWXP xp vss 3f $ estimated wiring
CWXN xn vss 3f $ estimated wiring
CWLP lp vss 3f $ estimated wiring
CWLN ln vss 3f $ estimated wiring
CWMP mp vss 1f $ estimated wiring
CWMN mn vss 1f $ estimated wiring
CWSP sp vss 1f $ estimated wiring
CWSN sn vss 1f $ estimated wiring
CWSQ sq vss 1f $ estimated wiring
CWSQB sqb vss 1f $ estimated wiring

.ends comparator
