* Synapse column and charge packet

.subckt column colp coln integw vdd vss vcell vpacket wp1 wp2 wp3 wp4 wp5 wp6 wp7 wp8 wn1 wn2 wn3 wn4 wn5 wn6 wn7 wn8 pktp pktn

* Cells on colp, each behind its word-line switch
XCP1 sp1 wp1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 3.6 uA in weak inversion, saturated above 0.1 V
XSP1 fpc integw_far sp1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP2 sp2 wp2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP2 fpc integw_far sp2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP3 sp3 wp3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP3 fpc integw_far sp3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP4 sp4 wp4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP4 fpc integw_far sp4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP5 sp5 wp5 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP5 fpc integw_far sp5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP6 sp6 wp6 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP6 fpc integw_far sp6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP7 sp7 wp7 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP7 fpc integw_far sp7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP8 sp8 wp8 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP8 fpc integw_far sp8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cells on coln
XCN1 sn1 wn1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN1 fnc integw_far sn1 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 sn2 wn2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2 fnc integw_far sn2 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN3 sn3 wn3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN3 fnc integw_far sn3 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN4 sn4 wn4 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN4 fnc integw_far sn4 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN5 sn5 wn5 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN5 fnc integw_far sn5 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN6 sn6 wn6 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN6 fnc integw_far sn6 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN7 sn7 wn7 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN7 fnc integw_far sn7 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN8 sn8 wn8 vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN8 fnc integw_far sn8 vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cell bias reference, 3.6 uA from the bench
XCREFS vcell vdd sref vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the word-line switch
XCREF sref vcell vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Packet cells, 200 uA per side for 2 ns
XKP kp vpacket vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 ad=23.2 as=23.2 pd=194 ps=194 $ 200 uA at gm/ID near 18, saturated with colp at 0.2 V
XKSP fpc pktp_far kp vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=11.6 pd=98 ps=98
XKN kn vpacket vss vss sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=16 ad=23.2 as=23.2 pd=194 ps=194
XKSN fnc pktn_far kn vss sky130_fd_pr__nfet_01v8 W=80 L=0.15 nf=8 ad=11.6 as=11.6 pd=98 ps=98
XKREFS vpacket vdd kref vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1/20 of a packet switch
XKREF kref vpacket vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ 1/20 of a packet cell

* Bench reference bypass
Ccell vcell vss 1p
Cpacket vpacket vss 20p

* Packet switch drivers
XDP1N pktpb pktp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDP1P pktpb pktp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP2N pktp_far pktpb vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XDP2P pktp_far pktpb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XDN1N pktnb pktn vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1P pktnb pktn vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2N pktn_far pktnb vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XDN2P pktn_far pktnb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* Cell-side probes at the far end of each line
* A bench that must know the cells' charge reads these, because the current at
* the near end also carries the wire's share of any move of the virtual ground.
Vcellp fp fpc 0
Vcelln fn fnc 0

* Word line, 0.2 kohm and 50 fF
Rwl integw integw_far 200
Cwl integw_far vss 50f

* Column wire, 0.5 pF per side in five sections
Rp1 colp p1 50
Cp1 p1 vss 100f
Rp2 p1 p2 50
Cp2 p2 vss 100f
Rp3 p2 p3 50
Cp3 p3 vss 100f
Rp4 p3 p4 50
Cp4 p4 vss 100f
Rp5 p4 fp 50
Cp5 fp vss 100f
Rn1 coln n1 50
Cn1 n1 vss 100f
Rn2 n1 n2 50
Cn2 n2 vss 100f
Rn3 n2 n3 50
Cn3 n3 vss 100f
Rn4 n3 n4 50
Cn4 n4 vss 100f
Rn5 n4 fn 50
Cn5 fn vss 100f
.ends column
