# Ensora datasheet

Ensora converts a 50 to 200 kOhm sensor into a 20-bit code with a swing-boosted RC relaxation
oscillator and a 32 MHz reference counter. Every figure here is untrimmed, and each one names its source
and its run. The rows come from the sign-off run of `.ci/run` on a clean clone of commit ce01629, on two
cores. Its whole-circuit benches simulate the extracted boost network and comparators with the schematics
of the replica bias, phase logic and enable (xschem netlists with junction areas), which the sign-off tool
labels "schematic" because not every block is extracted. The drawn blocks' own rows come from the
extraction of each alone in the same run. The model's rows compare the real-number model with that core,
and the controller's come from its RTL in Icarus and its routed layout.

## Operating conditions

| Quantity | Value |
|---|---|
| VDDA | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Sensor | 50 to 200 kOhm, with 2 pF across it in the benches |
| Reference clock | 32 MHz |
| Corners | tt (1.8 V, 27 C); slow (ss, 1.62 V, -20 C, resistors and MIM high); fast (ff, 1.98 V, 85 C, resistors and MIM low) |

## Figures

The specification's rows, worst value at each corner. Stretch rows gate nothing. The active and
power-down currents are those of VDDA, which feeds the analog blocks and the sensor. The controller runs
from the digital supply, and its current was not measured. The function row is the code's error against
the measured period at 100 kOhm and window 2, for one phase of the reference clock against the
oscillator.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| function_typical | min 0.9 max 1.1 | 0.9759 | - | - | MHz | schematic |
| function | max 1 | 0.1643 | 0.328 | 0.5073 | counts | schematic |
| function_mismatch | min 0.9 max 1.1 | 0.9733 to 0.9766 | - | - | MHz | schematic |
| wake | max 1 | 0.005343 | 0.0006236 | 0.01279 | % | schematic |
| linearity | max 1 | 0.1214 | 0.05392 | 0.06021 | % | schematic |
| supply | max 2 | 0.782 | 1.12 | 0.809 | %/V | schematic |
| wake_mismatch | max 1 | 0.004125 to 0.006746 | - | - | % | schematic |
| supply_mismatch | max 2 | - | 1.064 to 1.186 | 0.7738 to 0.9166 | %/V | schematic |
| drift_mismatch | max 150 | 20.56 to 24.11 | - | - | ppm/C | schematic |
| drift | max 150 | 22.26 | 2.247 | 29.75 | ppm/C | schematic |
| jitter | max 0.05 | 0.03259 | 0.02106 | 0.03385 | % | schematic |
| active_current | max 60 | 50.97 | - | - | uA | schematic |
| powerdown_current | max 500 | - | - | 9.674 | nA | schematic |
| headroom | max 0.3 | 0.2299 | 0.2431 | 0.2892 | V | schematic |
| bias_stability | min 45 | 102.1 | 90.79 | 101.7 | deg | schematic |
| bias_startup | max 1.5 | 0.3972 | 0.8602 | 0.1556 | us | schematic |
| model_agreement | max 1 | 0.2893 | 0.6686 | 0.2138 | % | model against the core |
| logic_bench | max 0 | 0 | - | - | count | RTL and model, Icarus |
| logic_reset | max 0 | 0 | - | - | count | RTL, Icarus |
| flow_violations | max 0 | 0 | - | - | count | routed controller |
| flow_setup_slack | min 0 | 20.96 | - | - | ns | routed controller |
| flow_hold_slack | min 0 | 0.1556 | - | - | ns | routed controller |
| jitter_stretch (stretch) | max 0.02 | 0.03259 | 0.02106 | 0.03385 | % | schematic |
| energy_stretch (stretch) | max 40 | 93.64 | - | - | pJ | schematic |

The project's own rows, from the same run:

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| halves_alternate | min 1 | 1 | 1 | 1 | flag | schematic |
| set_reset_overlap | max 0.1 | 0 | 0 | 0 | ns | schematic |
| overlap_gnd_stack | max 0 | 0 | 0 | 0 | ns | schematic |
| overlap_sns_gnd | max 0 | 0 | 0 | 0 | ns | schematic |
| overlap_share_stack | max 0 | 0 | 0 | 0 | ns | schematic |
| overlap_charge_share | max 0 | 0 | 0 | 0 | ns | schematic |
| overlap_sns_sns | max 0 | 0 | 0 | 0 | ns | schematic |
| short_sensor_period | max 7 | 3.637 | 5.767 | 3.264 | cycles | schematic |
| short_sensor_fault | min 1 | 1 | 1 | 1 | flag | schematic |
| legal_sensor_unflagged | max 0 | 0 | 0 | 0 | count | schematic |
| offset_hold | max 1 | - | - | 0.01725 | mV | schematic |
| switch_step_match | max 0.1 | 0.004626 | 0.0006147 | 0.004194 | mV | schematic |
| comparator_current | max 6 | 5.549 | - | - | uA | schematic |

The drawn blocks' own rows, on their extraction alone, driven as the core drives them, from the same run:

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| boost_headroom | max 0.3 | 0.1628 | 0.1487 | 0.219 | V | extracted boost network, `signoff/ensora_boost.toml` |
| comparator_headroom | max 0.3 | 0.2215 | 0.1946 | 0.2455 | V | extracted comparator, `signoff/ensora_comparator.toml` |

Further figures, from the benches' printouts in the same run:

| Quantity | tt | slow | fast | Source |
|---|---|---|---|---|
| Frequency at 100 kOhm | 0.976 MHz | 0.875 MHz | 1.089 MHz | wake bench, schematic as above |
| Ready time after a crossing (settling, zeroing) | 55, 130 ns | 89, 124 ns | 42, 126 ns | wake bench |
| Comparator loop delay at 1.62 / 1.98 V | 8.45 / 7.65 ns | 9.04 / 7.14 ns | 9.57 / 8.72 ns | comparator bench, extracted comparator |
| VDDA current by block, 100 kOhm, 1.8 V | boost 35.4 uA, phase 5.2 uA, bias 4.8 uA, comparators 2.8 uA each | | | active bench |
| Power-down VDDA current by block, 1.98 V, 85 C | | | bias 6.1 nA, phase 2.9 nA, enable 0.5 nA, boost 0.14 nA, comparators 0.02 nA each | powerdown bench |
| Model period error at 50 / 100 / 200 kOhm | -0.17 / -0.25 / -0.29 % | -0.67 / -0.60 / -0.57 % | -0.13 / -0.21 / -0.21 % | model bench |
| Threshold noise drawn at each crossing, rms | 0.31 mV | 0.18 mV | 0.34 mV | model bench, from `.noise` (estimate) |
| Controller cell area | 5,066 um2 | | | flow bench, sky130_fd_sc_hd |
| Controller slack at 32 MHz | setup 20.96 ns, hold 0.16 ns (worst of slow and fast, 5 % derate) | | | flow bench |

![Period against sensor resistance at the three corners](period_vs_resistance.png)

![Wake from power-down at tt: EN, the two STACK phases and osc](wake.png)

## Records on the model

`make records` runs the model bench at the three corners and then the model in Icarus with each corner's
parameters. These records come from its run on commit cd86138, the repaired core. Each figure is the spread of 64 conversions, back to back, with the
reference clock's phase drawn at random; the noise without the clock's step is the spread of the exact
time over the window. The white threshold noise gives period jitter that adds up over the window, so the
code noise in ppm falls as one over the square root of the periods once the clock's half-count step no
longer dominates, from about window 6 on. The part of the threshold noise slower than one decision is
small after the zeroing and is shared between crossings.

Code noise at 100 kOhm, rms:

| Window | Periods | tt (counts) | tt (ppm) | slow (counts) | slow (ppm) | fast (counts) | fast (ppm) |
|---|---|---|---|---|---|---|---|
| 0 | 1 | 0.467 | 14292.2 | 0.498 | 13666.6 | 0.417 | 14260.2 |
| 1 | 2 | 0.492 | 7520.2 | 0.417 | 5724.9 | 0.488 | 8323.2 |
| 2 | 4 | 0.393 | 3007.3 | 0.502 | 3449.4 | 0.417 | 3554.6 |
| 3 | 8 | 0.495 | 1892.3 | 0.244 | 838.6 | 0.467 | 1993.8 |
| 4 | 16 | 0.393 | 751.9 | 0.380 | 653.6 | 0.460 | 982.5 |
| 5 | 32 | 0.484 | 462.2 | 0.484 | 415.6 | 0.453 | 483.5 |
| 6 | 64 | 0.417 | 199.1 | 0.406 | 174.2 | 0.460 | 245.6 |
| 7 | 128 | 0.503 | 120.2 | 0.495 | 106.4 | 0.504 | 134.3 |
| 8 | 256 | 0.496 | 59.2 | 0.463 | 49.7 | 0.393 | 52.4 |
| 9 | 512 | 0.549 | 32.8 | 0.495 | 26.6 | 0.498 | 33.2 |
| 10 | 1024 | 0.597 | 17.8 | 0.475 | 12.8 | 0.541 | 18.0 |

Resolution at window 10 (1024 periods), rms:

| Sensor | tt (Ohm) | tt (ppm) | slow (Ohm) | slow (ppm) | fast (Ohm) | fast (ppm) |
|---|---|---|---|---|---|---|
| 50 kOhm | 0.93 | 18.6 | 1.32 | 26.3 | 1.76 | 35.2 |
| 75 kOhm | 1.61 | 21.4 | 1.51 | 20.2 | 1.48 | 19.7 |
| 100 kOhm | 1.81 | 18.1 | 1.29 | 12.9 | 1.73 | 17.3 |
| 150 kOhm | 2.56 | 17.0 | 1.81 | 12.1 | 2.41 | 16.1 |
| 200 kOhm | 2.52 | 12.6 | 1.76 | 8.8 | 2.68 | 13.4 |

![Code noise against window length at 100 kOhm, model](code_noise.png)

![Resolution over the sensor range at window 10, model](resolution.png)

The plots are drawn by `doc/plots.py`: the period and the wake from the sign-off run, the code noise and
the resolution from `make records`.

## Misses and open items

Every row of the specification and every row of the project is met at the three sign-off corners. The
stretch rows are missed: the jitter is above 0.02 % at every corner, and the energy per cycle is about
2.3 times the 40 pJ, most of it the boost network's charge. The headroom row at fast, 0.289 V, stands
short of the 10 % margin aimed at, and at the crossing of fast transistors with 1.98 V and -20 C it reads
0.304 V, past the row (`make crossings`, the Ensora corner crossings). The sign-off run took 88.6 minutes
on two cores, and the same circuit and benches took 34.4 and 42.2 minutes on eight cores (`.ci/run` on
78fa023 and 1e7bee8), against the 30 aimed at. These stand in `signoff/pending`. The model agrees with
the core within 0.67 % at every corner, within the 1 % limit, but only at tt and fast within the 0.3 %
aimed at.

Power-down draws 9.7 nA at fast, within the 500 nA limit. The break cells of the phase logic reset their
slow node through a 0.5 um long PMOS, which holds VDDA off in power-down with little leakage.

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the bench adds, in power, the comparator's open-loop noise from `.noise`, the noise frozen
on its zeroed gate, both above 100 kHz because zeroing every period cancels slower noise, and kT/C of
the sensor node and of the sampled boost pair, and divides by the slope of T before the crossing.

## Area

| Block | Area | Source |
|---|---|---|
| ensora_boost | 90,536 um2 | drawn, LVS in `signoff run signoff/ensora_boost.toml` of the sign-off run |
| ensora_comparator (two in the core) | 1,669 um2 each | drawn, LVS in `signoff run signoff/ensora_comparator.toml` of the sign-off run |
| ensora_ctrl | 5,066 um2 of standard cells | stock OpenROAD flow, flow bench of the sign-off run |
| replica bias, phase logic, enable | not drawn | |

![The drawn boost network](ensora_boost_layout.png)

![The drawn comparator](ensora_comparator_layout.png)
