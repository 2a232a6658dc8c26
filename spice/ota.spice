* PMOS-input folded-cascode OTA

.subckt ota vdd vss inp inn outp outn vcmfb vbp vbpc vbnc vbn

* Tail and its cascode
* The column's common-mode charge lowers the inputs by about 0.2 V in integration. Without the
* cascode the tail then ran 5.5 uA high and pulled vbp down through its Cgd, which lifted the
* output common mode at the strobe by about 2 mV.
XMT tails vbp vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=1 nf=50 ad=38.6 as=38.6 pd=307 ps=307 $ 50 bias units, at the units' own Vsd behind XMTC
XMTC tail vbpc tails vdd sky130_fd_pr__pfet_01v8 W=228 L=0.5 nf=16 ad=33 as=33 pd=270 ps=270 $ width of two output cascodes for twice their current, 0.18 V over vdsat at ss_cold with the inputs at 0.4 V

* Input pair, body on the tail so that the threshold does not rise with the source
XMP1 foldp inp tail tail sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=8 ad=13.9 as=13.9 pd=115 ps=115 $ half the tail, about 235 uA, at gm/ID near 7.5 at ss_hot (2.8 uA/um), 1.83 mS in an operating point
XMP2 foldn inn tail tail sky130_fd_pr__pfet_01v8_lvt W=96 L=0.5 nf=8 ad=13.9 as=13.9 pd=115 ps=115 $ 48 um2 for 2.2 mV pair sigma

* Sinks on vbn
XMN1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=7.25 pd=64 ps=64 $ 10 of 20 fingers of 5 um, about 470 uA in all at gm/ID 9 (5.5 uA/um)
XMN2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=7.25 pd=64 ps=64

* Sinks on vcmfb
XMN3 foldn vcmfb vss vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=7.25 pd=64 ps=64 $ half the sinks on vcmfb, so a replica error reaches the output only doubled
XMN4 foldp vcmfb vss vss sky130_fd_pr__nfet_01v8 W=50 L=1 nf=10 ad=7.25 as=7.25 pd=64 ps=64

* NMOS cascodes
XMN5 outp vbnc foldn vss sky130_fd_pr__nfet_01v8 W=44 L=0.5 nf=4 ad=6.38 as=6.38 pd=53 ps=53 $ 250 uA at gm/ID 12 (5.66 uA/um), folding pole near 1.6 GHz
XMN6 outn vbnc foldp vss sky130_fd_pr__nfet_01v8 W=44 L=0.5 nf=4 ad=6.38 as=6.38 pd=53 ps=53

* PMOS cascodes
XMP5 outp vbpc topp vdd sky130_fd_pr__pfet_01v8 W=114 L=0.5 nf=8 ad=16.5 as=16.5 pd=135 ps=135 $ 250 uA at gm/ID 10 (2.2 uA/um), vdsat 0.18 V
XMP6 outn vbpc topn vdd sky130_fd_pr__pfet_01v8 W=114 L=0.5 nf=8 ad=16.5 as=16.5 pd=135 ps=135

* Top sources
XMP3 topp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=25 ad=18.6 as=18.6 pd=159 ps=159 $ 25 bias units, about 235 uA at gm/ID 8, 128 um2 for matching
XMP4 topn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=25 ad=18.6 as=18.6 pd=159 ps=159

* Dummy end fingers, shorted so that LVS drops them
XDI tail tail tail tail sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=4 ad=6.96 as=6.96 pd=49.2 ps=49.2 $ one at each end of both input-pair rows, off with the gate on the tail
XDT vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=20.48 L=1 nf=4 ad=2.97 as=2.97 pd=21.6 ps=21.6 $ ends of the two top-source rows
XDC vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=28.5 L=0.5 nf=2 ad=8.27 as=8.27 pd=58.2 ps=58.2 $ ends of the PMOS cascode row, each on its own island
XDN vss vss vss vss sky130_fd_pr__nfet_01v8 W=22 L=0.5 nf=2 ad=6.38 as=6.38 pd=45.2 ps=45.2 $ ends of the NMOS cascode row, each on its own island
XDS vss vss vss vss sky130_fd_pr__nfet_01v8 W=20 L=1 nf=4 ad=2.9 as=2.9 pd=21.2 ps=21.2 $ ends of the two sink rows
.ends ota
