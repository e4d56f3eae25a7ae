# Ensora datasheet

Ensora converts a 50 to 200 kOhm sensor into a 20-bit code with a swing-boosted RC relaxation
oscillator and a 32 MHz reference counter. Every figure here is untrimmed. Each one names its source.
The rows come from the sign-off run of a clean clone of commit 2a9fe19, `signoff run signoff/ensora.toml`,
whose netlists are the extracted boost network and comparators and the schematics of the other blocks
(xschem netlists with junction areas). The drawn blocks' own rows come from the extraction of each alone,
in the same clean clone's runs of their configurations. No figure comes from the model, which is not
built yet.

## Operating conditions

| Quantity | Value |
|---|---|
| VDDA | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Sensor | 50 to 200 kOhm, with 2 pF across it in the benches |
| Reference clock | 32 MHz |
| Corners | tt (1.8 V, 27 C); slow (ss, 1.62 V, -20 C, resistors and MIM high); fast (ff, 1.98 V, 85 C, resistors and MIM low) |

## Figures

The specification's rows, worst value at each corner. Stretch rows gate nothing.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| function_typical | min 0.9 max 1.1 | 0.9807 | - | - | MHz | schematic |
| function | max 1 | 0.5222 | 0.4013 | 0.09816 | counts | schematic |
| function_mismatch | min 0.9 max 1.1 | 0.9794 to 0.9804 | - | - | MHz | schematic |
| wake | max 1 | 0.003798 | 0.0003826 | 0.008393 | % | schematic |
| linearity | max 1 | 0.02053 | 0.4421 | 0.02976 | % | schematic |
| supply | max 2 | 1.698 | 1.656 | 1.803 | %/V | schematic |
| wake_mismatch | max 1 | 0.003594 to 0.004677 | - | - | % | schematic |
| supply_mismatch | max 2 | - | 1.546 to 1.77 | 1.764 to 1.91 | %/V | schematic |
| drift_mismatch | max 150 | 9.619 to 16.03 | - | - | ppm/C | schematic |
| drift | max 150 | 12.46 | 35.62 | 64.18 | ppm/C | schematic |
| jitter | max 0.05 | 0.03324 | 0.02208 | 0.03766 | % | schematic |
| active_current | max 60 | 57.01 | - | - | uA | schematic |
| powerdown_current | max 500 | - | - | 218.1 | nA | schematic |
| headroom | max 0.3 | 0.2303 | 0.2428 | 0.2253 | V | schematic |
| bias_stability | min 45 | 107.5 | 96.98 | 111.1 | deg | schematic |
| bias_startup | max 1.5 | 0.6896 | 1.28 | 0.4385 | us | schematic |
| model_agreement | max 1 | not run | not run | not run | % | not built |
| logic_bench | max 0 | not run | - | - | count | not built |
| logic_reset | max 0 | not run | - | - | count | not built |
| flow_violations | max 0 | not run | - | - | count | not built |
| flow_setup_slack | min 0 | not run | - | - | ns | not built |
| flow_hold_slack | min 0 | not run | - | - | ns | not built |
| jitter_stretch (stretch) | max 0.02 | 0.03324 | 0.02208 | 0.03766 | % | schematic |
| energy_stretch (stretch) | max 40 | 104.4 | - | - | pJ | schematic |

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
| short_sensor_period | max 7 | 9.822 | 15.89 | 7.572 | cycles | schematic |
| offset_hold | max 1 | - | - | 0.008723 | mV | schematic |
| switch_step_match | max 0.1 | 0.007005 | 0.00075 | 0.009308 | mV | schematic |

Further figures (extracted boost network and comparators):

| Quantity | tt | slow | fast | Run |
|---|---|---|---|---|
| Frequency at 100 kOhm | 0.981 MHz | 0.880 MHz | 1.093 MHz | the wake bench of the sign-off run |
| Smallest break between switches that must not conduct together | 0.23 ns | 0.38 ns | 0.16 ns | the wake bench of the sign-off run |
| Comparator gates beyond the rails | 0.171 V | 0.137 V | 0.200 V | the headroom bench of the sign-off run |

![Period against sensor resistance at the three corners](period_vs_resistance.png)

![Wake from power-down at tt: EN, the two STACK phases and osc](wake.png)

The plots are drawn by `doc/plots.py` from the sign-off run.

The drawn blocks' own rows, on their extraction:

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| boost_headroom | max 0.3 | 0.1818 | 0.1329 | 0.2275 | V | extracted boost network, `signoff/ensora_boost.toml` |
| comparator_headroom | max 0.3 | 0.1454 | 0.1494 | 0.1195 | V | extracted comparator, `signoff/ensora_comparator.toml` |

## Misses and open items

No row of the specification that has been built is missed. The rows of the model, the controller's
logic bench and reset test, and the stock flow are not built yet, and stand in `signoff/pending`. So do
one corner crossing (linearity 1.70 % with ss transistors, low passives, 1.62 V and -20 C) and two
margins. The active current is 57.0 uA against the 54 uA aimed at, and the supply figure at fast reaches
1.91 %/V under mismatch against the 1.8 %/V aimed at. Both are within their limits. The project's row
on a shorted sensor is missed: its period is twice the other half's ready time, 9.8 reference cycles at
tt and 15.9 at slow, so the controller's 8-cycle fault does not catch it. The stretch rows are missed:
the jitter is above 0.02 % at every corner, and the energy per cycle is about 2.6 times the 40 pJ, most
of it the boost network's charge.

Power-down draws 218 nA at fast, most of it the short PMOS of four break cells in the phase logic, within
the 500 nA limit.

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the bench adds, in power, the comparator's open-loop noise from `.noise`, the noise frozen
on its zeroed gate, both above 100 kHz because zeroing every period cancels slower noise, and kT/C of
the sensor node and of the sampled boost pair, and divides by the slope of T before the crossing.

## Area

| Block | Area | Source |
|---|---|---|
| ensora_boost | 83,252 um2 | drawn, `signoff run signoff/ensora_boost.toml` |
| ensora_comparator (two in the core) | 1,740 um2 each | drawn, `signoff run signoff/ensora_comparator.toml` |
| replica bias, phase logic, enable, controller | not drawn | |
