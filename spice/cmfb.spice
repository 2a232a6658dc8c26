* Switched-capacitor common-mode feedback

.subckt cmfb vdd vss outp outn vocm vbn vcmfb p1 p1b p1d p1db p2 p2b p2d p2db init initb

* Sense capacitors
XC1P vcmfb outp sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 240 fF, so switch charge and kickback move vcmfb half as far
XC1N vcmfb outn sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* Refresh capacitors
XC2P rbp rap sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ equal to C1, so a step error halves each frame
XC2N rbn ran sky130_fd_pr__cap_mim_m3_1 W=11 L=11

* Refresh in p1, outer plates to vocm
* These open on p1d, after XS2, so their channel charge cannot reach C2's inner plate.
XS1NP rap p1d vocm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 120 fF in 10 ns needs only a few kohm
XS1PP rap p1db vocm vocm sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ well on vocm keeps overdrive at ss_cold
XS1NN ran p1d vocm vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1NP
XS1PN ran p1db vocm vocm sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS1PP

* Refresh in p1, inner plates to vbn
XS2NP rbp p1 vbn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ vbn near 0.77 V leaves about 0.2 V of drive at ss_cold
XS2PP rbp p1b vbn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half for the fast corners, where vbn falls to 0.74 V
XS2NN rbn p1 vbn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2PN rbn p1b vbn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Share in p2, outer plates to the outputs
* C2's part of the output ramp current flows through these switches, so they are kept low and
* nearly equal in resistance from 0.6 to 1.2 V, or the two C2 lag their outputs unequally. They
* open on p2d, after XS4, so their channel charge stays on C2 and is cleared in p1.
XS3NP rap p2d outp vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ about 0.2 kohm at 0.65 V
XS3PP rap p2db outp vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ about 0.75 kohm at 1.15 V, where the NMOS is off
XS3NN ran p2d outn vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ as XS3NP
XS3PN ran p2db outn vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.35 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2 $ as XS3PP

* Share in p2, inner plates to vcmfb
XS4NP rbp p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same size as the p1 switches, so both phases inject alike
XS4PP rbp p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XS4NP
XS4NN rbn p2 vcmfb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS4PN rbn p2b vcmfb vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Start switch and half-size dummy
XSSN vcmfb init vbn vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sets vcmfb to vbn while the sequencer is held in reset
XSSP vcmfb initb vbn vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS half, as in the refresh switches
XSDN vcmfb initb vcmfb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy takes back the start switch's channel charge
XSDP vcmfb init vcmfb vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XSSP

.ends cmfb
