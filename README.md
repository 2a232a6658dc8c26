# HUTIN

HUTIN is a charge-integrating column neuron for an analog matrix-vector accelerator on SKY130, designed at transistor level. It integrates the differential current of one synapse column for 25 ns, compares the integrated voltage with a differential threshold, and fires one decision bit every 40 ns at a 25 MHz frame rate from a 200 MHz clock. It runs from one 1.7 to 1.9 V supply over 0 to 100 C.

The core is a PMOS-input fully differential folded-cascode OTA with switched-capacitor common-mode feedback (CMFB), carried to 1.8 V. The design rests on a split reset: the input plates of the feedback capacitors return to vcmi (0.4 V) and the output plates to vocm (0.9 V), so the PMOS pair and its tail stay saturated at 1.7 V when slow and cold while the outputs swing about mid-supply. The input plates are released a gate delay before the output plates, so the charge that the output-plate switches release cannot change the charge held on the input plates. A StrongARM comparator with a second input pair on the threshold pins compares the two differences directly, without a subtractor. Each of its four inputs carries a gate dummy that gives back, a buffer delay after the tail falls, the channel charge that its input device draws at the strobe, so the kickback does not magnify the threshold. The cancellation holds while the threshold pins see about the integrator's own output impedance (1 kohm and 1 pF in the benches), because the comparator alone driven through 100 ohm at its inputs and 1 kohm at its threshold pins flipped 55 to 60 mV early at 0.5 V.

```
 column (bench)          integrator                          comparator            sequencer
 +------------+ colp  +---------------------------+ outp  +----------------+    +---------------+
 | nfet cells |------>| Cf 1.2 pF (cap_mim_m3_1)  |------>| StrongARM with |--->| 8 ticks/frame |---> fire
 | 0.5 pF per |------>| plate reset to vcmi, vocm |------>| input and      |    | fire register |
 | side       | coln  | folded-cascode OTA, SC    |       | threshold pair |    +-------+-------+
 +-----^------+       | CMFB                      | outn  +--^--------^----+            |
       |              +-----^----------------^----+          |        | clkc          | rst integ strobe init
       | integ              | vbp vbpc vbnc vbn | switches  vthp,vthn |               |
       |              +-----+-----+   +--------+--------------------+-+               |
       |              | bias      |   | phases (transistor gates)     |<--------------+
       |              | from iref |   +---------------+---------------+
       |              +-----------+                   |
       +----------------------------------------------+ integ, only after the input plates are free
```

Current sunk from colp raises outp, so the differential output is (Qp - Qn)/Cf, and fire is 1 when outp - outn exceeds vthp - vthn. Full scale is 0.6 V of differential output in either sign.

The datasheet, doc/datasheet.md, describes the neuron for you as a user of the IP: its pins, the frame timing, how to set vcmi, vocm and the threshold, the electrical table over the corners, the OTA characterisation, the main curves, the real-number model and the changes from the classic folded-cascode integrator.

## Results

Every figure below comes from one run: `bash .ci/run` in a clean clone of commit 7d78474, in which `signoff run signoff/ota_cmfb.toml` and `signoff run signoff/hutin.toml` both ended SIGNOFF PASS. signoff/pending then held only the datasheet, which a later commit added with these figures. The OTA and the CMFB are simulated as extracted from their layout (capacitance only), and the other blocks from their schematics with estimated wire loads. The worst value over the corners that the row names is shown, with its corner. signoff prints the transistor rows as met on the schematic, because in signoff/hutin.toml the blocks other than the OTA and the CMFB stay schematics, while signoff/ota_cmfb.toml judges the settling row on the extracted cells alone. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C), ss_hot (ss, 1.7 V, 100 C) and ff_hot (ff, 1.9 V, 100 C). doc/datasheet.md gives every corner's figure.

| Row | Limit | Worst | Where | Best | Status |
|---|---|---|---|---|---|
| Integrator settling to 0.5% of a 0.4 V step | at most 20 ns | 12.27 ns | ss_hot | 9.67 ns | met |
| OTA unity-gain frequency with the integrator load | at least 120 MHz | 214 MHz | ff_hot | 301 MHz | met |
| Differential loop phase margin | at least 60 deg | 88.9 deg | ff_hot | 91.6 deg | met |
| CMFB loop phase margin | at least 55 deg | 75.2 deg | ss_hot | 78.0 deg | met |
| Output common mode, largest distance from 0.9 V | at most 50 mV | 12.5 mV | ss_cold | 8.0 mV | met |
| Wrong fire bits, typical corner | 0 | 0 | tt | | met |
| Wrong fire bits, every corner | 0 | 0 | all four | | met |
| Output at the strobe at the flip less the threshold, -0.55 to +0.55 V | at most 10 mV | 3.25 mV | tt, +0.3 V | | met |
| Firing-threshold error sigma, 30 samples at +0.57 V | at most 10 mV | 7.10 mV | tt | | met |
| Total supply current | at most 3 mA | 1.32 mA | tt | | met |
| Start-up, supply ramp to right fire bits | at most 2 us | 0.355 us | ss_cold | 0.235 us | met |
| Model against the transistors, share of full scale | at most 2% | 1.25% | tt | | met |
| Failed checks of the sequencer bench around the model | 0 | 0 | Icarus | | met |
| Unknown outputs after reset from unknown state | 0 | 0 | Icarus | | met |
| Route violations of the sequencer in the OpenROAD flow | 0 | 0 | sky130hd | | met |
| Worst setup slack, slow and fast libraries, 5% derate | at least 0 ns | 1.333 ns | slow | | met |
| Worst hold slack, slow and fast libraries, 5% derate | at least 0 ns | 0.126 ns | fast | | met |
| Integrated output noise, estimated from .noise (stretch) | at most 1 mV rms | 0.979 mV rms | ff_hot | 0.678 mV rms | met |
| DC supply rejection, worst of 30 samples (stretch) | at least 50 dB | 77.4 dB | tt, sample 28 | | met |

In the same run, signoff/ota_cmfb.toml gave the same settling figures on the extracted cells at every corner, DRC and LVS clean in both cells, and the missing-contact fault caught by LVS. The four planted faults were caught: the missing contact column by LVS, vocm and vbn exchanged on the CMFB's p1 refresh switches by the output common-mode row (161 to 268 mV over the corners), one side's Cf halved by the model row (26.7%), and the strobe one tick late by the logic bench (420 failed checks). The flip row's five searches gave +1.47, +2.90, +0.05, -3.25 and -2.22 mV at -0.55, -0.3, 0, +0.3 and +0.55 V, and the neuron bench's ten placed frames lay within 0.19 mV of their places at every corner.

The whole run took 36 min 39 s on 8 cores and 223 CPU-minutes, over the 30-minute aim. `signoff run signoff/hutin.toml` spent 24 min 26 s on the rows and 10 min 40 s on the faults. The rows are bound by CPU (about 176 CPU-minutes on 8 cores), most of it in the neuron bench with its extracted OTA of 194 finger devices at four corners and the flip bench's 45 trials. The faults take that long because signoff gives each of the three faults two cores, so the CMFB fault reruns the neuron bench two corners at a time. The flip bench took 19 min 34 s of wall time beside the other benches, over the 15-minute aim, and 8 min 39 s when timed for the CPU table below. The same CI on commit d96ea7c, whose circuits and benches are those of commit 7d78474 and whose figures came out the same, took 27 min 11 s and 162 CPU-minutes (17 min 46 s on the rows and 8 min 9 s on the faults), so the wall time of CI on this machine varied by a third between runs of the same benches.

![Neuron outputs and fire bits at tt](doc/neuron_tt.png)

The plot shows the neuron bench's frames at tt from the same run, the fixed run up to frame 12 and then the placed run, drawn by scripts/plot_neuron.py.

## Layout

The OTA and the CMFB are drawn as two leaf cells by layout/ota_cmfb.py with gdstk, from the kit's layer rules and with straps placed by hand (`make layout`). Both pass Magic's and KLayout's DRC and netgen's LVS, and every bench of signoff/hutin.toml simulates their extracted netlists (capacitance only). The ota cell is 39.6 by 89.8 um and the cmfb cell 28.2 by 45.2 um.

![OTA (left) and CMFB (right)](doc/layout.png)

The OTA has its supply at the top and its ground at the bottom. The nets of the p side (foldp, outp, inp, topp) run on metal3 trunks on the left and those of the n side mirror them on the right, so foldp and foldn extract within 0.3 fF of each other (39.9 and 40.2 fF in the CI run of commit b0b8329).

| Group | Where it sits |
|---|---|
| Top sources XMP3, XMP4 | Two interdigitated rows under the vdd ring, a dummy finger at each row end. With 25 fingers each, the first row is split at its centre. |
| PMOS cascodes XMP5, XMP6 | One row of two-finger islands in the order ABBABAAB, a dummy island at each end |
| Input pair XMP1, XMP2 | The middle of the cell, in its own nwell tied to the tail by an ntap ring, as two rows ABBA over BAAB with a dummy at each row end |
| Tail XMT | Two halves of four rows each, either side of the input pair, in the vdd well that surrounds the pair's well |
| NMOS cascodes XMN5, XMN6 | Interdigitated ABAB below the supply well, dummy islands at the ends. Their centroids are 1.4 um apart, which was taken so that the folding nodes match. |
| Sinks XMN1 to XMN4 | The bottom two rows inside the ptap ring. Each drain is shared by a vbn finger and a vcmfb finger of one side, and the second row reverses the order, so all four share one centroid. |
| CMFB capacitors | A 2 by 2 array, C1P top left and C1N bottom right, C2P bottom left and C2N top right |
| CMFB switches | One band below the array, each a transmission-gate column with the PMOS above the NMOS, the p side on the left with S1 in its own vocm well at the outer end, the start switch and its dummy at the centre, and the n side mirrored on the right |

In the CMFB, outp and outn cannot be exact mirror images because C1P and C1N sit on a diagonal, so the outp path is 2.9 um longer.

## Using it

You need the machine's tools: ngspice, Yosys, Icarus Verilog, OpenROAD with the stock OpenROAD flow under FLOW_HOME (/opt/orfs/flow), the SKY130 PDK under PDK_ROOT (/opt/pdk) and the sign-off command `signoff`. The project relies on `signoff` to judge its figures, and only a run whose last line reads SIGNOFF PASS is signed off. Python 3 needs numpy, pytest and gdstk, and matplotlib for the plots (`pip install numpy pytest gdstk matplotlib`), and `make layout-png` needs KLayout's Python module.

| Command | What it does |
|---|---|
| `make` | Synthesises the sequencer, runs the whole neuron at tt and plots its outputs and fire bits to build/neuron_tt.png |
| `make test` | Runs what CI runs: draws the layout, runs the Python and logic tests, then `signoff run signoff/ota_cmfb.toml` and `signoff run signoff/hutin.toml` whole, then prints signoff/pending |
| `make layout` | Draws the OTA and the CMFB with layout/ota_cmfb.py into build/layout/ota.gds and build/layout/cmfb.gds (needs gdstk, `pip install gdstk`) |
| `make layout-png` | Renders both cells to doc/layout.png with KLayout's Python module |
| `make flow` | Takes the sequencer through the stock OpenROAD flow on sky130hd into build/flow, and prints its route violations and slacks |
| `make linearity` | Runs the model bench at tt for the model's parameters, sweeps the model over full scale in 1 mV steps and rewrites doc/linearity.md and doc/linearity.png |
| `make characterise` | Characterises the OTA with its loads (offset, open-loop and common-mode gain, unity-gain frequency and phase margin, supply rejection, noise, settling) at the four corners outside CI and rewrites doc/characterisation.md |
| `make crossings` | Runs the short benches at the crossing corners outside CI and rewrites doc/crossings.md |
| `make review` | Runs the design review's cases outside CI: the neuron with vcmfb started at 0 V and at vdd, and the flip at +0.3 V with the threshold common mode moved by 5 mV either way |
| `make gmid` | Builds the gm/ID tables of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the four corners under build/gmid |
| `signoff sim signoff/hutin.toml BENCH --corner tt` | Runs one bench at one corner while designing |

`python3 scripts/gmid.py query pfet_01v8_lvt ss_hot 0.5 7` reads one row of the tables (device, corner, L in um, gm/ID). The sizing comments beside the devices quote these tables. `python3 scripts/datasheet_plots.py build/signoff/hutin` draws the datasheet's curves from a whole `signoff run` of signoff/hutin.toml.

flow/run.sh runs Yosys inside the flow with TERM set to xterm, because its ABC step waited for ever with TERM unset or dumb on this machine.

## Files

| Path | Contents |
|---|---|
| spice/ | One hand-written subcircuit a block (bias, ota, cmfb, integrator, comparator, phases) and the top level hutin.spice |
| layout/ | The gdstk script that draws the OTA and the CMFB, and the script that renders them |
| rtl/sequencer.sv | The sequencer, with its self-checking Icarus bench rtl/sequencer_tb.sv |
| model/hutin.sv | The real-number SystemVerilog model of the analog core |
| flow/ | The OpenROAD flow script for the sequencer, its configuration and its constraints |
| scripts/ | Sequencer synthesis and its SPICE writer, gm/ID tables, the neuron bench's frame patterns, the plots, the linearity sweep, the characterisation, and the crossing runs with their corners (crossings.toml) |
| benches/ | The column bench, one ngspice deck or command bench for each figure, the Icarus testbenches of the model and the logic, and the post scripts that read their raw files |
| hutin/ | The raw-file and log readers and the measurement functions that the benches and scripts use |
| tests/ | pytest tests, with the decks and logs they read in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | The sign-off configurations (hutin.toml for the neuron, ota_cmfb.toml for the drawn cells), the locked limits and the pending list |
| doc/ | The datasheet with its curves, the characterisation, linearity and crossings tables, the design review table and the design failures met so far |

## Benches

Each figure has a plain ngspice deck or a command bench under benches/, listed in signoff/hutin.toml. A deck prints `name = value` lines, and a post script computes with the package hutin what .meas cannot. Every bench simulates the OTA and the CMFB as extracted from their layout and the other blocks from their schematics.

| Bench | In CI | Figures | Method | CPU at tt |
|---|---|---|---|---|
| settle | yes | settle_ns | A 200 uA packet of 2.85 ns on each side in turn from a defined start, both signs, time from the packet to the last exit from 0.5% of the step | 41 s |
| loop | yes | ugf_mhz, pm_deg | DC loops closed through 1 GH inductors, Tian's injection at the OTA outputs in differential mode, ugf = f_c/beta | 5 s |
| cmloop | yes | pm_deg | Tian's injection at vcmfb with the switches held in p2 | 4 s |
| neuron | yes | wrong_fires, vocm_error_mv, idd_ma | Command bench benches/neuron.py, the whole neuron with the sequencer's gate netlist in two runs side by side. One runs twelve frames of known charge against thresholds up to plus and minus 0.45 V. The other runs the last of them again and then ten frames of six to eight cells whose thresholds sit 25 mV (30 mV for the +0.45 V case) from their own output on either side, placed from a first pass of the same frames. A frame that lands more than 1 mV from its place counts as a wrong fire bit. | 8 min 7 s (4 min 48 s of wall time on two threads) |
| flip | yes | flip_error_mv | Command bench benches/flip.py, one worker a threshold (-0.55, -0.3, 0, +0.3, +0.55 V). Each trial is the whole neuron from reset, a full-scale frame of each sign, then the searched frame. A gain trial sets a bracket of 25 mV either side of the threshold, and eight steps bisect one side's packet width to 0.2 mV. The error is the output at the strobe (37.4 ns into the frame) at the flip less the threshold at the pins, and the flip charge over the measured Cf is printed beside it. | 40 min 55 s (8 min 39 s of wall time on five workers) |
| mismatch | yes | threshold_error_mv | The blocks without the sequencer, one frame a trial, bisection at +0.57 V, 30 fixed-seed samples | 31 min 35 s (4 min 45 s of wall time on eight workers) |
| startup | yes | ready_us | Supply ramped in 0.2 us, rst_n released 0.1 us later, 1 us run | 4 min 54 s |
| noise | yes | output_noise_mvrms | .noise of the integrator in integration and of the comparator's input stage, plus reset kT/C. It is an estimate from .noise, because ngspice has no periodic noise analysis | 15 s |
| psrr | yes | psrr_db | DC supply sweep of the OTA in unity gain, 30 fixed-seed samples | 40 s |
| model | yes | agreement_pct | Command bench benches/model.py. Block simulations set the model's parameters (integrator packets, the loop, the column's cells at three line levels, the comparator alone), then the transistor neuron and the model in Icarus run the same eight charges after an empty frame. Two workers. | 3 min 3 s (2 min 7 s of wall time on two workers) (a) |
| logic | yes | failures, unknown_outputs | Command bench benches/logic.py, the self-checking Icarus bench benches/logic_tb.sv of rtl/sequencer.sv around the model, 24 frames and a reset from unknown state | 1.2 s |
| flow | yes | route_violations, setup_slack_ns, hold_slack_ns | Command bench flow/run.sh, the sequencer through the stock OpenROAD flow on sky130hd at the slow and fast libraries with a 5% derate | 1 min 37 s |
| gain | no | offset_mv, open_loop_gain_db | Unity-gain offset, then the open-loop gain with the loop broken at DC around it (`make characterise`) | 9 s, or 236 s with 30 samples (b) |
| cmgain | no | cm_gain_db, cm_to_cm_gain_db, cmrr_db | As gain, then the input common mode swept (`make characterise`) | 13 s, or 291 s with 30 samples (b) |
| cmp_delay | no | cmp_delay_ns | The comparator and the phases block with the sequencer's gates, falling clock edge to cmp at 1 mV of input | 37 s |
| vcmfb_start | no | frames to settle | The whole neuron with vcmfb started at 0 V and at vdd, frames until the output common mode stays within 2 mV (`make review`) | 8 min 11 s |
| flip_cm | no | flip errors | The flip search at +0.3 V with the threshold common mode at -5, 0 and +5 mV, one worker each (`make review`) | 28 min 41 s (12 min 45 s of wall time on three workers) |

The CPU times are the user time of `signoff sim signoff/hutin.toml BENCH --corner tt`, measured on commit 7d78474 (cmp_delay, vcmfb_start and flip_cm on commit 68a738f, whose benches are the same) with the OTA and the CMFB extracted, while some of the other benches or a CI run ran beside them, except:

- (a) on commit 3a75b0a with the model bench's uncommitted first version, whose simulations are those of commit 7d78474;
- (b) by `make characterise` on commit 3a75b0a with uncommitted changes, whose circuits and benches are those of commit 7d78474.

The benches that CI runs take 92 CPU-minutes at tt. The whole CI run, with every corner and the four faults, took 223 CPU-minutes.

signoff/ota_cmfb.toml ran Magic's and KLayout's DRC on both cells in 4 s, netgen's LVS in 1 s and the extraction in 1 s in the CI run of commit 25c8e23.

`make review` runs, outside CI, `vcmfb_start` at tt and ss_cold (vcmfb started at 0 V and at vdd, frames until the output common mode stays within 2 mV) and `flip_cm` (+0.3 V with the threshold common mode at -5, 0 and +5 mV). Design checks that are not rows also run outside CI: benches/comparator_check.spice and scripts/comparator_flip.py characterise the comparator alone (decision time, supply current, flip point against threshold and common mode, 10 fixed-seed samples), and benches/cmp_delay.spice gives the strobe-to-cmp delay that flow/constraint.sdc uses.

## Crossings

Each block's shortest bench (settle, loop, cmloop, startup and the comparator check) was run once at the crossing corners that the specification's ranges allow: ss at 1.7 V and 0 C, ff at 1.7 V and 100 C with low passives, ff with high passives and ss with low passives at 1.7 V and 100 C, and sf and fs at 1.7 V at 0 and 100 C. `make crossings` runs them and rewrites doc/crossings.md, which holds the table. In its run on commit ef2d573 with uncommitted changes, whose circuits, layout and short benches equal those of commit 84cc566, with the OTA and the CMFB extracted, every bench met every limit at every crossing. The worst figures were 13.11 ns of settling at fs_hot and 191 MHz of unity-gain frequency at ff with high passives, both beyond the worst CI corners but well inside the limits. The neuron, flip, mismatch, noise and psrr benches are not run at the crossings.
