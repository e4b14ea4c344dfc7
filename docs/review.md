# NILDA design review findings and their tests

The design review of the plan raised eleven findings (DR1 to DR11). The table below gives, for
each, the test or run that covers it and its result. Figures are from the schematic; `signoff run`
is the whole run of signoff/nilda.toml, and `signoff sim ... BENCH` a single bench, both of
2026-12-23.

| id | finding | test or run | result |
|---|---|---|---|
| DR1 | port terminations counted twice; noise source temperature | tests/test_meas_sp_deck.py and test_meas_noise.py run a matched 6.02 dB pi pad through the sp and noise decks | S21 -6.02 dB, S11 below -40 dB, mu 4.00; NF 6.133, 6.726, 5.330 dB at 27, 85, -40 C. Pass. The source resistor is noiseless and its 290 K share is added in meas (docs/failures.md, 6) |
| DR2 | mirror does not set the stage currents | supply bench at every corner prints each stage's current | 5.15 / 2.71 mA at tt, 4.54 / 1.99 mA at ss_cold, 5.60 / 3.13 mA at ff_hot against 5.0 / 2.5 mA. Stage 1 within -9% to +12%; stage 2 within -20% to +25%, because M3's replica runs at about 0.9 V against M3's 1.15 V. Power 9.69 mW at tt. Open for phase 2: tighter stage-2 tracking |
| DR3 | spiral scaling and the one-port Q test | tests/test_spiral.py; size/tables/coils.txt | w L / Rs = 4.48 at every k; one-port Q 4.454, 4.162, 3.798, 3.351 at k 0.3, 1, 1.5, 2. Pass. Ld at k 1.0 and Lo at k 1.33 (SRF 11.8 GHz, above the mu sweep) |
| DR4 | band figures from a log sweep; truncated Touchstone loads | sp bench uses `sp lin 17 2.40g 2.48g` and a 1981-point linear wide sweep; tests/test_meas_touchstone.py | files cut at a line end and mid-line, without an option line, with a NaN or with the band edges missing each fail. Pass |
| DR5 | wake figures from an unsettled tail | tests/test_meas_wake.py | known RC 1 dB time within 1%; records cut at 2 tau fail; enter-dip-re-enter gives the re-entry time. Pass |
| DR6 | bias switches without gate drive at ss_cold | bias bench (`signoff sim ... bias`) at ss_cold; wake row at ss_cold in `signoff run` | PRE switches are L 0.5 um transmission gates: Ron 1.45 and 1.14 kohm at ss_cold (0.46 and 0.54 kohm at tt) against Rb 10 kohm; IREF cut-off 5.9 kohm at ss_cold. G1 error at PRE's fall -2.8 mV at ss_cold, -14 mV at ff_hot. Wake 201.2 ns at ss_cold. Pass |
| DR7 | sequencer clock current in power-down | the sequencer is soft IP on VDDD; its counter is clock-gated (rtl/nilda_seq_clock_gate.sv); testbench counts gated-clock edges while idle | 0 gated edges idle, so only the two synchroniser flops toggle. The flow's idle VDDD power report is not built yet (signoff/pending: flow) |
| DR8 | VCAS had no wake path | PMOS header from VDD on ENB; bias bench settle time of VCAS; wake bench probes VCAS | VCAS within 2 mV of VDD 2.3 ns after EN at tt, 3.1 ns at ss_cold; header Ron 101 ohm at tt. Pass |
| DR9 | power-down leakage at ff_hot | size/tables/leakage.txt; supply bench at ff_hot prints each branch | NMOS Ioff 2.2 nA/um at ff_hot (not 20), stack factor 4.8. Branches at ff_hot: stage 1 0.13 uA, stage 2 0.11 uA, bias 0.25 uA, IREF pin 0.07 uA; total 0.49 uA. No footer is needed with W3 = 60 um. Pass |
| DR10 | CI time of the 2.45 GHz transient | CPU time per bench per corner, measured in `signoff run` | wake 4.3 to 4.6 CPU-min per corner (the only long bench); sp, noise and supply under 3 s each; bias 5 s. Whole `signoff run` 4.7 min wall, 22 CPU-min on 8 cores. The model bench is not built yet |
| DR11 | wake-up is charge-limited | PRE switches plus the replica followers as the charge source; bias bench prints each node's settle time; wake curve in README | nodes settle within 2 mV 1 to 30 ns after PRE's fall (bias bench); wake 201 to 202 ns at every corner, so the 200 ns pulse sets it. pre_cycles stays at 8 (200 ns) as the specification states. Pass |
