# Ensora

Ensora is a resistive-sensor-to-digital interface IP on SKY130. A swing-boosted RC relaxation
oscillator runs near 1 MHz with a 100 kOhm sensor, and its period follows the sensor from 50 to
200 kOhm. A controller counts cycles of a 32 MHz reference clock over 2^window oscillator periods, so the
code is proportional to the sensor resistance. The analog core runs from VDDA, 1.62 to 1.98 V, from -20
to 85 C, and nothing in it is trimmed.

```
  SNS ── sensor R ∥ 2 pF ── VSSA
   │
 ┌─┴──────────────┐ ta,tb ┌────────────────┐ ca,cb ┌──────────────────┐ osc
 │ ensora_boost   ├──────►│ 2 × ensora_    ├──────►│ ensora_phase     ├─────► ensora_ctrl
 │ C1, C2 per half│       │ comparator     │       │ SR latch, phase  │       (SystemVerilog,
 │ TG switches    │◄──────┤ (replica-biased│       │ drivers, CHARGE  │        32 MHz count)
 └─▲──────────────┘ phases│ inverters)     │       │ pulse            │           │ EN
   │ preset               └──────▲─────────┘       └──────▲───────────┘           │
 ┌─┴──────────────┐       ┌──────┴─────────┐              │ rst, wake            │
 │ ensora_enable  ├──────►│ ensora_replica │              │                      │
 │ wake, presets  │ enable│ _bias (VDDA/2) │              │                      │
 └─▲──────────────┘       └────────────────┘              │                      │
   └──────────────────────────────────────────────────────┴───────────── EN ◄────┘
```

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone of commit ce01629, on two
cores, and is untrimmed. The whole-circuit benches simulate the extractions of the drawn boost network and
comparators and the schematics of the replica bias, phase logic and enable, with junction areas; the
model's figures compare the real-number model, with parameters from block benches at each corner, against
the same core; the controller's come from its RTL in Icarus and from its routed layout in the stock flow.
Min and max run over the three corners and, where the row has them, five mismatch samples; typ is the
typical corner.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| Frequency | 100 kOhm, each corner; tt under mismatch (limit at tt only) | 0.8747 | 0.9759 | 1.089 | MHz | min 0.9 max 1.1 | transistors, boost and comparators extracted |
| Code against the measured period | 100 kOhm, window 2, one phase of the reference clock, each corner | 0.1643 | 0.1643 | 0.5073 | counts | max 1 | transistors, boost and comparators extracted |
| Third period after wake against the steady period | 100 kOhm, each corner; tt under mismatch | 0.0006236 | 0.005343 | 0.01279 | % | max 1 | transistors, boost and comparators extracted |
| Nonlinearity | 50, 100 and 200 kOhm, each corner | 0.05392 | 0.1214 | 0.1214 | % | max 1 | transistors, boost and comparators extracted |
| Supply sensitivity | 1.62 to 1.98 V, 27 C, 100 kOhm; slow and fast under mismatch | 0.7738 | 0.782 | 1.186 | %/V | max 2 | transistors, boost and comparators extracted |
| Temperature drift | -20 to 85 C, 100 kOhm; tt under mismatch | 2.247 | 22.26 | 29.75 | ppm/C | max 150 | transistors, boost and comparators extracted |
| Period jitter, rms (estimate from .noise) | 100 kOhm, each corner | 0.02106 | 0.03259 | 0.03385 | % | max 0.05 | transistors, boost and comparators extracted |
| Active current | VDDA (analog blocks and sensor), 1.8 V, 27 C, 100 kOhm | 50.97 | 50.97 | 50.97 | uA | max 60 | transistors, boost and comparators extracted |
| Energy per cycle (stretch row) | 1.8 V, 27 C, 100 kOhm | 93.64 | 93.64 | 93.64 | pJ | max 40 | transistors, boost and comparators extracted |
| Power-down current | VDDA (analog blocks and sensor), fast, 1.98 V, 85 C, clock stopped | 9.674 | - | 9.674 | nA | max 500 | transistors, boost and comparators extracted |
| Excursion beyond the rails | 100 kOhm, through wake and power-down, each corner | 0.2299 | 0.2299 | 0.2892 | V | max 0.3 | transistors, boost and comparators extracted |
| Replica bias phase margin | each corner | 90.79 | 102.1 | 102.1 | deg | min 45 | transistors, boost and comparators extracted |
| Replica bias start-up | to 1 % after EN, each corner | 0.1556 | 0.3972 | 0.8602 | us | max 1.5 | transistors, boost and comparators extracted |
| Model period against the core | 50, 100 and 200 kOhm, each corner | 0.2138 | 0.2893 | 0.6686 | % | max 1 | model against the core |
| Controller bench failures | 18 cases around the model | 0 | 0 | 0 | count | max 0 | RTL and model, Icarus |
| Unknown outputs after reset | Icarus | 0 | 0 | 0 | count | max 0 | RTL, Icarus |
| Routing and DRC violations | stock flow, sky130_fd_sc_hd | 0 | 0 | 0 | count | max 0 | routed controller |
| Setup slack | 32 MHz, slow and fast, 5 % derate | 20.96 | 20.96 | 20.96 | ns | min 0 | routed controller |
| Hold slack | 32 MHz, slow and fast, 5 % derate | 0.1556 | 0.1556 | 0.1556 | ns | min 0 | routed controller |

The active and power-down currents are those of VDDA. The controller runs from the digital supply, and
its current was not measured.

All three configurations end SIGNOFF PASS, and every row of the specification is met apart from the two
stretch rows and the headroom row at ff, 1.98 V and -20 C. Power-down at fast is 9.7 nA, 6.1 nA of it the
replica bias and 2.9 nA the phase logic. The supply figure is 0.78 %/V at tt, 1.12 %/V at slow and
0.81 %/V at fast, and at most 1.19 %/V over the mismatch samples, since the comparator's loop delay now
moves only 0.8 to 1.9 ns from 1.62 to 1.98 V. A half is ready 124 to 130 ns after its crossing at every
corner (wake bench), so a shorted sensor runs at 3.3 to 5.8 reference cycles a period, and its conversion
ends with fault on the phase logic's flag. The frequency at slow, 0.875 MHz, lies outside 0.9 to 1.1 MHz,
which the specification binds at the typical corner only. The jitter row is an estimate from `.noise`, as
ngspice has no periodic noise analysis.

The sign-off run took 88.6 minutes on two cores, with 173 CPU-minutes, within the 120 minutes allowed
there. On eight cores `.ci/run` on clean clones of 78fa023 and 1e7bee8, whose circuit and benches are
those of ce01629, took 34.4 and 42.2 minutes with 207 and 283 CPU-minutes, against the 30 aimed at. That
aim, the headroom at fast (0.289 V against the 0.3 V row, short of its margin) and the headroom at ff,
1.98 V and -20 C (0.304 V, `make crossings` on 2350af4, transistors with the boost network and
comparators extracted) stand in `signoff/pending`. The records on the model in the Ensora datasheet come
from `make records` on cd86138, whose circuit and model bench are those of the sign-off run.

## How it works

Each half of the boost network holds two MIM capacitors, C1 (12 units) above C2 (10 units). After a
crossing the half runs a CHARGE of about 16 ns at tt (C1 to VDDA, C2 cleared), then SHARE (C1 and C2
in parallel at (1 - x) VDDA with x = 10/22), and when its turn comes it restacks them in series, which lifts its T node
to 2 (1 - x) VDDA = 1.09 VDDA, and only then joins T to the sensor. The sensor discharges the stack
until its comparator trips, and the other half takes over. Because SHARE sets the same voltage every
cycle, no period remembers the one before, and the third period after EN is already steady.

Each comparator is a current-starved inverter behind a 1.5 pF input capacitor. While the other half
stacks and its own T node rests at Vc, the comparator is auto-zeroed against that node, and a small
capacitor stepped by VDDA then moves its trip to about 0.53 VDDA. The threshold is therefore ratiometric
to VDDA and does not rest on matching. The replica bias sets the comparators' starving current through
a poly resistor, from a reference that follows the stage's trip point, so that the loop delay hardly
moves with the supply: under mismatch the supply figure stays within 0.8 to 1.2 %/V in the sign-off
run, where the first cut reached 4 %/V.

A real-number SystemVerilog model carries the sensor node's memory from half to half, and takes its
capacitances, stacked voltage, thresholds, loop delay and threshold noise from block benches at each
corner. The controller's self-checking bench runs around it, and so do the records too long for
transistors. The design is explained block by block in the Ensora design notes, and the review of the
plan in the design review; both are under `doc/`.

## Layout

The boost network and the comparator are drawn, each by one short Magic script under `layout/`. The boost
network is a common-centroid array of its 44 MIM units in a ring of dummies, with the switches beside it.
The comparator's two stages stand side by side between dummies, beside its input capacitor. Each has its
own configuration (`signoff/ensora_boost.toml`, `signoff/ensora_comparator.toml`), which holds DRC, LVS
and its headroom row on its extraction, driven by the rest of the core. The main configuration simulates
both extractions in every whole-circuit bench. The boost network takes 90,536 um2 and each comparator
1,669 um2 (LVS of the sign-off run); the controller takes 5,066 um2 of standard cells after the stock flow
(its flow bench in the same run). The replica bias, phase logic and enable are not drawn.

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| ensora_core | sns | inout | sensor, the other end at VSSA |
| | en | in | enable; low is power-down with SNS isolated and every capacitor plate at VSSA; must be low while VDDA comes up |
| | osc | out | oscillator output, one period per two halves |
| | shorted | out | high once a comparator has decided before the other half was ready, as with a shorted sensor; cleared while EN is low; it can come up set if EN is high as VDDA ramps |
| | vdda, vssa | supply | analog supply |
| ensora_ctrl | clk | in | 32 MHz reference |
| | rst_n | in | asynchronous reset, active low; release once VDDA is up (the controller then holds EN low for 64 cycles) |
| | start | in | requests a conversion (continuous mode: runs while high) |
| | continuous | in | 1 gives a new code every window |
| | window[3:0] | in | N = 2^window periods, clamped to 0..10 |
| | osc | in | from the core, synchronised inside |
| | shorted | in | from the core, synchronised inside; ends the conversion with fault set |
| | en | out | to the core; held low 64 cycles (2 us) after every conversion |
| | code[19:0] | out | reference cycles over N periods, from the third rising edge after EN |
| | valid, busy, fault | out | code valid; conversion or EN-low time in progress; last conversion ended on a period under 8 cycles, 512 cycles without an edge or the core's shorted flag |

## Running it

On a fresh machine, from the project's root:

    python3 -m pip install numpy scipy pytest matplotlib && make run   # one conversion at 100 kOhm, tt
    bash .ci/run                                                       # installs what it uses, then make test

`make run` builds the netlists, layouts and controller and prints the code and the period of one
conversion at 100 kOhm. `make test` is the test command: it prints the open items of `signoff/pending`,
then runs pytest and `signoff run` on every configuration in `signoff/`. `make records` runs the model's
records at the three corners, `make flow` the stock flow alone, and `make crossings` the corner
crossings; none of them is part of CI.

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the
pending list. It also needs ngspice 45 (with XSPICE and the Icarus shim for d_cosim), xschem, Icarus
Verilog, Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, the SKY130 kit
under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and matplotlib. `.ci/run` installs the Python
packages and checks for the tools.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (boost, comparator, replica bias, phase, enable), drawn with wires, and the cells inside them |
| `spice/` | `ensora_core.spice` over the leaf cells; the boost network's estimated loads; the controller's d_cosim wrapper |
| `layout/` | the Magic scripts that draw the boost network and the comparator, and their shared steps |
| `rtl/` | `ensora_ctrl.sv` |
| `model/` | the oscillator's real-number model, its typical parameters (written by `python3 -m ensora.model --typical`) and a period bench |
| `benches/` | one ngspice deck per row; the drawn blocks' benches; the model's block benches under `model/`; the controller bench under `logic/` |
| `flow/` | the stock OpenROAD flow script for the controller, its settings and constraints |
| `ensora/` | waveform reading and measurements, the model bench, the controller bench's runner and the records |
| `tests/` | pytest on synthetic waveforms, the model against its equations, the controller bench, the d_cosim test, and the planted faults' patches under `tests/faults/` |
| `signoff/` | the main configuration, the drawn blocks' configurations, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, design failures |
