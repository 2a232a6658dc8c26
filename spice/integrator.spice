* Fully differential integrator with plate reset

.subckt integrator colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd vss

* Feedback capacitors, four units a side in a common-centroid array (ABBA over BAAB), top plate on the virtual ground
XCFP1 colp outp sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ four units of 12.18 um make 1.216 pF, the 1.215 pF of one 24.5 um plate; beta 0.57 against 0.9 pF of column and OTA input
XCFP2 colp outp sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCFP1
XCFP3 colp outp sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCFP1
XCFP4 colp outp sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCFP1
XCFN1 coln outn sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCFP1
XCFN2 coln outn sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCFP1
XCFN3 coln outn sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCFP1
XCFN4 coln outn sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCFP1

* Dummy ring round the array, both plates on vss so that LVS drops them
XCD1 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ same unit as Cf, so every matched unit has a unit on each side under an oxide gradient
XCD2 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD3 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD4 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD5 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD6 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD7 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD8 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD9 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD10 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD11 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD12 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD13 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD14 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD15 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1
XCD16 vss vss sky130_fd_pr__cap_mim_m3_1 W=12.18 L=12.18 $ as XCD1

* Input-plate reset to vcmi
XMIP colp rsti vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.3 V of gate drive at ss_cold, 2.1 pF settles in 0.5 ns
XMIN coln rsti vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XMIP
XMDP colp rstib colp vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half-size dummy takes back the released channel charge
XMDN coln rstib coln vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ as XMDP

* Output-plate reset to vocm
XMONP outp rsto vocm vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=4 ad=4.35 as=4.35 pd=37 ps=37 $ parallel path at tt and ff, where its drive exceeds 0.4 V
XMONN outn rsto vocm vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=4 ad=4.35 as=4.35 pd=37 ps=37 $ as XMONP
XMOPP outp rstob vocm vocm sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=8 ad=8.7 as=8.7 pd=75 ps=75 $ well on vocm keeps 0.33 V of overdrive at ss_cold, gm Ron near 0.3
XMOPN outn rstob vocm vocm sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=8 ad=8.7 as=8.7 pd=75 ps=75 $ as XMOPP

* vdd reaches no device: the layout carries it as a lone met2 bus under the array
.ends integrator
