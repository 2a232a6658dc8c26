# HUTIN column neuron

HUTIN integrates the differential current of one synapse column of an analog matrix-vector accelerator for 25 ns, compares the integrated voltage with a differential threshold, and fires one decision bit every 40 ns. It runs from one 1.7 to 1.9 V supply over 0 to 100 C on SKY130, from a 200 MHz clock, and needs a 10 uA reference current and two reference voltages.

A fully differential integrator collects the column's charge on two 1.2 pF feedback capacitors (cap_mim_m3_1). Its amplifier is a PMOS-input folded-cascode OTA with switched-capacitor common-mode feedback (CMFB), biased by a cascode bias generator from the reference current. A StrongARM comparator with a second input pair on the threshold pins decides at the end of each frame, and a sequencer of standard cells times the frame and registers the fire bit.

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
| vocm | in | 0.9 V | Reset level of the output plates and the CMFB's target |
| vthp, vthn | in | vocm plus and minus vth/2 | Differential firing threshold |
| colp, coln | in | 0.15 to 0.4 V | Column lines, held at a differential virtual ground during integration |
| integ | out | CMOS | Word-line enable for the column |
| fire | out | CMOS | Decision bit, one a frame |
| outp, outn | out | 0.6 to 1.2 V | Integrator outputs, for observation only |

## Frame timing

The sequencer counts eight ticks of 5 ns, so every phase boundary falls on a clock edge.

| Time in frame | Phase | What happens |
|---|---|---|
| 0 to 10 ns | reset | The input plates of Cf go to vcmi and the output plates to vocm. The CMFB's refresh capacitors are charged between vocm and the bias level vbn. |
| 10 to 35 ns | integrate | The input plates are released first, the output plates a gate delay later, and only then does integ enable the word lines. |
| 35 to 37.5 ns | settle | The word lines are off and the integrator's lag behind the ramp decays. |
| 37.5 to 40 ns | strobe | The comparator clock rises on the falling clock edge in tick 7 and the SR latch takes the decision. |
| 45 ns | | The fire register takes the decision at the rising edge that ends the next frame's first tick, so fire changes once a frame. |

While rst_n is low, the sequencer holds the reset phase and asserts init, which closes the CMFB's start switch and sets its control node to vbn. The first frame starts at the second rising clock edge after rst_n rises, once the reset synchroniser has released.

## Setting the references

Drive vcmi at 0.4 V and vocm at 0.9 V from low-impedance sources (the benches use 100 ohm with 10 pF of decoupling). vcmi sets where the column lines start each frame. It is low so that the PMOS input pair and its tail stay saturated at 1.7 V when slow and cold. The lines then fall with the column's common-mode charge, by (Qp + Qn)/2 over about 1.8 pF per side (the integrator's input and 0.5 pF of column wire), so keep the column's common-mode current at 14 uA or less to hold the lines above 0.15 V.

Set the threshold as vthp = vocm + vth/2 and vthn = vocm - vth/2, with vth within full scale. The comparator compares outp - outn with vthp - vthn in two input pairs summed in the same branches, so the threshold pins load nothing at DC, but each pair's gain depends on its own common mode. Keep the threshold pins' common mode at vocm, and drive them through about 1 kohm, near the integrator's closed-loop output impedance, because the comparator's kickback cancels only between pins driven alike (doc/failures.md). A common-mode gap between the outputs and the threshold pins moves the flip by about vth times the gap times a coefficient, which the comparator alone gives as -2.6 /V at tt.

Draw 10 uA out of iref with a current source, as the benches do.

## Electrical characteristics

Every figure in this section comes from one run: `bash .ci/run` in a clean clone of commit 7d78474, with the OTA and the CMFB extracted from their layout (capacitance only) and the other blocks from their schematics with estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C), ss_hot (ss, 1.7 V, 100 C) and ff_hot (ff, 1.9 V, 100 C), with the passives high at the slow corners and low at the fast one.

| Parameter | Unit | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| Settling to 0.5% of a 0.4 V step | ns | at most 20 | 9.67 | 11.20 | 12.27 | 10.55 |
| OTA unity-gain frequency with the integrator load | MHz | at least 120 | 251 | 301 | 229 | 214 |
| Differential loop phase margin | deg | at least 60 | 91.3 | 89.7 | 91.6 | 88.9 |
| CMFB loop phase margin | deg | at least 55 | 75.9 | 76.6 | 75.2 | 78.0 |
| Output common mode at the strobe, largest distance from 0.9 V | mV | at most 50 | 9.8 | 12.5 | 11.1 | 8.0 |
| Wrong fire bits over the 22-frame pattern | count | 0 | 0 | 0 | 0 | 0 |
| Start-up, supply ramp to right fire bits | us | at most 2 | 0.315 | 0.355 | 0.315 | 0.235 |
| Integrated output noise, estimated from .noise (stretch) | mV rms | at most 1 | 0.769 | 0.678 | 0.880 | 0.979 |

| Parameter at tt | Limit | Value |
|---|---|---|
| Supply current, column cells and reference excluded | at most 3 mA | 1.316 mA |
| Output at the strobe at the flip less the threshold, worst of -0.55, -0.3, 0, +0.3 and +0.55 V | at most 10 mV | 3.25 mV |
| Firing-threshold error sigma at +0.57 V, 30 mismatch samples | at most 10 mV | 7.10 mV |
| DC supply rejection, worst of 30 mismatch samples (stretch) | at least 50 dB | 77.4 dB |
| Model against the transistors, largest gap at the strobe, share of full scale | at most 2% | 1.25% |

The flip bench gave +1.47, +2.90, +0.05, -3.25 and -2.22 mV at -0.55, -0.3, 0, +0.3 and +0.55 V. The neuron bench's ten placed frames landed within 0.15 mV of their places at tt and within 0.19 mV at every corner. The output common mode at the strobe grows with the column's common-mode current, which keeps it inside its row but over the 2 mV design budget (doc/failures.md).

## OTA characterisation

The OTA is characterised with its real loads (the bias block, the CMFB held in its integration phase, the integrator, the column and the comparator) after the reference document Simulation characterisation of voltage-mode op-amps, sections 1.2 to 1.11, with the OTA and the CMFB extracted from their layout. `make characterise` runs the set at the four corners and writes doc/characterisation.md, which holds the method and the run.

The table comes from the run that doc/characterisation.md records (commit 3a75b0a with uncommitted changes, whose circuits and characterisation benches are those of commit 7d78474). The offset, the common-mode gain to the differential output and the supply rejection exist only through mismatch, so they are taken from 30 fixed-seed samples at each corner.

| Figure | Unit | Limit | tt | ss_cold | ss_hot | ff_hot | Worst |
|---|---|---|---|---|---|---|---|
| Input offset in unity gain, sigma of 30 samples (gain.offset_mv) | mV | none | 2.17 | 2.22 | 2.19 | 2.15 | 2.22 at ss_cold |
| Input offset in unity gain, largest of 30 samples (gain.offset_mv) | mV | none | 6.817 | 7.08 | 6.877 | 6.575 | 7.08 at ss_cold |
| Open-loop DC gain, offset corrected (gain.open_loop_gain_db) | dB | none | 56.19 | 56.41 | 54.29 | 53.88 | 53.88 at ff_hot |
| Open-loop DC gain, lowest of 30 samples (gain.open_loop_gain_db) | dB | none | 54.84 | 54.98 | 53.16 | 52.86 | 52.86 at ff_hot |
| Unity-gain frequency with the integrator load (loop.ugf_mhz) | MHz | at least 120 MHz | 251.3 | 301 | 228.7 | 213.8 | 213.8 at ff_hot |
| Differential loop phase margin (loop.pm_deg) | deg | at least 60 deg | 91.29 | 89.71 | 91.61 | 88.88 | 88.88 at ff_hot |
| Common-mode gain to the output common mode (cmgain.cm_to_cm_gain_db) | dB | none | -49.28 | -46.04 | -46.65 | -51.12 | -46.04 at ss_cold |
| Common-mode gain to the differential output, largest of 30 samples (cmgain.cm_gain_db) | dB | none | -24.57 | -26.57 | -21.76 | -10.87 | -10.87 at ff_hot |
| Common-mode rejection, lowest of 30 samples (cmgain.cmrr_db) | dB | none | 81.52 | 83.86 | 76.77 | 64.76 | 64.76 at ff_hot |
| DC supply rejection in unity gain, lowest of 30 samples (psrr.psrr_db) | dB | at least 50 dB (stretch) | 77.38 | 66.62 | 71.65 | 80.81 | 66.62 at ss_cold |
| Integrated output noise, estimated from .noise (noise.output_noise_mvrms) | mV rms | at most 1 mV rms (stretch) | 0.7694 | 0.6783 | 0.8801 | 0.9787 | 0.9787 at ff_hot |
| Settling to 0.5% of a 0.4 V step (settle.settle_ns) | ns | at most 20 ns | 9.673 | 11.2 | 12.27 | 10.55 | 12.27 at ss_hot |

## Curves

The curves come from the same CI run, drawn by scripts/datasheet_plots.py and, for the neuron bench, scripts/plot_neuron.py. The sweep on the model comes from `make linearity`, and doc/linearity.md names its run.

![Outputs and fire bits of the neuron bench at tt](neuron_tt.png)

The neuron bench's frames at tt: the fixed run up to frame 12, then the placed run, whose thresholds sit 25 or 30 mV from each frame's own output.

![Output against charge](output_charge.png)

The model bench's eight frames at tt on the transistors and on the model, against the charge that each delivered.

![Settling](settling.png)

The settle bench's differential output at the four corners: a 200 uA packet on colp, then one on coln.

![Loop gain](loop_gain.png)

The differential loop gain by Tian's injection, with the integrator load, at the four corners.

![Flip against threshold](flip.png)

The flip bench's error at five thresholds across full scale, with the 10 mV limit.

![Threshold error histogram](mismatch.png)

The threshold error of the 30 mismatch samples at +0.57 V.

![Linearity on the model](linearity.png)

The model's output against charge over full scale, its departure from a line against the number of cells on, and its flip against threshold in 1 mV steps.

## Model

model/hutin.sv is a real-number SystemVerilog model of the analog core (module hutin_core). It reads like its equations: while rst is low it integrates the column currents, and at the strobe

vout = G (Qp - Qn) / Cf + VOS, G = 1 / (1 + 1 / (A0 beta))

reached through a lag of time constant TAU. The outputs sit about vocm + VOCM_ERROR, and the comparator sets cmp when vout - vth exceeds CMP_OFFSET + CMP_CM vth (vcm - vth_cm). Use rtl/sequencer.sv around it, as benches/model_frames.sv and benches/logic_tb.sv do. Its default parameters are the typical corner's, from the model bench on the extracted OTA and CMFB.

| Parameter | Default | Source |
|---|---|---|
| CF | 1.21324 pF | Integrator, a 200 uA packet on each side in turn, averaged |
| VOS | -0.016 mV | Integrator, a frame with no charge |
| VOCM_ERROR | +5.72 mV | Integrator, output common mode at the strobe in the packet frames |
| A0 | 649 | Loop, gain at 10 kHz over beta |
| BETA | 0.6035 | Loop, feedback network at the crossover |
| TAU | 1.049 ns | Loop, 1/(2 pi f_c) |
| CMP_OFFSET | +0.005 mV | Comparator alone, flip at a zero threshold |
| CMP_CM | -2.60 /V | Comparator alone, flip at plus and minus 0.5 V with the input common mode 5 mV either side |

The model bench (benches/model.py) measures these at the corner that it is given. It runs the integrator with a 200 uA packet on each side in turn and with none, the loop with its integrator load, the column's cells at three line levels, and the comparator alone. It then runs the transistor neuron, with the OTA and the CMFB extracted, and the model on the same eight charges across full scale, after one empty frame. Its column model also carries what the column bench's cells do beside their current, because these are measured effects of the bench's column rather than of the neuron: the cell current falls as the lines drop with the common-mode charge, and a cell node left discharged by the frame before draws charge as its word line rises.

In the CI run of commit 7d78474, the model bench at tt gave agreement_pct = 1.25%, with the largest gap (+7.47 mV) in the frame of eight cells on colp. Its column model took 3.596, 3.540 and 3.403 uA a cell at line levels of 0.4, 0.3 and 0.2 V, 3.71 fC for each released cell, and 1.84 pF on each line (1.29 pF of integrator input and 0.54 pF of column). With one side's Cf halved, the planted fault, the same bench gave 26.7%. Note that the model's comparator term comes from the comparator alone with all four pins driven alike through 1 kohm and 1 pF, and predicts a flip error of -7.7 mV at +0.55 V, where the transistor flip bench measures -2.22 mV. Near full-scale thresholds the model's fire bit can therefore differ from the transistors' for outputs within about 6 mV of the threshold.

## Logic

rtl/sequencer.sv is a three-bit tick counter with registered phases, a falling-edge register that opens the strobe, and the fire register. It holds the reset phase and asserts init while rst_n is low.

In the same CI run, the logic bench (benches/logic_tb.sv in Icarus, the sequencer around the model on 24 frames, with every fire bit and the order of rst, integ, strobe and init checked) gave 0 failures of 2564 checks, and its reset test from unknown state left 0 unknown outputs. With the strobe one tick late, the planted fault, it gave 420 failures. The stock OpenROAD flow on sky130hd (flow/run.sh) routed the sequencer with 0 violations, with 1.333 ns of setup slack and 0.126 ns of hold slack as the worst at the slow and fast libraries with a 5% derate. cmp is timed from the falling clock edge with the strobe-to-cmp delay of benches/cmp_delay.spice (1.90 ns at ss_hot with a 1 mV input, 0.92 ns at ff_hot with a full-scale input), and its path to fire is a two-cycle setup path, because fire reads it only at the rising edge that ends the next frame's first tick.

## Changes from the classic folded-cascode integrator

The classic fully differential folded-cascode integrator has an NMOS input pair, switched-capacitor common-mode feedback from ideal references, one reset switch across each feedback capacitor, and a comparator behind a separate threshold subtraction. HUTIN changes the following, for the reasons given.

| Change | Reason |
|---|---|
| PMOS input pair (pfet_01v8_lvt, 96 by 0.5 um) with its body on the tail | The column lines sit at 0.15 to 0.4 V. An NMOS pair cannot work there, while a PMOS pair and its tail stay saturated at 1.7 V when slow and cold, and its body on the tail keeps its threshold from rising with the source. |
| Split-plate reset: input plates to vcmi (0.4 V), output plates to vocm (0.9 V) | The inputs then start low for the PMOS pair while the outputs swing about mid-supply, which one switch across each capacitor cannot give. The input plates are released a gate delay before the output plates, so the charge that the output-plate switches release cannot change the charge held on the input plates, and half-size dummies take back the input switches' channel charge. |
| Transistor CMFB and bias | No ideal source stands in the IP. A cascode bias generator makes every bias from iref, and vbn comes from a replica of the OTA's sink and cascode branch, so it equals the CMFB control level that the OTA needs. The switched-capacitor CMFB refreshes from vocm and vbn, and a start switch with a half-size dummy joins its control node to vbn while init is high, so every start is defined. |
| Half of the sinks on the CMFB's control node | The CMFB then corrects the output common mode with a loop of about 75 deg of margin, and a replica error reaches the output only doubled. |
| Two-pair StrongARM comparator | The threshold is compared in the comparator's second input pair, summed in the same branches, so no subtractor or extra settling stands between the integrator and the decision. |
| Kickback dummies on all four comparator inputs | Each input device draws channel charge from its gate as the tail falls, in proportion to its gate drive. A dummy on each input gives that charge back a buffer delay later, so the kickback does not move the flip with the threshold, as long as the threshold pins see about the integrator's own output impedance (about 1 kohm). |
| Cf of 1.2 pF per side | It keeps the feedback factor at 0.5 or more against 0.5 pF of column wire and the OTA's input, and makes full scale 0.72 pC. |

## Layout

The OTA and the CMFB are drawn by layout/ota_cmfb.py with gdstk as two leaf cells (`make layout`), pass Magic's and KLayout's DRC and netgen's LVS, and are simulated extracted (capacitance only) in every bench. The input pair is a common centroid in two rows (ABBA over BAAB) with dummies at the row ends, in its own nwell tied to the tail.

![OTA (left) and CMFB (right)](layout.png)
