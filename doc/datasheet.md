# HUTIN column neuron

HUTIN integrates the differential current of one synapse column of an analog matrix-vector accelerator for 25 ns, compares the integrated voltage with a differential threshold, and fires one decision bit every 40 ns. It runs from one 1.7 to 1.9 V supply over 0 to 100 C on SKY130, from a 200 MHz clock, and needs a 10 uA reference current and two reference voltages.

A fully differential integrator collects the column's charge on two 1.2 pF feedback capacitors (cap_mim_m3_1). Its amplifier is a PMOS-input folded-cascode OTA with a cascoded tail and switched-capacitor common-mode feedback (CMFB), biased by a cascode bias generator from the reference current. The comparator samples the threshold on two 0.4 pF capacitors, subtracts it from the integrator's outputs at the end of each frame, and decides near zero through a preamplifier and a StrongARM latch. A sequencer of standard cells times the frame and registers the fire bit.

Current sunk from colp raises outp, so the differential output at the end of integration is

vout = (Qp - Qn) / Cf

where Qp and Qn are the charges sunk from colp and coln. fire is 1 when vout exceeds vth = vthp - vthn. Full scale is 0.6 V of differential output in either sign, 0.3 V each side of 0.9 V on each output, which is 0.72 pC of differential charge.

## Pins

| Pin | Direction | Level | Use |
|---|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V | One supply for the analog blocks and the logic |
| clk | in | CMOS, 200 MHz | Sequencer clock, eight ticks a frame |
| rst_n | in | CMOS | Asynchronous reset, active low, released through two flip-flops |
| iref | in | 10 uA drawn out of the pin | Reference current for the bias generator |
| vcmi | in | 0.4 V | Reset level of the feedback capacitors' input plates |
| vocm | in | 0.9 V | Reset level of the output plates, the CMFB's target and the comparator's gate level |
| vthp, vthn | in | vocm plus and minus vth/2 | Differential firing threshold, sampled onto 0.4 pF each through reset and integration |
| colp, coln | in | 0.15 to 0.4 V | Column lines, held at a differential virtual ground during integration |
| integ | out | CMOS | Word-line enable for the column |
| fire | out | CMOS | Decision bit, one a frame |
| outp, outn | out | 0.6 to 1.2 V | Integrator outputs, for observation only |

## Frame timing

The sequencer counts eight ticks of 5 ns, so every phase boundary falls on a clock edge.

| Time in frame | Phase | What happens |
|---|---|---|
| 0 to 10 ns | reset | The input plates of Cf go to vcmi and the output plates to vocm. The CMFB's refresh capacitors are charged between vocm and the bias level vbn. The comparator's sampling capacitors take the threshold on their outer plates, with their inner plates at vocm. |
| 10 to 35 ns | integrate | The input plates are released first, the output plates a gate delay later, and only then does integ enable the word lines. The sampling capacitors stay on the threshold pins. |
| 35 to 37.5 ns | settle | The word lines are off and the integrator's lag behind the ramp decays. The comparator releases its inner plates, then moves its outer plates from the threshold pins to the outputs, so its preamplifier sees 0.81 of vout - vth. |
| 37.5 to 40 ns | strobe | The comparator clock rises on the falling clock edge in tick 7 and the SR latch takes the decision. The outer plates return to the threshold pins when the next reset starts. |
| 45 ns | | The fire register takes the decision at the rising edge that ends the next frame's first tick, so fire changes once a frame. |

While rst_n is low, the sequencer holds the reset phase and asserts init, which closes the CMFB's start switch and sets its control node to vbn. The first frame starts at the second rising clock edge after rst_n rises, once the reset synchroniser has released.

## Setting the references

Drive vcmi at 0.4 V and vocm at 0.9 V from low-impedance sources (the benches use 100 ohm with 10 pF of decoupling). vcmi sets where the column lines start each frame. It is low so that the PMOS input pair and its tail stay saturated at 1.7 V when slow and cold. The lines then fall with the column's common-mode charge, by (Qp + Qn)/2 over about 1.9 pF per side (1.35 pF of integrator input and 0.54 pF of column, model bench in the CI run of commit e3c6fb1), so keep the column's common-mode current at 14 uA or less to hold the lines above 0.15 V.

Set the threshold as vthp = vocm + vth/2 and vthn = vocm - vth/2, with vth within full scale. Each threshold pin charges a 0.4 pF capacitor through reset and integration, 35 ns a frame, and is disconnected before the comparator decides, so the decision depends little on how the pins are driven. At each reset the pin supplies about 0.4 pF times the distance between its output and its threshold, at most 0.24 pC a frame, which is 6 uA on average at 25 MHz. The flip bench drove the pins through 100 ohm, 1 kohm and 5 kohm, each with 1 pF to ground, and the flip, searched with the charge delivered as a packet 5 ns into integration, stayed within 1.7 mV of the threshold at every one (Electrical characteristics). No driver slower than 5 kohm with 1 pF was run. The comparator's gates are held at vocm while the threshold is sampled, so a common-mode gap between the threshold pins and the outputs moves the flip only through mismatch. The model bench's comparator deck gives the flip's shift as CMP_CM vth times the gap with CMP_CM = 0.0078 /V at tt, 0.02 mV for a 5 mV gap at 0.5 V.

Draw 10 uA out of iref with a current source, as the benches do.

## Electrical characteristics

Every figure in this section comes from one run: `bash .ci/run` in a clean clone of commit e3c6fb1, with every analog cell extracted from its layout (capacitance only), the floorplan's estimated wiring between them, and the sequencer's standard cells from the kit's SPICE netlists. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C), ss_hot (ss, 1.7 V, 100 C) and ff_hot (ff, 1.9 V, 100 C), with the passives high at the slow corners and low at the fast one.

| Parameter | Unit | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Settling to 0.5% of a 0.4 V step | ns | at most 20 | 9.09 | 9.62 | 10.81 | 10.58 |
| OTA unity-gain frequency with the integrator load | MHz | at least 120 | 218 | 245 | 187 | 192 |
| Differential loop phase margin | deg | at least 60 | 89.4 | 93.5 | 91.8 | 88.0 |
| CMFB loop phase margin | deg | at least 55 | 78.8 | 76.3 | 76.9 | 80.1 |
| Output common mode at the strobe, largest distance from 0.9 V | mV | at most 50 | 1.27 | 3.43 | 2.29 | 0.61 |
| Wrong fire bits over the 22-frame pattern | count | 0 | 0 | 0 | 0 | 0 |
| Start-up, supply ramp to right fire bits | us | at most 2 | 0.315 | 0.395 | 0.315 | 0.275 |
| Supply current in the neuron bench, column cells and reference excluded | mA | at most 3 (tt) | 1.381 | 1.334 | 1.370 | 1.442 |
| Integrated output noise, estimated from .noise (stretch) | mV rms | at most 1 | 0.606 | 0.504 | 0.656 | 0.828 |
| Comparator's part of that noise, front end and sampling kT/C | mV rms | none | 0.510, 0.160 | 0.407, 0.142 | 0.553, 0.165 | 0.726, 0.192 |
| Largest distance of a placed frame from its place | mV | none (1 counts a wrong fire bit) | 0.78 | 0.50 | 0.86 | 0.58 |
| Growth of the strobe common mode with the column's common-mode current | mV/uA | none | 0.055 | 0.118 | 0.072 | 0.046 |

| Parameter at tt | Limit | Value |
|---|---|---|
| Supply current, column cells and reference excluded | at most 3 mA | 1.381 mA |
| Output at the strobe at the flip less the threshold, worst of nine searches | at most 10 mV | 1.67 mV |
| Firing-threshold error sigma at +0.57 V, 30 mismatch samples | at most 10 mV | 5.88 mV |
| DC supply rejection, worst of 30 mismatch samples (stretch) | at least 50 dB | 77.7 dB |
| Model against the transistors, largest gap at the strobe, share of full scale | at most 2% | 0.864% |

The flip bench's nine searches gave:

| Threshold | Through 1 kohm | Through 100 ohm | Through 5 kohm |
|---|---|---|---|
| -0.55 V | -0.56 mV | -0.56 mV | +0.01 mV |
| -0.30 V | +0.03 mV | | |
| 0 | +0.07 mV | | |
| +0.30 V | +0.84 mV | | |
| +0.55 V | +1.67 mV | +1.66 mV | +0.49 mV |

Each search delivers its charge as a 200 uA packet 5 ns into integration, so the output has settled by the strobe. When the column's cells conduct until the word lines fall, the comparator decides while the output still lags the ramp, and the firing point lies further from the threshold, more so toward full scale. The flip bench does not measure that case.

In the 30 mismatch samples, with the same packet drive, the threshold error had a mean of -5.66 mV and a sigma of 5.88 mV. Its parts were the OTA's offset (mean -6.15 mV, sigma 1.87 mV at its input) and the comparator's, the output at the flip less the threshold, with a sigma of 4.54 mV. The comparator alone (comparator_check at tt on commit 55abf88) draws 60.8 uA and sets q 1.06 ns (rising) and 1.14 ns (falling) after its clock with 2 mV in.

## OTA characterisation

The OTA is characterised with its real loads (the bias block, the CMFB held in its integration phase, the integrator, the column and the comparator) after the reference document Simulation characterisation of voltage-mode op-amps, sections 1.2 to 1.11, with every analog cell extracted. `make characterise` runs the set at the four corners and writes doc/characterisation.md, which holds the method and the run. The offset, the common-mode gain to the differential output and the supply rejection exist only through mismatch, so they are taken from 30 fixed-seed samples at each corner.

The table comes from the run that doc/characterisation.md records (commit 55abf88, whose circuits and characterisation benches are those of commit e3c6fb1).

| Figure | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Worst |
|---|---|---|---|---|---|---|---|
| Input offset in unity gain, sigma of 30 samples (gain.offset_mv) | mV | none | 1.88 | 1.88 | 1.88 | 1.91 | 1.91 at ff_hot |
| Input offset in unity gain, largest of 30 samples (gain.offset_mv) | mV | none | 4.359 | 4.258 | 4.364 | 4.588 | 4.588 at ff_hot |
| Open-loop DC gain, offset corrected (gain.open_loop_gain_db) | dB | none | 56.14 | 56.35 | 54.25 | 53.83 | 53.83 at ff_hot |
| Open-loop DC gain, lowest of 30 samples (gain.open_loop_gain_db) | dB | none | 54.85 | 54.97 | 53.2 | 52.93 | 52.93 at ff_hot |
| Unity-gain frequency with the integrator load (loop.ugf_mhz) | MHz | at least 120 MHz | 218.3 | 245.2 | 187.3 | 191.8 | 187.3 at ss_hot |
| Differential loop phase margin (loop.pm_deg) | deg | at least 60 deg | 89.39 | 93.47 | 91.78 | 87.95 | 87.95 at ff_hot |
| Common-mode gain to the output common mode (cmgain.cm_to_cm_gain_db) | dB | none | -64.22 | -59.19 | -61.24 | -67.7 | -59.19 at ss_cold |
| Common-mode gain to the differential output, largest of 30 samples (cmgain.cm_gain_db) | dB | none | -24.89 | -29.98 | -20.8 | -8.522 | -8.522 at ff_hot |
| Common-mode rejection, lowest of 30 samples (cmgain.cmrr_db) | dB | none | 80.45 | 85.64 | 74.37 | 61.76 | 61.76 at ff_hot |
| DC supply rejection in unity gain, lowest of 30 samples (psrr.psrr_db) | dB | at least 50 dB (stretch) | 77.68 | 66.9 | 72.03 | 82.53 | 66.9 at ss_cold |
| Integrated output noise, estimated from .noise (noise.output_noise_mvrms) | mV rms | at most 1 mV rms (stretch) | 0.6056 | 0.5039 | 0.6562 | 0.8283 | 0.8283 at ff_hot |
| Settling to 0.5% of a 0.4 V step (settle.settle_ns) | ns | at most 20 ns | 9.088 | 9.619 | 10.81 | 10.58 | 10.81 at ss_hot |

## Curves

The curves come from the CI run of commit e3c6fb1, drawn by scripts/datasheet_plots.py and, for the neuron bench, scripts/plot_neuron.py. The sweep on the model comes from `make linearity`, and doc/linearity.md names its run.

![Outputs and fire bits of the neuron bench at tt](neuron_tt.png)

The neuron bench's frames at tt: the fixed run up to frame 12, then the placed run, whose thresholds sit 25 or 30 mV from each frame's own output.

![Output against charge](output_charge.png)

The model bench's eight frames at tt on the transistors and on the model, against the charge that each delivered.

![Settling](settling.png)

The settle bench's differential output at the four corners: a 200 uA packet on colp, then one on coln.

![Loop gain](loop_gain.png)

The differential loop gain by Tian's injection, with the integrator load, at the four corners.

![Flip against threshold](flip.png)

The flip bench's error at five thresholds through 1 kohm and at the ends of full scale through 100 ohm and 5 kohm, with the 10 mV limit.

![Threshold error histogram](mismatch.png)

The threshold error of the 30 mismatch samples at +0.57 V.

![Linearity on the model](linearity.png)

The model's output against charge over full scale, its departure from a line against the number of cells on, and its flip against threshold in 1 mV steps.

## Model

model/hutin.sv is a real-number SystemVerilog model of the analog core (module hutin_core). It reads like its equations: while rst is low it integrates the column currents, and at the strobe

vout = G (Qp - Qn) / Cf + VOS, G = 1 / (1 + 1 / (A0 beta))

reached through a lag of time constant TAU. The outputs sit about vocm + VOCM_ERROR, and the comparator sets cmp when vout - vth exceeds CMP_OFFSET + CMP_CM vth (vcm - vth_cm). Use rtl/sequencer.sv around it, as benches/model_frames.sv and benches/logic_tb.sv do. Its default parameters are the typical corner's, from the model bench of the CI run of commit e3c6fb1, with every analog cell extracted.

| Parameter | Default | Source |
|---|---|---|
| CF | 1.2834 pF | Integrator, a 200 uA packet on each side in turn, averaged (1.28355 and 1.28316 pF) |
| VOS | -0.022 mV | Integrator, a frame with no charge |
| VOCM_ERROR | +0.406 mV | Integrator, output common mode at the strobe in the packet frames |
| A0 | 637.5 | Loop, gain at 10 kHz over beta |
| BETA | 0.6021 | Loop, feedback network at the crossover |
| TAU | 1.211 ns | Loop, 1/(2 pi f_c) |
| CMP_OFFSET | +0.410 mV | Comparator alone, flip at a zero threshold |
| CMP_CM | +0.0078 /V | Comparator alone, flip at plus and minus 0.5 V with the input common mode 5 mV either side |

CF is the extracted integrator's, 5.5% above the 1.2168 pF of the schematic's MIM units. Most of the 53.1 fF that the extracted netlist holds across each Cf (4.4%, neuron bench in the same run) is metal 4 over metal 3 that Magic counts inside each MIM's area on top of the kit's MIM model, which already holds it (doc/failures.md), so the silicon's gain is about 4.5% above what every extracted bench and this default give.

The model bench (benches/model.py) measures these at the corner that it is given. It runs the integrator with a 200 uA packet on each side in turn and with none, the loop with its integrator load, the column's cells at three line levels, and the comparator alone. It then runs the transistor neuron and the model on the same eight charges across full scale, after one empty frame, and reads each frame 0.2 ns before its own comparator clock. Its column model also carries what the column bench's cells do beside their current, because these are measured effects of the bench's column rather than of the neuron: the cell current falls as the lines drop with the common-mode charge, and a cell node left discharged by the frame before draws charge as its word line rises.

In the CI run of commit e3c6fb1, the model bench at tt gave agreement_pct = 0.864%, with the largest gap (+5.18 mV) in the frame of eight cells on colp. Its column model took 3.571, 3.515 and 3.379 uA a cell at line levels of 0.4, 0.3 and 0.2 V, 3.69 fC for each released cell, and 545 fF of column on each line. With one side's Cf halved in the schematic and the drawing, the planted fault, the same bench gave 23.2%.

## Logic

rtl/sequencer.sv is a three-bit tick counter with registered phases, a falling-edge register that opens the strobe, and the fire register. It holds the reset phase and asserts init while rst_n is low.

In the CI run of commit e3c6fb1, the logic bench (benches/logic_tb.sv in Icarus, the sequencer around the model on 24 frames, with every fire bit and the order of rst, integ, strobe and init checked) gave 0 failures of 2564 checks, and its reset test from unknown state left 0 unknown outputs. With the strobe one tick late, the planted fault, it gave 420 failures. The stock OpenROAD flow on sky130hd (flow/run.sh) routed the sequencer with 0 violations, with 1.333 ns of setup slack and 0.121 ns of hold slack as the worst at the slow and fast libraries with a 5% derate. cmp is timed from the falling clock edge with the strobe-to-cmp delay that benches/cmp_delay.spice measured with the comparator and the phases block extracted, on commit 9e1a919 (2.749 ns at ss_cold with a 1 mV input, 1.027 ns at ff_hot at full scale), and its path to fire is a two-cycle setup path, because fire reads it only at the rising edge that ends the next frame's first tick.

## Changes from the classic folded-cascode integrator

The classic fully differential folded-cascode integrator has an NMOS input pair, switched-capacitor common-mode feedback from ideal references, one reset switch across each feedback capacitor, and a comparator behind a separate threshold subtraction. HUTIN changes the following, for the reasons given.

| Change | Reason |
|---|---|
| PMOS input pair (pfet_01v8_lvt, 96 by 0.5 um) with its body on the tail | The column lines sit at 0.15 to 0.4 V. An NMOS pair cannot work there, while a PMOS pair and its tail stay saturated at 1.7 V when slow and cold, and its body on the tail keeps its threshold from rising with the source. |
| Cascoded tail (XMTC on vbpc) | The column's common-mode charge lowers the inputs by about 0.2 V during integration. Without the cascode the tail current rose through its output resistance and pulled vbp down through the tail's Cgd, which moved the output common mode with the column's current (doc/failures.md). |
| Split-plate reset: input plates to vcmi (0.4 V), output plates to vocm (0.9 V) | The inputs then start low for the PMOS pair while the outputs swing about mid-supply, which one switch across each capacitor cannot give. The input plates are released a gate delay before the output plates, so the charge that the output-plate switches release cannot change the charge held on the input plates, and half-size dummies take back the input switches' channel charge. |
| Transistor CMFB and bias | No ideal source stands in the IP. A cascode bias generator makes every bias from iref, and vbn comes from a replica of the OTA's sink and cascode branch, so it equals the CMFB control level that the OTA needs. The switched-capacitor CMFB refreshes from vocm and vbn, and a start switch with a half-size dummy joins its control node to vbn while init is high, so every start is defined. |
| Half of the sinks on the CMFB's control node, and its outer-plate switches wide and on late phases | The CMFB then corrects the output common mode with a loop of 76 deg or more of margin, and a replica error reaches the output only doubled. The output-side switches are wide enough that C2's plates follow both outputs alike, and they open after the inner-plate switches, so their charge cannot reach vcmfb. |
| Threshold subtracted on sampling capacitors, then a preamplifier and a StrongARM | The threshold pins are disconnected at the decision and the latch always decides near zero, so the threshold's driver and its common mode move the flip by about a millivolt at most, and the StrongARM's kickback falls alike on the preamplifier's outputs. Two input pairs summed in the latch, the first design, flipped by up to 27.7 mV away from +0.55 V when the threshold was driven through 100 ohm (doc/failures.md). |
| Cf of 1.2 pF per side | It keeps the feedback factor at 0.5 or more against 0.5 pF of column wire and the OTA's input, and makes full scale 0.72 pC. |

## Layout

All six analog cells are drawn by gdstk scripts under layout/ (`make layout`), pass Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, and are simulated extracted (capacitance only) in every bench. The README lists each cell's size and where its matched groups sit. The floorplan below places them as scripts/floorplan.py does, which writes the estimated wiring between the cells into spice/wiring.spice and spice/wiring_sequencer.spice.

| Cell | Size (um) | Area in signoff/core.toml (um2) | Extracted wiring (fF) |
|---|---|---|---|
| bias | 34.1 by 33.8 | 1153 | 178 |
| ota | 39.6 by 92.1 | 3644 | 698 |
| cmfb | 28.2 by 49.6 | 1398 | 167 |
| integrator | 121.1 by 71.4 | 8639 | 372 |
| comparator | 32.3 by 77.0 | 2483 | 311 |
| phases | 54.2 by 13.8 | 749 | 169 |

![Floorplan of the six cells](layout.png)
