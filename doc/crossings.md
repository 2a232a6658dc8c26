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

The figures below come from one run of `make crossings` on commit ef2d573 with uncommitted changes, on 2026-12-25. It took 77.0 CPU-minutes and 25.7 minutes with 3 runs at a time. The drawn cells (ota and cmfb) are simulated as extracted from their layout, and the other blocks from their schematics with estimated wire loads. A missed limit is marked in bold.

| Figure | Limit | ss_cold | ff_hot_low_vdd | ff_passives_high | ss_passives_low | sf_cold | sf_hot | fs_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| Integrator settling to 0.5% of a 0.4 V differential output step, either sign (settle.settle_ns) | at most 20 ns | 11.2 | 11.1 | 11.79 | 11.06 | 9.318 | 10.36 | 10.69 | 13.11 |
| OTA unity-gain frequency with the integrator load (loop.ugf_mhz) | at least 120 MHz | 301 | 214.1 | 191.1 | 250.5 | 294.9 | 230.9 | 271.8 | 199.8 |
| Differential loop phase margin (loop.pm_deg) | at least 60 deg | 89.71 | 90.38 | 91.62 | 91.3 | 92.28 | 91.52 | 91.15 | 92.06 |
| CMFB loop phase margin (cmloop.pm_deg) | at least 55 deg | 76.58 | 76.46 | 76 | 74.6 | 75.92 | 76.37 | 74.82 | 74.28 |
| Time from the supply ramp to correct fire bits with the output common mode within 50 mV (startup.ready_us) | at most 2 us | 0.355 | 0.275 | 0.275 | 0.315 | 0.355 | 0.275 | 0.355 | 0.275 |
| Comparator wrong decisions, fixed cases (comparator.wrong_decisions) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Comparator decision time, +2 mV (comparator.delay_pos_ns) | at most 2.5 ns | 0.8993 | 0.7655 | 0.7655 | 0.9718 | 0.7861 | 0.8446 | 0.7891 | 0.8905 |
| Comparator decision time, -2 mV (comparator.delay_neg_ns) | at most 2.5 ns | 0.9942 | 0.8374 | 0.8374 | 1.074 | 0.8591 | 0.9214 | 0.8747 | 0.9849 |

## Failures and misses

Every bench ran at every crossing and met every limit.

## CPU time

| Bench | CPU over all crossings | Longest run |
|---|---|---|
| settle | 7.9 min | 66 s at sf_hot |
| loop | 0.9 min | 7 s at ff_hot_low_vdd |
| cmloop | 0.9 min | 7 s at sf_cold |
| startup | 66.0 min | 641 s at fs_cold |
| comparator | 1.5 min | 13 s at sf_hot |

## Not covered

The neuron, flip, mismatch, noise and psrr benches are not run at the crossings. The output common-mode row (neuron.vocm_error_mv) is covered there only by the startup bench's condition of 50 mV at every strobe, and the fire bits only by the startup bench's frames.
