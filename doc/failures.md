# Design failures

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that showed them.

## OTA output polarity inverted

The first integrator transient (scratch deck, tt) railed its differential output at -1.67 V while colp fell to -0.08 V. Each input device drained into the folding node under its own output, so a rising inp pulled outp down and the integrator loop had positive feedback. The pair's drains were exchanged so that inp feeds the fold under outn.

## Reference diode shared between two ports

The bias block has iref and vbp as separate ports, but the first cut drew both from one diode node, and vbp floated. A short between two ports needs an element, so vbp now comes from its own diode (XMV), fed from the reference through one NMOS mirror.

## PMOS cascode gate too low

With a W=1 L=4 diode, vbpc sat near 0.06 V and the top-source drains at 1.31 V (tt), which leaves the PMOS cascodes no headroom at a 1.2 V output. The diode is now W=2 L=1.5, which puts the top-source drains at 1.42 to 1.61 V over the corners.

## Output branches short of current

With outputs held at 0.9 V, the OTA sank 21 uA more per side than it sourced (tt). The vbp diode worked at 1.23 V of Vsd while the top sources worked at 0.49 V, so channel-length modulation set them apart. A cascode (XMVC) now holds the reference device at the top sources' Vsd.

## Output common mode 20 to 33 mV below vocm

The loop bench's operating point check stopped at tt, ss_cold and ss_hot. vbn came from a replica whose 5 um fingers ran about 6% denser than the sinks' 7 um fingers, the replica's own mirror lost another 5%, and the top sources ran 7% short through narrower fingers. The 30% share of the sinks on vcmfb multiplies any such error by about three at the output. The replica is now fed from vbp through a cascode on vbpc, exactly as a top source is, every PMOS uses the 5.12 um bias unit, the sinks and the replica share 5 um fingers, and the tail is 48 units rather than 50 because its 0.8 V of Vsd makes it run 4% high. The per-side imbalance is now within 3.6 uA at every corner and the loop bench's operating point within 4.1 mV of vocm.

## Packet charge leaking after the switch opened

The settle bench first reported 16.7 ns at ss_hot, with an exponential tail of about 3.3 ns that bias-line bypass and wider CMFB switches did not move. The column's switches sat between each cell's source and ground, so when a switch opened, the large source node recharged through the cell and kept drawing charge from the column line. The switches now sit on the line side of the cells, and settling is 8.5 ns at ss_hot.

## Comparator decision at large thresholds

In the neuron bench at tt, the first comparator decided 0 with 0.544 V across its inputs against a 0.45 V threshold, while the output common mode sat 25 mV below vocm. A two-pair comparator balances where vout (CMout - Vs - Vt) = vth (CMth - Vs - Vt), so a common-mode gap moves a large threshold by about vth delta/Vov. The bias fix above removed most of the gap. The comparator was then rebuilt with four equal 12/1.5 um nfet_01v8_lvt input devices, a tail held at vdd in reset, a wider tail switch and buffers ahead of the SR latch, whose unequal loading had left a few mV of memory of the last decision. With equal common modes its flip now lies within 2.4 uV of the threshold at every corner (scripts/comparator_flip.py), and a 5 mV common-mode gap still moves the flip by 3.7 mV at 0.3 V (tt) and by 9.9 mV at 0.57 V (ss_cold). The kit's matching constant for nfet_01v8_lvt is 5.46 mV um, not the 3.4 mV um of nfet_01v8, which makes the 3 mV comparator budget tight.

## Output common mode at the strobe

The budget is 2 mV at tt and 8 mV at every corner, and the neuron bench gave 11.6 mV, then 14.1 mV with the rebuilt comparator, at tt. The static gap is now 0.5 to 2.5 mV (loop bench), so most of the gap arises while switching: the common mode rises about 7 mV when the output-plate switches open, and the comparator's kickback pulls it down by up to 48 mV at the strobe, which the clamp at the next reset partly stores on vcmfb. C1 and C2 were doubled to 240 fF and half the sinks moved onto vcmfb, which brought the worst strobe gap to 9.7 mV at tt. Half-size dummies on the output-plate switches made it worse (8.2 against 7.7 mV in a twelve-frame run), and smaller CMFB switches too. The budget is still missed, although the 50 mV row is met.

## Start-up bench references

The first start-up runs stopped with ngspice time-step failures at the first weight change, and then showed the cell reference node at 26 V. The bench drove its 3.6 uA cell reference into a diode whose series switch had its gate on the still-rising supply. The bench's reference currents now ramp with the supply, and the weights are fixed while the threshold alternates from frame to frame.

## Threshold-error sigma over the limit

The first 30-sample mismatch run at a +0.57 V threshold gave 10.40 mV against the 10 mV limit. Per sample, the OTA's output with no charge varied by 3.94 mV and the comparator-side error by 10.6 mV, so most of the spread came from the common-mode gap varying from sample to sample, to which the comparator is about twice as sensitive at 0.57 V. The gap was set by the small sink replica (10 um2 for XMC3 and 25.6 um2 for its PMOS feed), since each moves vbn for all the sinks. The replica is now four times larger at the same length and current density (40 um2 and 102 um2, 200 uA), at a cost of 150 uA of supply, and the sigma is 7.14 mV.

## Settling budget after the CMFB change

Doubling C1 and C2 and putting half the sinks on vcmfb added load to the outputs and to the folding nodes, and settling to 0.5% at ss_hot went from 8.5 ns to 11.7 ns. That is inside the 20 ns limit but over the 10 ns budget. It was accepted because the common-mode gap sets the firing accuracy, and the loop still crosses over at 167 MHz at ss_hot with 92 degrees of margin.

## Comparator noise over its budget

The plan budgets 0.4 mV rms for the comparator in the 1 mV noise row. In the CI run of commit 5229e29, the noise bench's estimate of the comparator's input-stage noise is 0.56 mV (ss_cold) to 0.88 mV rms (ff_hot), and the total 0.64 to 0.96 mV rms, inside the stretch row. The rebuilt comparator's 12/1.5 um input devices and its short evaluation window (about 0.2 ns) set this part. It was left as it is because larger input devices raise kickback and input capacitance, which move the common-mode gap that sets the firing accuracy. The sampling comparator that replaced it gives 0.41 to 0.73 mV rms from its front end and 0.14 to 0.19 mV rms of sampling kT/C at the output (CI run of commit e3c6fb1, ss_cold to ff_hot), still over the budget, and the total is 0.50 to 0.83 mV rms, inside the stretch row.

## Firing point magnified near full scale

In the CI run of commit af43903 at tt, the differential output at the strobe lay 15.5 mV beyond a +0.3 V threshold at the flip, and 36 mV beyond +0.55 V, while the old flip figure (the flip charge referred through the bracket's slope) read under 10 mV. A scratch deck of three running frames with the packet cells, searching the threshold around a fixed charge at tt, reproduced it: +8 to +16 mV at +0.3 V and more than +24 mV at +0.55 V. Traced at the strobe, the comparator's tail fell from vdd to 30 mV in about 0.1 ns, each input device drew the charge of its new channel from its gate, and the outputs dropped 65 mV in common mode and 26 mV differentially while the threshold pins, behind 1 kohm and 1 pF, dropped 40 mV and 21 mV. The kick grows with each device's gate drive, so it is proportional to the signal, and the outputs and the threshold pins keep different parts of it. Removing the tail precharge alone changed nothing, and separate current-source tails for the two pairs steer fully at 0.55 V, so both were dropped. Each comparator input now carries a dummy of 5/6 of its input device whose channel, held at 0 V by dclk in reset, collapses about 0.1 ns after the tail falls and gives the charge back. The clkc driver was made eight times wider, because a slower tail edge made the comparator alone 1.6 times as sensitive to a common-mode gap (9.7 against 6.2 mV of flip for 5 mV of gap at 0.55 V). The same scratch deck then flipped within 2 mV of the threshold at -0.55, -0.3, 0, +0.3 and +0.55 V. Dummies of the input device's full size overcorrected (-2.2 mV at +0.55 V and +2.5 mV at -0.3 V), and opening the CMFB's p2 switches before the strobe made it worse (-4.4 and +5.9 mV), so that was left out.

## Output common mode at the strobe with column current

With the kickback cancelled, the output common mode at the strobe no longer grows with the output in packet frames (within 0.6 mV of 0.903 V from -0.51 to +0.51 V in the scratch deck above). In the neuron bench, where the column's cells draw common-mode current through the whole integration, it still rises with the number of cells, from 3.5 mV above vocm with no cell to 8.8 mV with eight cells on one side (commit c76b3bd, tt, schematic). That is inside the 50 mV row but over the 2 mV budget, and the comparator turns it into about 0.7 mV of flip for each mV of gap at +0.3 V (flip_cm in `make review`). Frames placed 25 mV from a near-full-scale threshold all fire correctly at tt and ss_hot, so it was left as it is then. Its cause was isolated later (Cause of the common-mode gap with column current, below).

## Model bench cell current 13% high

The first column deck of the model bench tied the eight cells' gates straight to the reference diode's node vcell. As the word-line switches closed, the cells' drains pulled vcell up by 13 mV through their gate-drain capacitance, and the cells gave 3.97 uA against the 3.46 uA that the same cells give in the neuron bench, where each gate is a buffered copy of vcell behind 1 kohm. The deck now drives the gates the same way, through one buffered copy and 125 ohm, and gives 3.54 uA at 0.3 V.

## Model 2.4% from the transistors on the column's own effects

With one cell current, the model bench's first agreement was 2.45% at tt. Two effects of the column bench, not of the neuron, made up most of it. The cells' current falls from 3.60 to 3.40 uA as the lines drop from 0.4 to 0.2 V with the common-mode charge, so frames with eight cells on came out 2.5% low in the transistors. And a cell whose word line was on in the frame before has its drain node discharged, so it draws about 3.7 fC from its line as the switches close, which moved single-sided frames after opposite frames by up to 12 mV. The model's column now takes the cell current at three line levels with the line's capacitance, and the charge of each released cell, all from the column deck, and the agreement is 1.25%. The lines' fall also needed the pwl() of a B source to hold its last level, because ngspice extrapolates its last segment, which had driven the word lines to -100 V in the last frame.

## Comparator alone with unequal drive

The model bench's first comparator deck drove the inputs through 100 ohm and the threshold pins through 1 kohm and 1 pF. At a 0.5 V threshold it flipped 55 to 60 mV early, because the kickback that the dummies give back only cancels between pins that see the same impedance. The integrator's outputs have about 1/(beta gm), near 1 kohm, of closed-loop output impedance, so all four pins are now driven through 1 kohm and 1 pF, and the flip lies within 5 mV of the threshold.

## Flip moved by the threshold driver

The flip search of the flip bench, run at tt on commit ed8d307 with only the threshold pins' source changed, flipped within 2.6 mV of plus and minus 0.55 V through 1 kohm and 1 pF, 6.8 mV through 5 kohm, and more than 22 mV through 100 ohm. The gate dummies give back the charge that each input device draws at the strobe, but the charge cancels only between pins that see the same impedance, and a pin behind 100 ohm recovers in 0.1 ns where the integrator's outputs take about 1 ns. A DAC buffer or a bank's shared reference line looks like the 100 ohm case. The comparator was rebuilt to subtract the threshold on two sampling capacitors. Through reset and integration each capacitor's outer plate sits on its threshold pin while its StrongARM-side plate is held at vocm, and at the end of integration the inner plate is released and the outer plate moves to the integrator output, so the comparator always decides near zero and its threshold pins are disconnected at the strobe. The two-pair input stage and its dummies were removed.

## Kickback through the comparator's output switches

The first cut of the capacitive front end fed the StrongARM's input pair straight from the sampling capacitors. In a flip trial at +0.3 V (tt, whole neuron) an output 11 mV above the threshold did not fire, and at -0.55 V an output 36 mV below it fired. At the strobe both gates dropped by the input devices' channel charge (gp by 167 mV, gn by 122 mV), and each got its charge back through its capacitor and its output switch, whose resistance follows the output level, so the two sides recovered at different rates and a +13.6 mV input turned into -31 mV. A continuous preamplifier (nfet_01v8_lvt pair on vbn, pfet_01v8_lvt diode loads, gain near 1.9) now sits between the capacitors and the StrongARM. Its outputs are equal at the flip and take the kick alike, and because the threshold is already subtracted it never sees a large input. A scratch search on the schematic cells then flipped within 1.02 mV of the threshold at tt, ss_cold and ff_hot, through 100 ohm, 1 kohm and 5 kohm.

## Extracted Cf above the bench's copy

With the integrator drawn and extracted, the neuron bench at tt counted two wrong fire bits, both frames placed 25 mV from a 0.53 V threshold. The bench judges each frame by its charge over a schematic copy of Cf (1.2168 pF), while the extracted integrator holds 53.5 fF more on each side, because Magic counts metal 4 over metal 3 inside the capm area (about 84 aF/um2), which the kit's MIM model already holds. Frame 13's real output was 0.5305 V against a 0.5319 V threshold. The neuron and flip benches now add the wiring that the extracted netlist holds across each Cf (the capacitors between colp and outp and between coln and outn, less those across the sides) to the copy's value, so a frame is judged by the capacitance that the simulated integrator has. The extra capacitance is an artifact of the extraction, so every extracted bench sees a gain about 4.5% lower than the silicon would. The CMFB's 240 fF units carry 10.7 fF of the same.

## Comparator's capacitors joining the outputs before the strobe

The comparator's outer plates move from the threshold pins to the outputs 0.4 ns after integ falls, 2 ns before the strobe, and the charge that they draw, (1 - a) Cs times the output's distance from the threshold on each side, has not fully settled when the output is read at 37.4 ns. At the flip the distance is only the common-mode gap on both sides, so the firing point does not move, but far from the threshold the output reads up to 1.6% of its value short. The model bench, which reads eight frames against a zero threshold, went from 1.25% to 1.61% of full scale at tt, and to 2.24% once the CMFB mend below had slowed the loop (tau 1.21 ns), over the 2% row. Its transistor neuron read the outputs at 37.4 ns into each frame, 0.7 ns before the sequencer's strobe, while its packet frames, driven by bench sources, were read 0.2 ns before theirs, so the residual of the charge sharing differed between the two and the model's Cf could not carry it. Both now read each frame's outputs 0.2 ns before that frame's own comparator clock rises, where the comparator decides, and the agreement is 0.84% at tt. Moving the plates earlier needs a phase that the sequencer does not have (tick 6), and the plates cannot meet the threshold for less than the reset phase without a 5 kohm driver's error, so the charge sharing itself was left as it is.

## Layout rules met while drawing the rest of the neuron

- Bias: nsdm.1 (0.38 um) failed between XMC3 and the halves of XMC2 with a 0.6 um row gap, which is now 0.7 um. The iref landing was a 0.4 um via stack under the 0.24 um2 metal 3 minimum area, and it now has a 0.6 by 0.5 um pad.
- Integrator: a four-finger NMOS at L = 0.15 with every gate pad on one side broke poly.2, so alternate fingers are contacted above and below. A tap strip drawn in another Drawing than the ring it touched put cuts on top of cuts, because the duplicate check works within one Drawing, so the strip now butts the ring with an li patch across the seam. The dummy MIM units of the side columns had no short of their own and LVS saw four capacitor classes, so each now has a metal 4 stub and via 3 to its bottom plate.
- Phases: each gate column drawn with its own implant and npc boxes left 0.15 to 0.2 um gaps that broke npc.2, nsdm.1 and psdm.1, so one box of each now covers the whole row.

## Cause of the common-mode gap with column current

The gap that grew with the column's cells was isolated on the schematic at tt with lone frames after empty ones, each experiment changing one thing. Two causes of about 2 mV each were found. The column's common-mode charge lowers the OTA's inputs by about 0.2 V during integration, which raised the tail current by 5.5 uA through its output resistance and pulled vbp down through the tail's Cgd, so the top sources ran high too (2.1 mV at every corner; holding the input common mode with a bench source, or an ideal tail, removed it). And C2's output-side p2 switches (S3) carry C2's part of the ramp current, but the one passing 1.15 V measured 4.4 kohm against 0.78 kohm for the one at 0.65 V, so C2's outer plates lagged their outputs unequally and the CMFB read the common mode low (2.5 mV at tt, 3.3 mV at ss_cold for a 0.58 V output; an ideal CMFB removed it). The current through Cf, the sinks' output resistance and the comparator's kickback each gave 0.1 mV or less of the growth, and putting three quarters of the sinks on vcmfb gave nothing. The tail now has a cascode on vbpc (XMTC) and 50 bias units, S3 is 8 um NMOS and 12 um PMOS, and the outer-plate switches S1 and S3 open on late copies of p1 and p2 (p1d, p2d), after the inner-plate switches. Widening S3 alone had made the frame after a full-scale one fall by 4.8 mV, because S3's channel charge reached vcmfb while S4 was still closed, which the late phases prevent. On the schematic the neuron bench's worst strobe gap went from 8.7, 10.2 and 8.4 mV to 1.9, 3.4 and 2.0 mV at tt, ss_cold and ff_hot, with the unity-gain frequency 8 to 13% lower, because C2 now loads the outputs fully. At fs_cold, where running near-full-scale frames had reached 20.8 mV on commit ed8d307, the neuron bench with every cell extracted gave 2.59 mV after the mend (commit 200b1e1, through a copy of scripts/crossings.toml with the neuron bench added).

## Placed frames moved between the neuron bench's passes

In the CI run of commit 4bf3e3a the neuron bench counted ten wrong fire bits at ss_cold and at ss_hot, although every fire bit was right: all ten placed frames landed 1.7 to 2.0 mV from the 25 mV at which their first pass had placed them. The bench read each frame's charge at the near end of the column lines from 9 to 37 ns, and the comparator's capacitors join the outputs at about 35.9 ns in the neuron. The disturbance that they cause depends on the output's distance from the threshold, which differs between the two passes, and it moves the virtual grounds, so the 0.5 pF column wire traded a different charge through the near-end probes in each pass. The column bench now has a probe at the cells' end of each line (Vcellp and Vcelln), and the neuron bench counts the cells' own charge, which the threshold cannot reach. The placed frames then landed within 0.5 mV of their places at ss_cold.
