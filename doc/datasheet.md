# Ensora datasheet

Ensora converts a 50 to 200 kOhm sensor into a 20-bit code with a swing-boosted RC relaxation
oscillator and a 32 MHz reference counter. Every figure here is untrimmed. Each one names its source:
all come from the schematic (xschem netlists with junction areas and estimated wire and bottom-plate
loads) in the sign-off run of this commit, `signoff run signoff/ensora.toml`. Nothing is drawn yet, so no
figure comes from an extracted layout, and none comes from the model, which is not built yet.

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
| function_typical | min 0.9 max 1.1 | 0.981 | - | - | MHz | schematic |
| function | max 1 | 0.5233 | 0.1684 | 0.8494 | counts | schematic |
| function_mismatch | min 0.9 max 1.1 | 0.9469 to 0.9962 | - | - | MHz | schematic |
| wake | max 1 | 0.03512 | 0.03645 | 0.1355 | % | schematic |
| linearity | max 1 | 0.1002 | 0.09895 | 0.1211 | % | schematic |
| supply | max 2 | 1.657 | 1.349 | 1.855 | %/V | schematic |
| drift | max 150 | 47.62 | 51.86 | 12.46 | ppm/C | schematic |
| jitter | max 0.05 | 0.03724 | 0.03574 | 0.04488 | % | schematic |
| active_current | max 60 | 58.03 | - | - | uA | schematic |
| powerdown_current | max 500 | - | - | 9.056 | nA | schematic |
| headroom | max 0.3 | 0.2708 | 0.2575 | 0.284 | V | schematic |
| bias_stability | min 45 | 107.1 | 96.28 | 111.1 | deg | schematic |
| bias_startup | max 1.5 | 0.6995 | 1.329 | 0.4237 | us | schematic |
| model_agreement | max 1 | not run | not run | not run | % | not built |
| logic_bench | max 0 | not run | - | - | count | not built |
| logic_reset | max 0 | not run | - | - | count | not built |
| flow_violations | max 0 | not run | - | - | count | not built |
| flow_setup_slack | min 0 | not run | - | - | ns | not built |
| flow_hold_slack | min 0 | not run | - | - | ns | not built |
| jitter_stretch (stretch) | max 0.02 | 0.03724 | 0.03574 | 0.04488 | % | schematic |
| energy_stretch (stretch) | max 40 | 106.3 | - | - | pJ | schematic |

Further figures of the same run (schematic):

| Quantity | tt | slow | fast | Bench |
|---|---|---|---|---|
| Frequency at 100 kOhm | 0.982 MHz | 0.870 MHz | 1.104 MHz | wake |
| Period at 50 / 100 / 200 kOhm | 0.512 / 1.017 / 2.025 us | 0.587 / 1.149 / 2.268 us | 0.456 / 0.905 / 1.799 us | linearity |
| Threshold slope at 100 kOhm | -1.11 V/us | -1.00 V/us | -1.33 V/us | jitter |
| Comparator noise at the decision node, input-referred | 0.296 mV | 0.290 mV | 0.381 mV | jitter, from .noise |

![Period against sensor resistance at the three corners](period_vs_resistance.png)

![Wake from power-down at tt: EN, the two STACK phases and osc](wake.png)

The plots are drawn by `doc/plots.py` from the same run.

## Misses and open items

No binding row that has been built is missed in this run. The rows of the model, the controller's
logic bench and reset test, and the stock flow are not built yet, and stand in `signoff/pending` with the
layout, the extracted core and the planted faults. The stretch rows are missed: the jitter is above
0.02% at every corner, and the energy per cycle is about 2.6 times the 40 pJ, of which about 60 pJ is the
boost network's charge (see the design notes).

Several built rows are met with little margin: the supply figure at fast (1.86%/V), the jitter at fast
(0.045%), the active current (58.0 uA) and the bias settling at slow (1.33 us). The headroom figure at
fast (0.28 V) comes from charge injected by gate edges into stacked-device nodes; it moved by 0.05 V
between two runs whose only difference was an unused source in the bench, so its margin is smaller than
it looks.

The jitter figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the bench takes the comparator's noise from `.noise` at its trip point, with its own replica
bias and divider connected, adds kT/C of the sensor node and of the sampled boost pair, and divides by the
threshold slope of a core transient. It integrates the noise at the second stage's output, where the
comparator decides, over the gain to that node. An earlier version of the bench took the first stage's
output instead, which leaves out the band limit of the second stage and read 0.13 to 0.20%; that bound is
recorded here because it is the pessimistic end of the estimate.

## Area

The core is not drawn. The 44 MIM units alone cover 44 x 23 x 23 um = 0.023 mm2 of plate; the plan's
estimate of the core with its dummy ring and switches is about 0.08 mm2.
