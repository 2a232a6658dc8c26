# Crossing runs

CI holds HUTIN at the corners tt, ss_cold, ss_hot, ff_hot. The corners below cross the ends of the specification's ranges (1.7 to 1.9 V and 0 to 100 C) in other ways, and each block's shortest bench is run once at each of them, outside CI. You run them again with `make crossings`, which rewrites this file. A run that fails to simulate is listed as failed.

## Corners

| Corner | Process | Supply | Temperature | Resistors and capacitors | Purpose |
|---|---|---|---|---|---|
| ss_cold | ss | 1.7 V | 0 C | high | Slow and cold, with high passives, the same as the CI corner ss_cold |
| ff_hot_low_vdd | ff | 1.7 V | 100 C | low | Fast and hot at low supply, with low passives |
| ff_passives_high | ff | 1.7 V | 100 C | high | Fast transistors against high passives |
| ss_passives_low | ss | 1.7 V | 100 C | low | Slow transistors against low passives |
| sf_cold | sf | 1.7 V | 0 C | typical | Slow NMOS against fast PMOS, cold |
| sf_hot | sf | 1.7 V | 100 C | typical | Slow NMOS against fast PMOS, hot |
| fs_cold | fs | 1.7 V | 0 C | typical | Fast NMOS against slow PMOS, cold |
| fs_hot | fs | 1.7 V | 100 C | typical | Fast NMOS against slow PMOS, hot |

The passive crossings are placed at 1.7 V and 100 C, where settling is slowest. gm/ID of the input pair falls as the temperature rises, so the unity-gain frequency is lowest when hot, and the switches have the least drive at low supply. No resistor of the kit is used in the blocks, so the res corner changes nothing there and the cap corner moves only the MIM capacitors. Low capacitance lowers Cf, and with it the feedback factor, and gives a larger output step for the same charge. High capacitance loads the outputs most.

## Benches

| Bench | Block | What it shows |
|---|---|---|
| settle | Integrator and OTA | Settling to 0.5% of a 0.4 V step from the column's packet |
| loop | OTA | Unity-gain frequency and phase margin of the differential loop |
| cmloop | CMFB | Phase margin of the common-mode loop |
| startup | Bias, phases and sequencer | Supply ramp to correct fire bits, with the output common mode within 50 mV at every strobe |
| comparator | Comparator | The comparator check (benches/comparator_check.spice) without its own supply and temperature, as a command bench |

The limits are the specification's rows, except those of the comparator, which has none. It is held to its function in the frame: no wrong decision, and a decision within the 2.5 ns of the strobe.

## Results

The figures below come from one run of `make crossings` on commit c3ec988, on 2026-12-26. It took 39.9 CPU-minutes and 13.3 minutes with 3 runs at a time. The cells bias, ota, cmfb, integrator, comparator, phases are simulated as extracted from their layout (capacitance only), with the floorplan's estimated wiring between them. The start-up bench's sequencer is simulated from the kit's standard-cell SPICE netlists. A missed limit is marked in bold.

| Figure | Limit | ss_cold | ff_hot_low_vdd | ff_passives_high | ss_passives_low | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| Integrator settling to 0.5% of a 0.4 V differential output step, either sign (settle.settle_ns) | at most 20 ns | 9.619 | 10.82 | 11.23 | 10.16 | 8.397 | 9.702 | 9.903 | 12.64 |
| OTA unity-gain frequency with the integrator load (loop.ugf_mhz) | at least 120 MHz | 245.2 | 189.1 | 167.3 | 208.8 | 250.5 | 200.9 | 219.5 | 167.2 |
| Differential loop phase margin (loop.pm_deg) | at least 60 deg | 93.47 | 88.8 | 89.54 | 90.68 | 90.55 | 89.7 | 92.12 | 90.54 |
| CMFB loop phase margin (cmloop.pm_deg) | at least 55 deg | 76.31 | 79.39 | 78.67 | 77.39 | 79.1 | 79.24 | 75.95 | 76.76 |
| Time from the supply ramp to correct fire bits with the output common mode within 50 mV (startup.ready_us) | at most 2 us | 0.395 | 0.275 | 0.275 | 0.315 | 0.355 | 0.315 | 0.355 | 0.275 |
| Comparator wrong decisions, fixed cases (comparator.wrong_decisions) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Comparator decision time, +2 mV (comparator.delay_pos_ns) | at most 2.5 ns | 1.722 | 1.045 | 1.04 | 1.499 | 1.584 | 1.362 | 1.105 | 1.141 |
| Comparator decision time, -2 mV (comparator.delay_neg_ns) | at most 2.5 ns | 1.818 | 1.126 | 1.124 | 1.61 | 1.638 | 1.437 | 1.21 | 1.26 |

## Failures and misses

Every bench ran at every crossing and met every limit.

## CPU time

| Bench | CPU over all crossings | Longest run |
|---|---|---|
| settle | 6.8 min | 54 s at fs_hot |
| loop | 1.1 min | 9 s at fs_hot |
| cmloop | 1.2 min | 10 s at ff_hot_low_vdd |
| startup | 28.4 min | 229 s at ff_hot_low_vdd |
| comparator | 2.3 min | 21 s at ss_cold |

## Not covered

The neuron, flip, mismatch, noise and psrr benches are not run at the crossings. The output common-mode row (neuron.vocm_error_mv) is covered there only by the startup bench's condition of 50 mV at every strobe, and the fire bits only by the startup bench's frames.
