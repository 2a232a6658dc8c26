* Switch phase drivers

.subckt phases vdd vss rst integ strobe init rsti rstib rsto rstob p1 p1b p1d p1db p2 p2b p2d p2db clkc inits initsb integw zero zerob load loadb sense senseb

* Input-plate release
XM1N rstn rst vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit inverter for the light internal loads
XM1P rstn rst vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges
XM2N rsti rstn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ light load, two 3 um switch gates
XM2P rsti rstn vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM3N rstib rsti vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ dummies turn on as the switches turn off
XM3P rstib rsti vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Output-plate release, only after rsti has fallen
XM4NA rsonor rst vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4NB rsonor rsti vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM4PA rsos rst vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM4PB rsonor rsti rsos vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4
XM5N rsto1 rsonor vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM5P rsto1 rsonor vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM6N rstob rsto1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 120 um of PMOS switch gate, about 0.2 pF
XM6P rstob rsto1 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6
XM7N rsto rstob vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives 60 um of NMOS switch gate
XM7P rsto rstob vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=1.74 as=1.74 pd=12.6 ps=12.6

* Non-overlapping CMFB phases
XM8NA p1nor rstn vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM8NB p1nor p2d vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM8PA p1s rstn vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4
XM8PB p1nor p2d p1s vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM9N p1b p1nor vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM9P p1b p1nor vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM10N p1 p1b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM10P p1 p1b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM11NA p2nor rst vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM11NB p2nor p1d vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM11PA p2s rst vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4
XM11PB p2nor p1d p2s vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM12N p2b p2nor vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM12P p2b p2nor vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM13N p2 p2b vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM13P p2 p2b vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Late copies for the CMFB's outer-plate switches
* The outer plates are released two gate delays after the inner plates, and each phase starts
* only after the other's late copy has fallen, so no two switches on a plate are on together.
XM32N p1db p1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ four 2 um switch gates, as p1
XM32P p1db p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges
XM33N p1d p1db vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit inverter for the light internal loads
XM33P p1d p1db vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges
XM34N p2db p2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of XM34P
XM34P p2db p2 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 24 um of PMOS switch gate, about 70 fF
XM35N p2d p2db vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 16 um of NMOS switch gate and the p1 gates
XM35P p2d p2db vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XM35N

* Comparator clock
XM14N strobeb strobe vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives the wide clkc stage
XM14P strobeb strobe vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=12.6 $ twice the NMOS for about equal edges
XM15N clkc strobeb vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2 $ clkc falls in about 0.1 ns on the 12 um tail switch
XM15P clkc strobeb vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=4 ad=2.32 as=3.48 pd=18.3 ps=27.5 $ twice the NMOS; the rising edge starts the evaluation

* Start switch drive
XM16N initsb init vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM16P initsb init vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM17N inits initsb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM17P inits initsb vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* Word-line enable, only after rsti has fallen
XM18N integb integ vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM18P integb integ vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM19NA wlnor integb vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM19NB wlnor rsti vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM19PA wls integb vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4
XM19PB wlnor rsti wls vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4
XM20N wlb wlnor vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XM20P wlb wlnor vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XM21N integw wlb vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ word lines of 16 cells and their wire
XM21P integw wlb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Comparator decision phase, from the end of integ to the next rsti
* rsti falls two gates after rst, by which time integ has risen, so the NOR
* cannot glitch high at the start of integration.
XM22NA decide integ vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM22NB decide rsti vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM22PA decs integ vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM22PB decide rsti decs vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width

* Gate zeroing, released first
XM23N zero decide vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ two 2 um switch gates and the next stages
XM23P zero decide vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges
XM24N zerob zero vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit inverter for the light internal loads
XM24P zerob zero vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges

* Outer plates on the threshold, opened after the gates
XM25NA loadnor decide vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM25NB loadnor sense vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM25PA loads decide vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM25PB loadnor sense loads vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM26N loadd loadnor vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ one more stage, so the PMOS half opens after zerob has risen
XM26P loadd loadnor vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges
XM27N load loadd vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit inverter for the light internal loads
XM27P load loadd vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges
XM28N loadb load vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ unit inverter for the light internal loads
XM28P loadb load vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS for about equal edges

* Outer plates on the outputs, only once the threshold side is open
XM29NA sensenor zero vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM29NB sensenor load vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR input at the unit width
XM29PA senses zero vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM29PB sensenor load senses vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ series pair at twice the inverter width
XM30N senseb sensenor vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ two 4 um switch gates
XM30P senseb sensenor vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ twice the NMOS for about equal edges
XM31N sense senseb vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ as XM30N
XM31P sense senseb vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.97 as=0.97 pd=7.4 ps=7.4 $ twice the NMOS for about equal edges

.ends phases
