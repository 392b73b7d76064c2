| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain of the whole channel after power-up and calibration, 1 kHz bridge signal, transient, typical corner | at least 25.6, at most 26.4 | 26.01 | | tt | 26.01 | 26.01 | met on the schematic |
| Gain of the whole channel after power-up and calibration, 1 kHz bridge signal, transient | at least 25.6, at most 26.4 | 26.01 | | tt | 25.95 | 26.01 | met on the schematic |
| Input-referred noise density at 10 kHz, 1 kohm bridge, source excluded (.noise) | at most 20 | 12 | | tt | 12 | 16.25 | met on the schematic |
| Small-signal gain, every value printed from 10 Hz to 10 kHz | at least 25.6, at most 26.4 | 26 | | tt | 25.98 | 26.02 | met on the schematic |
| Phase margin of the first op-amp in its loop | at least 55 | 91.5 | | tt | 75.25 | 91.5 | met on the schematic |
| Phase margin of the second op-amp in its loop | at least 55 | 93 | | tt | 93 | 93.75 | met on the schematic |
| Phase margin of the first op-amp in its loop, at 1.62 V and -40 C on the fast corner (fast transistors, low passives); the specification's limit at a corner of its ranges that the locked corners leave out | at least 55 | 74.75 | | tt | 74.75 | 74.75 | met on the schematic |
| Input-referred offset after calibration, magnitude, over the fixed-seed mismatch set | at most 250 | 20 | | tt | 12 | 70.5 | met on the schematic |
| Clock cycles from reset release to calibration done, over the fixed-seed mismatch set | at most 100 | 74.5 | | tt | 74.5 | 74.5 | met on the schematic |
| CMRR at 1 kHz, common-mode tone on the bridge, over the fixed-seed mismatch set (typical corner) | at least 60 | 66.5 | | tt | 65.25 | 67 | met on the schematic |
| CMRR at 1 kHz with the trim words at opposite ends of their range, where the tails' change with common mode moves the trims most | at least 60 | 64 | | tt | 63.5 | 64 | met on the schematic |
| Input-referred offset in the state the part stays in after calibration, magnitude: the core on an operating point in normal mode with the words the calibration found | at most 250 | 22 | | tt | 13 | 64.5 | met on the schematic |
| Worst setup or hold slack of the logic at the slow corner, 5% derate | at least 0 | 0.9073 | | tt | 0.9073 | 0.9073 | met on the schematic |
| Worst setup or hold slack of the logic at the fast corner, 5% derate | at least 0 | 0.244 | | tt | 0.244 | 0.244 | met on the schematic |
| Sigma of the latch's trip point, the differential input at which its decision flips (signed), at the common mode 1.03 V where the op-amp's first stage holds PA and PB during calibration at tt; found by bisection over single strobes in the latch's block bench | at most 3 | 1.337 | | tt | 1.337 | 1.337 | met on the schematic |
