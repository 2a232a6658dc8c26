* Cascode bias generator

.subckt bias vdd vss iref vbp vbpc vbnc vbn

* Reference diode, 10 uA drawn out of iref by the bench
XMR iref iref vdd vdd sky130_fd_pr__pfet_01v8 W=5.12 L=1 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ 1/25 of a top source, same gm/ID 8

* Mirrors of the reference
XMM1 vbnc iref vdd vdd sky130_fd_pr__pfet_01v8 W=5.12 L=1 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ 10 uA into the vbnc diode
XMM5 vbpn iref vdd vdd sky130_fd_pr__pfet_01v8 W=5.12 L=1 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ 10 uA into the NMOS diode
XMM4 vbpn vbpn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode at gm/ID 9 (5.5 uA/um)
XMM3 vbpc vbpn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA out of the vbpc diode
XMM6 vbp vbpn vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA out of the vbp diode

* Top source gate
XMV vbps vbp vdd vdd sky130_fd_pr__pfet_01v8 W=5.12 L=1 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ 1/25 of a top source, so 250 uA per side
XMVC vbp vbpc vbps vdd sky130_fd_pr__pfet_01v8 W=4.56 L=0.5 nf=1 ad=1.32 as=1.32 pd=9.7 ps=9.7 $ 1/25 of an OTA cascode, so XMV sees the top sources' Vsd

* Sink replica feed, built as a top source so that the ratio alone sets the balance
XMS vbns vbp vdd vdd sky130_fd_pr__pfet_01v8 W=102.4 L=1 nf=20 ad=14.8 as=14.8 pd=125 ps=125 $ 20 bias units, about 190 uA; 102 um2 keeps its share of the common-mode gap near 1 mV
XMSC vbn vbpc vbns vdd sky130_fd_pr__pfet_01v8 W=91.2 L=0.5 nf=8 ad=13.2 as=13.2 pd=108 ps=108 $ 4/5 of an OTA cascode, so XMS sees the top sources' Vsd

* PMOS cascode gate
XMC4 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long diode leaves about 0.3 V across the top sources

* NMOS cascode gate
XMC1 vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 W=1 L=3.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long diode puts the folding nodes near 0.3 V

* Sink and cascode replica
XMC2 vbn vbnc nrs vss sky130_fd_pr__nfet_01v8 W=35.2 L=0.5 nf=4 ad=5.1 as=5.1 pd=42 ps=42 $ 4/5 of an OTA cascode at 4/5 of its current
XMC3 nrs vbn vss vss sky130_fd_pr__nfet_01v8 W=40 L=1 nf=8 ad=5.8 as=5.8 pd=50 ps=50 $ 8 of the sinks' 20 fingers of 5 um, 40 um2 for 0.54 mV

* Dummy end fingers, shorted so that LVS drops them
XDV vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10.24 L=1 nf=2 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ ends of the XMV and XMS row
XDR vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10.24 L=1 nf=2 ad=1.48 as=1.48 pd=10.8 ps=10.8 $ ends of the XMR, XMM1 and XMM5 row
XDM vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ends of the XMM4, XMM3 and XMM6 row
XDS vss vss vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=2 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ ends of the XMC3 row
.ends bias
