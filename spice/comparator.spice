* StrongARM comparator with threshold pair

.subckt comparator vdd vss inp inn thp thn clk q qb

* tail switch
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=24 L=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 27 ohm on: tail at 25 mV under 0.75 mA, so 0.615 V gates still conduct at ss_cold

* input pair on inp/inn and threshold pair on thp/thn, summed in xp and xn
XM1 xp inp tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 18 um2: sigma(dVt) 1.82 mV a pair, 2.57 mV for both; gm/ID 4.5, 180 uA at 0.9 V
XM2 xn inn tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM1
XM3 xn thp tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ equal to XM1 so the flip is exact at any vth with equal common modes
XM4 xp thn tail vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as XM3

* Kickback cancellation. As the tail falls, each input device draws the charge of its
* channel from its gate, in proportion to its own gate drive, so a large output or threshold
* is pulled in by an amount that depends on its source impedance, and the flip moved 15 to 36 mV
* from the threshold near full scale. Each input carries a dummy whose channel, held by dclk
* at 0 V until then, collapses a buffer delay later and gives the charge back.
XD1 dclk inp dclk vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5/6 of XM1: the dummy's whole channel against the input device's saturated one, trimmed in running frames at tt
XD2 dclk inn dclk vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XD1
XD3 dclk thp dclk vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XD1, so the threshold pins see the same load as the outputs
XD4 dclk thn dclk vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ as XD1

* dummy drive, two inverters behind clk
XDB1 dclkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=8.58 $ small first stage keeps the load on clk low
XDB2 dclkb clk vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of XDB1 for about equal edges
XDB3 dclk dclkb vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=0.15 nf=6 ad=3.48 as=4.64 pd=27.5 ps=36.6 $ about 0.5 pF of dummy channel, rises about 0.1 ns after the tail falls
XDB4 dclk dclkb vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=3 ad=2.32 as=2.32 pd=18.3 ps=18.3 $ half of XDB3, pulls the dummies low again in reset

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
CWD dclk vss 5f $ estimated wiring, four dummies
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
