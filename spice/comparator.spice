* StrongARM comparator with capacitive threshold subtraction

.subckt comparator vdd vss inp inn thp thn vocm vbn clk zero zerob load loadb sense senseb q qb

* Sampling capacitors, top plate on the gates
XCSP gp ap sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 0.4 pF against about 0.07 pF of preamplifier gate, so the gates see 0.85 of the output; 0.16 mV rms of kT/C at the output (noise, tt)
XCSN gn an sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ as XCSP

* Outer plates on the threshold pins through reset and integration
* The plates leave the outputs when the next reset starts, so a threshold
* driver has the 35 ns of reset and integration to recover from the charge.
XLNP ap load thp vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.4 pF in 35 ns needs only tens of kohm
XLPP ap loadb thp vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the upper half of the threshold range
XLNN an load thn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XLNP
XLPN an loadb thn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XLPP

* Outer plates on the integrator outputs in the decision
XSNP ap sense inp vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ moves 0.1 pF in series within 2.5 ns at ss_cold
XSPP ap senseb inp vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSNP, for outputs above 0.9 V
XSNN an sense inn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSNP
XSPN an senseb inn vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XSPP

* Gates held at vocm until the decision
* These open first, with the gates at a fixed level, so their charge is the
* same on both sides and moves only the common mode.
XZNP gp zero vocm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.55 pF to within 0.1 mV in 35 ns at ss_cold
XZPP gp zerob vocm vocm sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well on vocm keeps overdrive at ss_cold
XZNN gn zero vocm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XZNP
XZPN gn zerob vocm vocm sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XZPP

* Preamplifier
* The StrongARM's input devices draw their channel charge at the strobe. Fed
* straight from the sampling capacitors, each gate got it back through its own
* output switch, whose resistance follows the output level, so the flip moved
* with the threshold. The preamplifier's outputs are equal at the flip and
* take the kick alike.
XPT ptail vbn vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2 $ two of the OTA's 5 um sink fingers, about 50 uA of the comparator's 60.8 uA (comparator_check, tt)
XP1 pn gp ptail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4 $ 16 um2: sigma(dVt) 1.9 mV; gm/ID near 20 for gain; the comparator's offset is 4.5 mV sigma at the output (mismatch) and its noise 0.51 mV rms (noise), both tt
XP2 pp gn ptail vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4 $ as XP1
XL1 pn pn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4 $ low threshold keeps the outputs at 0.9 to 1.3 V over the corners; gain near 1.9
XL2 pp pp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4 $ 16 um2, 2.1 mV through the gain

* Tail switch
XMT tail clk vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 54 ohm on: tail at 25 mV under 0.4 mA

* Input pair
XM1 xp pp tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8 um2: sigma(dVt) 2.7 mV, 1.7 mV at the output through the preamplifier and the capacitors
XM2 xn pn tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM1

* Cross-coupled latch
XM5 lp ln xp vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4.8 um2: 1.8 mV, referred to the input by 0.37, 0.68 mV
XM6 ln lp xn vss sky130_fd_pr__nfet_01v8 W=16 L=0.3 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XM5
XM7 lp ln vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low threshold for fast regeneration at 1.7 V; 5.4 mV, referred by 0.03
XM8 ln lp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XM7

* Precharge
XM9 lp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ smallest load on lp; lp back within 5% of vdd 1.6 ns into reset at ss_cold
XM10 ln clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM9
XM11 xp clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 15 mV, referred by 0.025 through the xp overshoot, 0.4 mV
XM12 xn clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM11

* Buffer lp and ln before the SR latch
* A NAND input loads its node by an amount that depends on the latch state,
* which put a few mV of memory on the decision.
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

* Dummy fingers, shorted so that LVS drops them
XDP vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ three of the pair's fingers, at the ends and in the middle of its row so that every drain strip faces one
XDL vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=3 ad=6.96 as=6.96 pd=49.7 ps=49.7 $ as XDP, in the load row
XDM vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2 $ two of XM1's fingers, one at each end of its row

.ends comparator
