HUTIN output noise in the settle phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/bias.spice
.include $ROOT/spice/ota.spice
.include $ROOT/spice/cmfb.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/phases.spice
.include $ROOT/benches/column.spice
.include $ROOT/spice/wiring.spice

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
Vthp_src vthp_src 0 0.9
Rthp vthp_src vthp 1k
Cthp vthp 0 1p
Vthn_src vthn_src 0 0.9
Rthn vthn_src vthn 1k
Cthn vthn 0 1p
Icell vddc vcell 3.6u
Ipacket vddc vpacket 10u

* Phase inputs held in the settle phase, the strobe rising at 1 ns for the timing run
Vrst rst_src 0 0
Rrst rst_src rst 100
Vinteg integ_src 0 0
Rinteg integ_src integ 100
Vinit init_src 0 0
Rinit init_src init 100
Vstrobe strobe_src 0 PULSE(0 {vdd} 1n 100p 100p 5n 10n)
Rstrobe strobe_src strobe 100

* Blocks wired as in the neuron
Xbias vdd 0 iref vbp vbpc vbnc vbn bias
Xota vdd 0 coln colp outp outn vcmfb vbp vbpc vbnc vbn ota
Xcmfb vdd 0 outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db inits initsb cmfb
Xint colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd 0 integrator
Xcmp vdd 0 outp outn vthp vthn vocm vbn clkc zero zerob load loadb sense senseb cmp cmpb comparator
Xphases vdd 0 rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb phases
Xcolumn colp coln integw vddc 0 vcell vpacket 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 column
Cq cmp 0 5f
Cqb cmpb 0 5f

* Pull cmpb up, since the SR latch holds in reset and the operating point finds it balanced
Rqb cmpb vdd 1meg

* DC loops, open above a few hertz
* The 1 GH inductors resonate with the picofarads near 10 Hz, far below the noise band.
Lfbp outp fbp 1G
Vlsp fbp colp 0.5
Lfbn outn fbn 1G
Vlsn fbn coln 0.5
Ecm cmsrc 0 vol = 'v(vbn) + (v(outp) + v(outn)) / 2 - v(vocm)'
Lcm cmsrc vcmfb 1G

* Differential test current, 1 A into colp and out of coln
Iinj coln colp dc 0 ac 1

* Comparator front end copy in the decision, a zero threshold and the clock high
* The sizes are those of XCSP, XCSN, XPT, XP1, XP2, XL1, XL2, XMT, XM1 and XM2 in the
* comparator, and the post script checks them. The gates float in the decision, so
* 1 Gohm to vocm gives them an operating point.
Vcin cin 0 dc 0 ac 1
Ecinp cinp 0 vol = '0.9 + v(cin) / 2'
Ecinn cinn 0 vol = '0.9 - v(cin) / 2'
XRCP cgp cinp sky130_fd_pr__cap_mim_m3_1 W=14 L=14
XRCN cgn cinn sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Rcgp cgp vocm 1G
Rcgn cgn vocm 1G
XRPT cptail vbn 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XRP1 cpn cgp cptail 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4
XRP2 cpp cgn cptail 0 sky130_fd_pr__nfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4
XRL1 cpn cpn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4
XRL2 cpp cpp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=2 ad=2.32 as=4.64 pd=17.2 ps=34.4
Vcclk cclk 0 {vdd}
Vcxp vdd cxp 0
Vcxn vdd cxn 0
XRT ctail cclk 0 0 sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XR1 cxp cpp ctail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR2 cxn cpn ctail 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Hcxp chp 0 Vcxp 1k
Hcxn chn 0 Vcxn 1k

* Sampling capacitor copy with 1 A in, for its capacitance
XRCS csprobe 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14
Ics 0 csprobe dc 0 ac 1
Rcs csprobe 0 1G

* Comparator gates, floating in the decision
Rgp xcmp.gp vocm 1G
Rgn xcmp.gn vocm 1G

* Temperature probe
Rtemp vdd 0 1G

.control
set num_threads=1

* Operating point
op
let temp_c = @rtemp[temp]
let vout_mv = 1e3 * (v(outp) - v(outn))
let vocm_error_mv = 1e3 * ((v(outp) + v(outn)) / 2 - v(vocm))
let tail_ua = 1e6 * (i(vcxp) + i(vcxn))
print temp_c v(outp) v(outn) v(colp) v(coln) v(vcmfb) v(vbn) v(p2) v(rsti) v(rsto) v(integw) vout_mv vocm_error_mv v(ctail) tail_ua
write noise.raw
set appendwrite

* Integrator gain for Cf, and the share of the output at the comparator's gates
ac dec 10 10k 1meg
write noise.raw v(outp) v(outn) v(cgp) v(cgn) v(csprobe)

* Differential output noise
noise v(outp,outn) Iinj dec 20 100k 100g
setplot noise1
write noise.raw onoise_spectrum

* Comparator front end noise
noise v(chp,chn) Vcin dec 50 100k 100g
setplot noise3
write noise.raw onoise_spectrum inoise_spectrum

* Comparator evaluation window
* Shrink the loop inductors first, since 1 GH stalls the time step at ss_cold, and 1 mH is still open over 3 ns.
alter lfbp = 1m
alter lfbn = 1m
alter lcm = 1m
option noinit
save v(vdd) v(clkc) v(xcmp.lp) v(xcmp.ln)
tran 1p 3n
write noise.raw v(clkc) v(xcmp.lp) v(xcmp.ln) v(vdd)
.endc
.end
