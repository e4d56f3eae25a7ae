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
| function_typical | min 0.9 max 1.1 | 0.9859 | - | - | MHz | schematic |
| function | max 1 | 0.1684 | 0.4315 | 0.4953 | counts | schematic |
| function_mismatch | min 0.9 max 1.1 | 0.9851 to 0.989 | - | - | MHz | schematic |
| wake | max 1 | 0.002196 | 1.43e-05 | 0.002955 | % | schematic |
| linearity | max 1 | 0.1682 | 0.4067 | 0.09972 | % | schematic |
| supply | max 2 | 1.408 | 1.768 | 1.387 | %/V | schematic |
| wake_mismatch | max 1 | 7.148e-05 to 0.001404 | - | - | % | schematic |
| supply_mismatch | max 2 | - | 1.546 to 1.884 | 1.221 to 1.463 | %/V | schematic |
| drift_mismatch | max 150 | 11.84 to 14.52 | - | - | ppm/C | schematic |
| drift | max 150 | 13.89 | 13.44 | 68.45 | ppm/C | schematic |
| jitter | max 0.05 | 0.04315 | 0.03119 | 0.04776 | % | schematic |
| active_current | max 60 | 55.37 | - | - | uA | schematic |
| powerdown_current | max 500 | - | - | 9.317 | nA | schematic |
| headroom | max 0.3 | 0.282 | 0.2415 | 0.2679 | V | schematic |
| bias_stability | min 45 | 108.5 | 97.88 | 112.4 | deg | schematic |
| bias_startup | max 1.5 | 0.64 | 1.232 | 0.3942 | us | schematic |
| model_agreement | max 1 | not run | not run | not run | % | not built |
| logic_bench | max 0 | not run | - | - | count | not built |
| logic_reset | max 0 | not run | - | - | count | not built |
| flow_violations | max 0 | not run | - | - | count | not built |
| flow_setup_slack | min 0 | not run | - | - | ns | not built |
| flow_hold_slack | min 0 | not run | - | - | ns | not built |
| jitter_stretch (stretch) | max 0.02 | 0.04315 | 0.03119 | 0.04776 | % | schematic |
| energy_stretch (stretch) | max 40 | 101.2 | - | - | pJ | schematic |

Further figures (extracted boost network, schematic comparator):

| Quantity | tt | slow | fast | Run |
|---|---|---|---|---|
| Frequency at 100 kOhm | 0.986 MHz | 0.880 MHz | 1.099 MHz | sign-off run, wake bench |

![Period against sensor resistance at the three corners](period_vs_resistance.png)

![Wake from power-down at tt: EN, the two STACK phases and osc](wake.png)

The plots are drawn by `doc/plots.py` from the sign-off run.

The drawn blocks' own rows, on their extraction:

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| boost_headroom | max 0.3 | 0.1753 | 0.1688 | 0.2389 | V | extracted boost network, `signoff/ensora_boost.toml` |
| comparator_headroom | max 0.3 | 0.1738 | 0.1755 | 0.1657 | V | extracted comparator, `signoff/ensora_comparator.toml` |

## Misses and open items

No binding row that has been built is missed. The rows of the model, the controller's logic bench and
reset test, and the stock flow are not built yet, and stand in `signoff/pending`. So do the drawn
comparator in the whole-circuit benches (its extraction makes the core too slow, -4.1 %/V at slow), the
review of the auto-zero scheme, break-before-make on the extracted core, the runs at the corner crossings
and on two cores, and the margins below. The stretch rows are missed: the jitter is above 0.02 % at every
corner, and the energy per cycle is about 2.5 times the 40 pJ, most of it the boost network's charge.

Some built rows are met with less margin than 10 %: the supply figure at slow (1.77 %/V, and up to
1.88 %/V under mismatch), the jitter at fast (0.048 %), the headroom at tt (0.28 V) and the active
current (55.4 uA).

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
