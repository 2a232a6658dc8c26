# HUTIN

HUTIN is a charge-integrating column neuron for an analog matrix-vector accelerator on SKY130, designed at transistor level. It integrates the differential current of one synapse column for 25 ns, compares the integrated voltage with a differential threshold, and fires one decision bit every 40 ns at a 25 MHz frame rate from a 200 MHz clock. It runs from one 1.7 to 1.9 V supply over 0 to 100 C.

The core is a PMOS-input fully differential folded-cascode OTA with switched-capacitor common-mode feedback (CMFB), carried to 1.8 V. The design rests on a split reset: the input plates of the feedback capacitors return to vcmi (0.4 V) and the output plates to vocm (0.9 V), so the PMOS pair and its tail stay saturated at 1.7 V when slow and cold while the outputs swing about mid-supply. The input plates are released a gate delay before the output plates, so the charge that the output-plate switches release cannot change the charge held on the input plates. The tail is cascoded, so the 0.2 V that the column's common-mode charge takes off the inputs during integration no longer raises the tail current, which had lifted the output common mode by about 2 mV (doc/failures.md).

The comparator subtracts the threshold on two sampling capacitors. Through reset and integration each capacitor's outer plate sits on its threshold pin while its inner plate is held at vocm. At the end of integration the inner plates are released first, then the outer plates move to the integrator's outputs, so the inner plates carry 0.81 of vout - vth. A continuous preamplifier passes that difference to a StrongARM latch, which therefore always decides near zero, and its kickback falls equally on the preamplifier's two outputs. The threshold pins are disconnected when the comparator decides, and they have the 35 ns of reset and integration to recover from the capacitors' charge, so threshold drivers from 100 ohm to 5 kohm moved the firing point by at most 1.2 mV in the flip bench.

```
 column (bench)          integrator                          comparator                 sequencer
 +------------+ colp  +---------------------------+ outp  +---------------------+    +---------------+
 | nfet cells |------>| Cf 1.2 pF (cap_mim_m3_1)  |------>| sampling capacitors |--->| 8 ticks/frame |---> fire
 | 0.5 pF per |------>| plate reset to vcmi, vocm |------>| preamplifier        |    | fire register |
 | side       | coln  | folded-cascode OTA, SC    | outn  | StrongARM, SR latch |    +-------+-------+
 +-----^------+       | CMFB                      |       +--^-----------^------+            |
       |              +-----^----------------^----+          |           | phases, clkc     | rst integ strobe init
       | integ              | vbp vbpc vbnc vbn | switches  vthp,vthn      |                  |
       |              +-----+-----+   +--------+-----------------------+---+                  |
       |              | bias      |   | phases (transistor gates)      |<--------------------+
       |              | from iref |   +---------------+----------------+
       |              +-----------+                   |
       +----------------------------------------------+ integ, only after the input plates are free
```

Current sunk from colp raises outp, so the differential output is (Qp - Qn)/Cf, and fire is 1 when outp - outn exceeds vthp - vthn. Full scale is 0.6 V of differential output in either sign.

The datasheet, doc/datasheet.md, describes the neuron for you as a user of the IP: its pins, the frame timing, how to set vcmi, vocm and the threshold, the electrical table over the corners, the OTA characterisation, the main curves, the real-number model and the changes from the classic folded-cascode integrator.

## Results

Every figure below comes from one run: `bash .ci/run` with an empty HOME in a clean clone of commit e3c6fb1, in which `signoff run signoff/core.toml` and `signoff run signoff/hutin.toml` both ended SIGNOFF PASS. Later commits changed only documents, comments, the plots' titles, the record scripts that run outside CI (crossings, characterisation, linearity) with their tests, and moved two repeated helpers (the search benches' includes and the layout scripts' GDS writing) into shared modules, with the drawn shapes unchanged. Every analog cell (bias, ota, cmfb, integrator, comparator, phases) is simulated as extracted from its layout (capacitance only) with the estimated wiring of the floorplan between the cells. The sequencer's standard cells are simulated from the kit's SPICE netlists, so signoff prints the start-up row, whose deck carries those cells, as met on the schematic. The worst value over the corners that the row names is shown, with its corner. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C), ss_hot (ss, 1.7 V, 100 C) and ff_hot (ff, 1.9 V, 100 C), with the passives high at the slow corners and low at the fast one. doc/datasheet.md gives every corner's figure.

| Row | Limit | Worst | Where | Best | Status |
|---|---|---|---|---|---|
| Integrator settling to 0.5% of a 0.4 V step | at most 20 ns | 10.81 ns | ss_hot | 9.09 ns | met |
| OTA unity-gain frequency with the integrator load | at least 120 MHz | 187 MHz | ss_hot | 245 MHz | met |
| Differential loop phase margin | at least 60 deg | 88.0 deg | ff_hot | 93.5 deg | met |
| CMFB loop phase margin | at least 55 deg | 76.3 deg | ss_cold | 80.1 deg | met |
| Output common mode at the strobe, largest distance from 0.9 V | at most 50 mV | 3.43 mV | ss_cold | 0.61 mV | met |
| Wrong fire bits, typical corner | 0 | 0 | tt | | met |
| Wrong fire bits, every corner | 0 | 0 | all four | | met |
| Output at the strobe at the flip less the threshold, -0.55 to +0.55 V, three threshold drivers, charge as a packet 5 ns into integration | at most 10 mV | 1.67 mV | tt, +0.55 V through 1 kohm | | met |
| Firing-threshold error sigma, 30 samples at +0.57 V | at most 10 mV | 5.88 mV | tt | | met |
| Total supply current | at most 3 mA | 1.381 mA | tt | | met |
| Start-up, supply ramp to right fire bits | at most 2 us | 0.395 us | ss_cold | 0.275 us | met on the schematic |
| Model against the transistors, share of full scale | at most 2% | 0.864% | tt | | met |
| Failed checks of the sequencer bench around the model | 0 | 0 | Icarus | | met |
| Unknown outputs after reset from unknown state | 0 | 0 | Icarus | | met |
| Route violations of the sequencer in the OpenROAD flow | 0 | 0 | sky130hd | | met |
| Worst setup slack, slow and fast libraries, 5% derate | at least 0 ns | 1.333 ns | slow | | met |
| Worst hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.121 ns | fast | | met |
| Integrated output noise, estimated from .noise (stretch) | at most 1 mV rms | 0.828 mV rms | ff_hot | 0.504 mV rms | met |
| DC supply rejection, worst of 30 samples (stretch) | at least 50 dB | 77.7 dB | tt, sample 22 | | met |

In the same run signoff/core.toml found no DRC violation in any of the six cells, matched all six by LVS, extracted them, gave the same settling figures as hutin.toml, and its planted fault, a missing contact column in the OTA, was caught by LVS. signoff/hutin.toml caught its three planted faults: vocm and vbn exchanged on the CMFB's p1 refresh switches by the output common-mode row (161 to 270 mV over the corners), one side's Cf halved in the schematic and the drawing by the model row (23.2%), and the strobe one tick late by the logic bench (420 failed checks).

The flip row's searches, with the charge as a packet 5 ns into integration, gave -0.56, +0.03, +0.07, +0.84 and +1.67 mV at -0.55, -0.3, 0, +0.3 and +0.55 V with the threshold pins driven through 1 kohm and 1 pF, -0.56 and +1.66 mV at -0.55 and +0.55 V through 100 ohm, and +0.01 and +0.49 mV through 5 kohm. In the mismatch row's 30 samples the threshold error had a mean of -5.66 mV beside its 5.88 mV sigma. The comparator's part (the output at the flip less the threshold) had a sigma of 4.54 mV and the OTA's offset a mean of -6.15 mV and a sigma of 1.87 mV. The noise bench put the comparator's front end at 0.41 to 0.73 mV rms and its sampling kT/C at 0.14 to 0.19 mV rms of the output noise over the corners (0.51 and 0.16 mV rms at tt). The neuron bench's ten placed frames lay within 0.86 mV of their places at every corner (0.78 mV at tt), and the output common mode at the strobe grew by 0.05 to 0.12 mV for each uA of the column's common-mode current.

![Neuron outputs and fire bits at tt](doc/neuron_tt.png)

The plot shows the neuron bench's frames at tt from the same run, the fixed run up to frame 12 and then the placed run, drawn by scripts/plot_neuron.py.

## Layout

Every analog cell is drawn by its own short gdstk script under layout/ from the kit's layer rules, with straps placed by hand (`make layout`). The scripts share layout/drawing.py, which holds the kit's layers, via stacks, tap rings, MIM units and a row of transistor fingers, and nothing more. All six cells pass Magic's and KLayout's DRC and netgen's LVS in signoff/core.toml, and every bench of signoff/hutin.toml simulates their extracted netlists (capacitance only).

| Cell | Script | Size (um) |
|---|---|---|
| bias | layout/bias.py | 34.1 by 33.8 |
| ota | layout/ota_cmfb.py | 39.6 by 92.1 |
| cmfb | layout/ota_cmfb.py | 28.2 by 49.6 |
| integrator | layout/integrator.py | 121.1 by 71.4 |
| comparator | layout/comparator.py | 32.3 by 77.0 |
| phases | layout/phases.py | 54.2 by 13.8 |

![Floorplan of the six cells](doc/layout.png)

The floorplan above is the one that scripts/floorplan.py places (`make floorplan`): the integrator at the bottom with its switch buses along its lower edge, the phases block under it turned upside down so that its outputs face those buses, the CMFB, the OTA and the comparator in a row above the integrator, and the bias on top. The sequencer's standard cells are placed by the flow under the phases block. The script reads each cell's pin labels, takes every net between cells as the half perimeter of its pins (the longer of each mirrored pair, outp and outn, colp and coln) at 0.2 fF per um of metal 2 and 3, and writes the estimated wiring into spice/wiring.spice (between the analog cells) and spice/wiring_sequencer.spice (to the sequencer). spice/hutin.spice includes both, and every bench that wires the blocks itself includes the first. The estimates run from 1.9 fF (rsto, 10 um) to 45 fF (vocm, 225 um).

Where each matched group sits:

| Cell | Group | Where it sits |
|---|---|---|
| ota | Top sources XMP3, XMP4 | Two interdigitated rows under the vdd ring, a dummy finger at each row end. With 25 fingers each, the first row is split at its centre. |
| ota | PMOS cascodes XMP5, XMP6 and the tail cascode XMTC | One row of two-finger islands in the order TTTT ABBABAAB TTTT, a dummy island at each end. XMTC's fingers equal the output cascodes' and share their vbpc bar. |
| ota | Tail XMT | Two halves of five rows of five bias units either side of the input pair, in the vdd well that surrounds the pair's well, each row ending in a one-finger drain on the side facing the pair so that the halves are mirror images |
| ota | Input pair XMP1, XMP2 | The middle of the cell, in its own nwell tied to the tail by an ntap ring, as two rows ABBA over BAAB with a dummy at each row end |
| ota | NMOS cascodes XMN5, XMN6 | Interdigitated ABAB below the supply well, dummy islands at the ends |
| ota | Sinks XMN1 to XMN4 | The bottom two rows inside the ptap ring. Each drain is shared by a vbn finger and a vcmfb finger of one side, and the second row reverses the order, so all four share one centroid. |
| cmfb | Capacitors | A 2 by 2 array, C1P top left and C1N bottom right, C2P bottom left and C2N top right |
| cmfb | Switches | One band below the array, each a transmission-gate column, the p side on the left and the n side mirrored on the right. S3 is a two-finger gate, S1 takes the late phases p1d and p1db, and the four late-phase buses run outermost. |
| integrator | Cf | Four 12.18 um MIM units a side in a 2 by 4 core, ABBA over BAAB, inside a ring of sixteen dummy units with both plates on vss. The top plates (colp, coln) meet two metal 4 lanes in the channel between the matched rows, and the bottom plates (outp, outn) reach lanes above and below the core. The B side's wiring is the A side's turned by 180 degrees, because no mirror maps ABBA over BAAB onto itself. |
| integrator | Reset switches | A block on each side of the array, mirror images of each other: the output-plate PMOS in its vocm well at the top, the input-plate switch and its half-size dummy side by side at mid-height, the output-plate NMOS at the bottom |
| comparator | Sampling capacitors XCSP, XCSN | Two 14 um squares side by side at the top, mirror images, each with the ring on its outer side, their gp and gn lines on equal metal 4 trunks |
| comparator | Switches | Under each capacitor its threshold and output switches, mirrored about the cell's axis, and the gate-zeroing switches at the centre sharing one vocm strip, their PMOS in a vocm well |
| comparator | Preamplifier pair XP1, XP2 and loads XL1, XL2 | Two centred rows, loads over pair, each in the order D, pn A vdd B pp, D, pp B vdd A pn, D (ABBA with a dummy at each end and in the middle) |
| comparator | StrongARM pair XM1, XM2, latch and SR latch | The input pair mirrored about its shared tail strip with dummies at the ends, the latch pairs and precharge devices mirrored, and the buffers and NAND gates in mirrored columns below |
| bias | XMV with the feed XMS | The top row: dummy, 10 XMS fingers, XMV, then 10 XMS fingers and a dummy, so XMV's gate sits 0.3 um from the feed's centroid |
| bias | XMR, XMM1, XMM5 and XMM4, XMM3, XMM6 | Three-island rows with the reference diode at the centre and the mirrors as mirror images either side, a dummy at each end |
| bias | Replica XMC3 with its cascode XMC2 | The NMOS band, XMC2 split in two halves mirrored about XMC3's centre |
| phases | Gates | One row of 35 gate columns in signal-flow order, each PMOS over its NMOS. Every output leaves the bottom edge on a metal 3 trunk of the same length, so the two sides' switch drivers see equal wire. |

Magic counts metal 4 over metal 3 inside each MIM's capm area (about 84 aF/um2) on top of the kit's MIM model, which already holds it. The extracted integrator therefore carries 53.1 fF across each Cf (the neuron bench in the CI run of commit e3c6fb1), 4.4% of it, most of which the silicon would not have, and the CMFB's and the comparator's capacitors carry the same. The neuron and flip benches add the extracted wiring across each Cf to their copy of Cf, so a frame is judged by the capacitance that the simulated integrator has (doc/failures.md).

## Using it

You need the machine's tools: ngspice, Yosys, Icarus Verilog, OpenROAD with the stock OpenROAD flow under FLOW_HOME (/opt/orfs/flow), Magic, netgen and KLayout, the SKY130 PDK under PDK_ROOT (/opt/pdk) and the sign-off command `signoff`. The project relies on `signoff` to judge its figures, and only a run whose last line reads SIGNOFF PASS is signed off. Python 3 needs numpy, pytest and gdstk, and matplotlib for the plots (`pip install numpy pytest gdstk matplotlib`), and `make layout-png` needs KLayout's Python module.

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer, runs the whole neuron at tt and plots its outputs and fire bits to build/neuron_tt.png |
| `make test` | Runs what CI runs: draws the layout, runs the Python tests, then `signoff run signoff/core.toml` and `signoff run signoff/hutin.toml` whole, then prints signoff/pending |
| `make layout` | Draws the six analog cells into build/layout (needs gdstk) |
| `make floorplan` | Places the cells and rewrites the estimated wiring between them into spice/wiring.spice and spice/wiring_sequencer.spice |
| `make layout-png` | Renders the floorplan to doc/layout.png with KLayout's Python module |
| `make flow` | Takes the sequencer through the stock OpenROAD flow on sky130hd into build/flow, and prints its route violations and slacks |
| `make linearity` | Runs the model bench at tt for the model's parameters, sweeps the model over full scale in 1 mV steps and rewrites doc/linearity.md and doc/linearity.png |
| `make characterise` | Characterises the OTA with its loads at the four corners outside CI and rewrites doc/characterisation.md |
| `make crossings` | Runs the short benches at the crossing corners outside CI and rewrites doc/crossings.md |
| `make review` | Runs the design review's cases outside CI: the neuron with vcmfb started at 0 V and at vdd at tt and ss_cold, and the flip at +0.3 V at tt with the threshold common mode moved by 5 mV either way |
| `make gmid` | Builds the gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the four corners under build/gmid |
| `signoff sim signoff/hutin.toml BENCH --corner tt` | Runs one bench at one corner while designing |

`python3 scripts/gmid.py query pfet_01v8_lvt ss_hot 0.5 7` reads one row of the tables (device, corner, L in um, gm/ID). The sizing comments beside the devices quote these tables. `python3 scripts/datasheet_plots.py build/signoff/hutin` draws the datasheet's curves from a whole `signoff run` of signoff/hutin.toml.

flow/run.sh runs Yosys inside the flow with TERM set to xterm, because its ABC step waited for ever with TERM unset or dumb on this machine.

## Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block (bias, ota, cmfb, integrator, comparator, phases), the top level hutin.spice, and the generated wiring between the cells (wiring.spice, wiring_sequencer.spice) |
| layout/ | One gdstk script a drawn cell, their shared drawing steps (drawing.py) and the floorplan picture's renderer |
| rtl/sequencer.sv | The sequencer, with its self-checking Icarus bench rtl/sequencer_tb.sv |
| model/hutin.sv | The real-number SystemVerilog model of the analog core |
| flow/ | The OpenROAD flow script for the sequencer, its configuration and its constraints |
| scripts/ | Sequencer synthesis and its SPICE writer, the floorplan, gm/ID tables, the neuron bench's frame patterns, the plots, the linearity sweep, the characterisation, and the crossing runs with their corners (crossings.toml) |
| benches/ | The column bench, one ngspice deck or command bench for each figure, the Icarus testbenches of the model and the logic, and the post scripts that read their raw files |
| hutin/ | The raw-file and log readers, the ngspice session that the searches share, and the measurement functions that the benches and scripts use |
| tests/ | pytest tests, with the decks and logs they read in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations (core.toml for the drawn cells, hutin.toml for the neuron), the locked limits (core, hutin and bank) and the pending list |
| doc/ | The datasheet with its curves, the characterisation, linearity and crossings tables, the design review table and the design failures met so far |

## Benches

Each figure has a plain ngspice deck or a command bench under benches/, listed in signoff/hutin.toml. A deck prints `name = value` lines, and a post script computes with the package hutin what .meas cannot. Every bench simulates every analog cell as extracted from its layout, with the floorplan's wiring between them (spice/wiring.spice).

| Bench | In CI | Figures | Method | CPU at tt |
|---|---|---|---|---|
| settle | yes | settle_ns | A 200 uA packet of 2.85 ns on each side in turn from a defined start, both signs, time from the packet to the last exit from 0.5% of the step, at reltol 1e-3 | 60 s (c) |
| loop | yes | ugf_mhz, pm_deg | DC loops closed through 1 GH inductors, Tian's injection at the OTA outputs in differential mode, ugf = f_c/beta | 10 s (c) |
| cmloop | yes | pm_deg | Tian's injection at vcmfb with the switches held in p2 | 9.5 s |
| neuron | yes | wrong_fires, vocm_error_mv, idd_ma | Command bench benches/neuron.py, the whole neuron with the sequencer's gate netlist in two runs side by side at reltol 1e-3. One runs twelve frames of known charge against thresholds up to plus and minus 0.45 V. The other runs the last of them again and then ten frames of six to eight cells whose thresholds sit 25 mV (30 mV for the +0.45 V case) from their own output on either side, placed from a first pass of the same frames. Each frame is judged by the charge that the cells drew, probed at their end of the column lines, over Cf with the wiring that the extracted integrator holds across it. A frame that lands more than 1 mV from its place counts as a wrong fire bit. It also prints the strobe common mode against the column's common-mode current. | 8 min 25 s (5 min 18 s of wall time on two threads) |
| flip | yes | flip_error_mv | Command bench benches/flip.py, one worker a search: -0.55, -0.3, 0, +0.3 and +0.55 V with the threshold pins through 1 kohm and 1 pF, and -0.55 and +0.55 V through 100 ohm and through 5 kohm. Each search runs in one ngspice session. A trial is the analog neuron, its phases driven by bench sources as the sequencer times them, from reset through a full-scale frame of each sign to the searched frame. After a gain trial, each trial is placed by a secant step on the measured output, first 0.3 mV either side of the threshold, until the flip lies in a bracket of 1 mV. The error is the output at the strobe at the flip less the threshold at the pins' sources, and the flip charge over the measured Cf is printed beside it. | 15 min 26 s (2 min 58 s of wall time on five workers) |
| mismatch | yes | threshold_error_mv | Command bench benches/mismatch.py, one sample a worker and each sample's trials in one ngspice session: the blocks without the sequencer, one frame a trial, first with no charge (the OTA's offset and the zero output), then the flip at +0.57 V searched as in flip to a 2 mV bracket, 30 fixed-seed samples | 23 min 36 s (8 min 55 s of wall time on three workers) |
| startup | yes | ready_us | Supply ramped in 0.2 us, rst_n released 0.1 us later, 0.7 us run at reltol 1e-3, ready at the first strobe after which every fire bit is right and the output common mode stays within 50 mV | 4 min 22 s |
| noise | yes | output_noise_mvrms | .noise of the integrator in integration and of the comparator's front end, plus reset and sampling kT/C. It is an estimate from .noise, because ngspice has no periodic noise analysis | 28 s (c) |
| psrr | yes | psrr_db | DC supply sweep of the OTA in unity gain, 30 fixed-seed samples | 55 s (c) |
| model | yes | agreement_pct | Command bench benches/model.py. Block simulations set the model's parameters (integrator packets, the loop, the column's cells at three line levels, the comparator alone), then the transistor neuron (reltol 1e-3) and the model in Icarus run the same eight charges after an empty frame, each frame read 0.2 ns before its own comparator clock. Two workers. | 7 min 14 s (4 min 40 s of wall time on two workers) |
| logic | yes | failures, unknown_outputs | Command bench benches/logic.py, the self-checking Icarus bench benches/logic_tb.sv of rtl/sequencer.sv around the model at the bench's own Cf, 24 frames and a reset from unknown state | 1.5 s |
| flow | yes | route_violations, setup_slack_ns, hold_slack_ns | Command bench flow/run.sh, the sequencer through the stock OpenROAD flow on sky130hd at the slow and fast libraries with a 5% derate | 1 min 26 s |
| gain | no | offset_mv, open_loop_gain_db | Unity-gain offset, then the open-loop gain with the loop broken at DC around it (`make characterise`) | 15 s, or 5 min 7 s with 30 samples (c) |
| cmgain | no | cm_gain_db, cm_to_cm_gain_db, cmrr_db | As gain, then the input common mode swept (`make characterise`) | 21 s, or 7 min 28 s with 30 samples (c) |
| cmp_delay | no | cmp_delay_ns | The comparator and the phases block with the sequencer's gates, falling clock edge to cmp at 1 mV of input and at full scale | 69 s |
| comparator_check | no | delays, supply current, decisions | The comparator with the phases block and the bias, decision times and supply current at 1 mV, and its decisions at +0.3 and plus and minus 0.57 V (`make crossings`) | 18 s |
| vcmfb_start | no | frames to settle | The whole neuron with vcmfb started at 0 V and at vdd, frames until the output common mode stays within 2 mV (`make review`) | 20 min 41 s at tt and ss_cold together (d) |
| flip_cm | no | flip errors | The flip search at +0.3 V with the threshold common mode at -5, 0 and +5 mV, one worker each (`make review`) | 4 min 28 s (1 min 36 s of wall time on three workers) (d) |

The CPU times are the user and system time of `signoff sim signoff/hutin.toml BENCH --corner tt` on commit a1fb54c, whose circuits, layout and benches are those of commit e3c6fb1, run two to five benches at a time with no more ngspice threads than the 8 cores, except:

- (c) by `make characterise` on commit 55abf88, three runs at a time while the crossings and the linearity sweep ran beside them
- (d) by `make review` on commits 55abf88 (vcmfb_start) and c3ec988 (flip_cm), while other runs shared the cores.

The benches that CI runs take 63.2 CPU-minutes at tt. The whole CI run, with every corner, 30 samples of mismatch and psrr and the three faults, took 139.1 CPU-minutes.

### Solver tolerance

Four benches run at reltol 1e-3 in place of the 1e-4 that signoff's header sets, each after it was run at both tolerances at tt on the tree that became the commit that made the change, with every analog cell extracted:

| Bench | Change at reltol 1e-3 | CPU time against 1e-4 | Commit |
|---|---|---|---|
| neuron | every frame's output within 0.43 mV, the strobe common mode within 0.23 mV | 42% | 314af85 |
| startup | the same ready time at tt and ss_cold | 68% | fe62170 |
| model (its transistor neuron) | agreement 0.864% against 0.835%, no frame moved by more than 0.17 mV | 69% | 4a55692 |
| settle | settle_ns within 1 ps at tt and ss_hot | 87% | e3c6fb1 |

Each moved its figures by less than a tenth of their margin to the row. The flip and mismatch searches stay at 1e-4, because their brackets are under 2 mV and no such comparison was run for them.

## CI time

The CI run of commit e3c6fb1 took 23 min 56 s of wall time and 139.1 CPU-minutes (8262 s user, 84 s system) on 8 cores, inside the 30 minutes and 200 CPU-minutes that CI must stay within, so a machine with two cores would need about 70 minutes of its 120 if CI kept both busy. signoff/core.toml's checks took 69 s. In signoff/hutin.toml the rows took 14 min 12 s and the three faults 7 min 57 s, in which the CMFB fault reran the neuron bench at the four corners. The neuron bench took 9 min 20 s of wall time from its first file to its last command log, the mismatch bench 8 min 36 s and the flip bench 5 min 18 s, side by side with the others. The Python tests took 43 s.

The same CI in a clean clone of commit 59cfccd, whose later changes are listed under Results, gave the same value for every row and fault in 20 min 22 s and 116.0 CPU-minutes (6887 s user, 74 s system), so the time of one run on this machine varies by about a sixth. A clean clone of commit adf2ecd, which changed only documents, gave the same value for every row and fault again in 24 min 31 s and 142.8 CPU-minutes (8481 s user, 85 s system). The run before the searches moved into ngspice sessions and the benches to reltol 1e-3, on commit ed8d307, took 204 CPU-minutes.

## Outside CI

These runs are records, not gates. Each names its commit, and all of them have the circuits, layout and benches of commit e3c6fb1, with every analog cell extracted.

- `make crossings` ran the short benches (settle, loop, cmloop, startup and the comparator check) once at eight corners that cross the ends of the specification's ranges: ss at 1.7 V and 0 C, ff at 1.7 V and 100 C with low passives, ff with high passives and ss with low passives at 1.7 V and 100 C, and sf and fs at 1.7 V at 0 and 100 C. In its run on commit c3ec988 (doc/crossings.md) every bench met every limit at every crossing. The worst figures were 12.64 ns of settling and 167.2 MHz of unity-gain frequency at fs_hot, 75.95 deg of CMFB margin at fs_cold, a start-up of 0.395 us at ss_cold, and a comparator decision of 1.82 ns at ss_cold with 2 mV in. The neuron, flip, mismatch, noise and psrr benches are not run at the crossings.
- `make characterise` (doc/characterisation.md, commit 55abf88) characterised the OTA with its loads at the four CI corners: offset sigma 1.88 to 1.91 mV, open-loop gain 53.8 to 56.4 dB, common-mode rejection 61.8 dB at worst (ff_hot), and supply rejection 66.9 dB at worst (ss_cold), each from 30 samples.
- `make linearity` (doc/linearity.md, commit a1fb54c) swept the model with the parameters of a model bench run at tt over full scale in 1 mV steps: the output departs from a line in charge by at most 0.039 mV, and the model's flip lies within 0.86 mV of each threshold from -0.55 to +0.55 V, which is within the sweep's 1 mV step.
- `make review` ran the design review's cases. vcmfb_start on commit 55abf88: vcmfb started at 0 V brought the output common mode within 2 mV of its settled value after 5 frames at tt and at ss_cold, and started at vdd after 0 frames at tt and 1 at ss_cold. flip_cm on commit c3ec988: the flip at +0.3 V lay +0.87, +0.84 and +0.87 mV from the threshold with the threshold common mode at -5, 0 and +5 mV.
- The neuron bench at fs_cold (fs, 1.7 V, 0 C), run on commit 200b1e1 through a copy of scripts/crossings.toml with the neuron bench of signoff/hutin.toml added: 0 wrong fire bits, the placed frames within 0.67 mV of their places, and the output common mode at the strobe 2.59 mV from vocm at worst, growing by 0.10 mV for each uA of the column's common-mode current. Running near-full-scale frames at this corner had reached 20.8 mV before the common-mode mend, on commit ed8d307.
- `signoff sim signoff/hutin.toml comparator_check --corner tt` on commit 55abf88: the comparator with the phases block and the bias drew 60.8 uA and decided in 1.06 and 1.14 ns with plus and minus 2 mV in, and took all six fixed cases at +0.3 and plus and minus 0.57 V right.

## Not built yet

HUTIN-16, the bank of sixteen neurons, is not built. signoff/pending, which CI prints, lists it with the parts that its design review findings need: the calibration run that places the bank's thresholds at each corner, the references vocm and vcmi for sixteen loops, the flip with sixteen comparators on one threshold line, and the bias lines sized for sixteen OTAs. signoff/bank.limits.toml holds its locked rows.
