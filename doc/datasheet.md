# Ensora datasheet

Ensora converts a 50 to 200 kOhm sensor into a 20-bit code with a swing-boosted RC relaxation
oscillator and a 32 MHz reference counter. Every figure here is untrimmed. Each one names its source.
The rows come from the sign-off run of a clean clone of this commit, `signoff run signoff/ensora.toml`,
whose netlists are the extracted boost network and the schematics of the other blocks (xschem netlists
with junction areas and estimated wire loads). The drawn blocks' own rows come from the extraction of
each alone, in the same clean clone's runs of their configurations. No figure comes from the model, which is not built yet.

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
| function_typical | min 0.9 max 1.1 | 0.9844 | - | - | MHz | schematic |
| function | max 1 | 0.03366 | 0.4302 | 0.7735 | counts | schematic |
| function_mismatch | min 0.9 max 1.1 | 0.9837 to 0.9874 | - | - | MHz | schematic |
| wake | max 1 | 0.005164 | 0.002635 | 0.009365 | % | schematic |
| linearity | max 1 | 0.0274 | 0.6162 | 0.005931 | % | schematic |
| supply | max 2 | 1.275 | 1.199 | 1.412 | %/V | schematic |
| wake_mismatch | max 1 | 0.004017 to 0.005544 | - | - | % | schematic |
| supply_mismatch | max 2 | - | 0.9789 to 1.245 | 1.25 to 1.489 | %/V | schematic |
| drift_mismatch | max 150 | 19.86 to 23.56 | - | - | ppm/C | schematic |
| drift | max 150 | 21.68 | 43.43 | 70.15 | ppm/C | schematic |
| jitter | max 0.05 | 0.0407 | 0.03103 | 0.04278 | % | schematic |
| active_current | max 60 | 54.87 | - | - | uA | schematic |
| powerdown_current | max 500 | - | - | 218.1 | nA | schematic |
| headroom | max 0.3 | 0.2257 | 0.244 | 0.2258 | V | schematic |
| bias_stability | min 45 | 108.1 | 97.59 | 111.7 | deg | schematic |
| bias_startup | max 1.5 | 0.6671 | 1.239 | 0.4288 | us | schematic |
| model_agreement | max 1 | not run | not run | not run | % | not built |
| logic_bench | max 0 | not run | - | - | count | not built |
| logic_reset | max 0 | not run | - | - | count | not built |
| flow_violations | max 0 | not run | - | - | count | not built |
| flow_setup_slack | min 0 | not run | - | - | ns | not built |
| flow_hold_slack | min 0 | not run | - | - | ns | not built |
| jitter_stretch (stretch) | max 0.02 | 0.0407 | 0.03103 | 0.04278 | % | schematic |
| energy_stretch (stretch) | max 40 | 100.1 | - | - | pJ | schematic |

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
| short_sensor_period | max 7 | 9.831 | 15.9 | 7.563 | cycles | schematic |
| offset_hold | max 1 | - | - | 0.009429 | mV | schematic |
| switch_step_match | max 0.1 | 0.003532 | 8.774e-05 | 0.00387 | mV | schematic |

Further figures (extracted boost network, schematic comparator):

| Quantity | tt | slow | fast | Run |
|---|---|---|---|---|
| Frequency at 100 kOhm | 0.984 MHz | 0.914 MHz | 1.104 MHz | tt from the sign-off run; slow and fast from the wake bench, `signoff sim --samples 0`, same circuit |

![Period against sensor resistance at the three corners](period_vs_resistance.png)

![Wake from power-down at tt: EN, the two STACK phases and osc](wake.png)

The plots are drawn by `doc/plots.py` from the sign-off run.

The drawn blocks' own rows, on their extraction:

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| boost_headroom | max 0.3 | 0.1736 | 0.1358 | 0.2134 | V | extracted boost network, `signoff/ensora_boost.toml` |
| comparator_headroom | max 0.3 | 0.1176 | 0.1485 | 0.1402 | V | extracted comparator, `signoff/ensora_comparator.toml` |

## Misses and open items

No row of the specification that has been built is missed. The rows of the model, the controller's
logic bench and reset test, and the stock flow are not built yet, and stand in `signoff/pending`. So do
the drawn comparator in the whole-circuit benches (its extraction gives 2.05 %/V at slow), the
comparator gate's headroom under mismatch, two corner crossings (linearity at ss, 1.62 V, -20 C and with
low passives, headroom at ff, 1.98 V, -20 C) and the active current, 54.9 uA against the 54 uA aimed at
for margin. The project's row on a shorted sensor is missed: its period is twice the other half's ready
time, 9.8 reference cycles at tt and 15.9 at slow, so the controller's 8-cycle fault does not catch it.
The stretch rows are missed: the jitter is above 0.02 % at every corner, and the energy per cycle is
about 2.5 times the 40 pJ, most of it the boost network's charge.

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
