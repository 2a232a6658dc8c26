* Fully differential integrator with plate reset

.subckt integrator colp coln outp outn vcmi vocm rsti rstib rsto rstob vdd vss

* Feedback capacitors, top plate on the virtual ground
XCFP colp outp sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5 $ 1.2 pF, beta 0.57 against 0.9 pF of column and OTA input
XCFN coln outn sky130_fd_pr__cap_mim_m3_1 W=24.5 L=24.5

* Input-plate reset to vcmi
XMIP colp rsti vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.3 V of gate drive at ss_cold, 2.1 pF settles in 0.5 ns
XMIN coln rsti vcmi vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDP colp rstib colp vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ half-size dummy takes back the released channel charge
XMDN coln rstib coln vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

* Output-plate reset to vocm
XMONP outp rsto vocm vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=4 ad=4.35 as=4.35 pd=37 ps=37 $ parallel path at tt and ff, where its drive exceeds 0.4 V
XMONN outn rsto vocm vss sky130_fd_pr__nfet_01v8_lvt W=30 L=0.15 nf=4 ad=4.35 as=4.35 pd=37 ps=37
XMOPP outp rstob vocm vocm sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=8 ad=8.7 as=8.7 pd=75 ps=75 $ well on vocm keeps 0.33 V of overdrive at ss_cold, gm Ron near 0.3
XMOPN outn rstob vocm vocm sky130_fd_pr__pfet_01v8_lvt W=60 L=0.35 nf=8 ad=8.7 as=8.7 pd=75 ps=75

* Estimated wiring
Cw1 colp vss 10f
Cw2 coln vss 10f
Cw3 outp vss 20f $ includes the bottom plate of XCFP
Cw4 outn vss 20f
.ends integrator
