# Ensora

Ensora is a resistive-sensor-to-digital interface IP on SKY130. A swing-boosted RC relaxation
oscillator runs near 1 MHz with a 100 kOhm sensor, and its period follows the sensor from 50 to
200 kOhm. A controller counts cycles of a 32 MHz reference clock over 2^window oscillator periods, so the
code is proportional to the sensor resistance. Everything is untrimmed. The analog core runs from VDDA,
1.62 to 1.98 V, from -20 to 85 C.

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

Every figure below comes from the whole sign-off run (`signoff run signoff/ensora.toml`) of a clean clone
of commit 2a9fe19, whose circuit this commit carries unchanged, timed on two cores. Its
netlists are the extractions of the drawn boost network and comparators and the schematics of the
replica bias, phase logic and enable, with junction areas. The sign-off tool labels such rows
"schematic" because not every block is extracted. Every built row of the specification is met. The
project's row on a shorted sensor is missed and listed, and so are the rows not built (the model, the
controller's logic bench and the flow), two margins short of the 10 % aimed at (active current at tt,
supply under mismatch at fast) and one corner crossing. The stretch rows, which gate nothing, are
missed. The tables were typed out by `doc/results_table.py` from that run's `values.csv`.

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

The jitter row is an estimate from `.noise`, as ngspice has no periodic noise analysis. The frequency
moves with the MIM density from 0.88 MHz (slow) to 1.09 MHz (fast), outside 0.9 to 1.1 MHz at slow,
but no row binds it outside the typical corner. The Ensora datasheet lists further figures, and the
corner crossings, run once outside CI by `make crossings`, are in the corner-crossings note under
`doc/`: linearity is missed at one of them and stands in `signoff/pending`.

That sign-off run took 70.0 minutes on two cores (`.ci/run` on a clean clone pinned to two cores, 4200 s,
every configuration), against CI's hard limit of 120 minutes on such a machine. On eight cores `.ci/run`
took 22.5 minutes on commit d9b0350, whose core netlists are the same. That run failed on the hold bench's
observer, still the comparator's schematic, and on the planted comparator fault, still only in the
schematic, and both were mended in 2a9fe19. Single bench runs on the extracted
core take 1 to 5 minutes each, and several are over the 2 CPU-minutes the plan allows for one run, which
stands in `signoff/pending`.

## How it works

Each half of the boost network holds two MIM capacitors, C1 (12 units) above C2 (10 units). After a
crossing the half runs a 40 ns CHARGE (C1 to VDDA, C2 cleared), then SHARE (C1 and C2 in parallel at
(1 - x) VDDA with x = 10/22), and when its turn comes it restacks them in series, which lifts its T node
to 2 (1 - x) VDDA = 1.09 VDDA, and only then joins T to the sensor. The sensor discharges the stack
until its comparator trips, and the other half takes over. Because SHARE sets the same voltage every
cycle, no period remembers the one before, and the third period after EN is already steady.

Each comparator is a current-starved inverter behind a 1.5 pF input capacitor. While the other half
stacks and its own T node rests at Vc, the comparator is auto-zeroed against that node, and a small
capacitor stepped by VDDA then moves its trip to about 0.53 VDDA. The threshold is therefore ratiometric
to VDDA and does not rest on matching: under mismatch the supply figure stays within 1.5 to 1.9 %/V,
where the first cut reached 4 %/V. The replica bias sets the comparators' starving current. The design
is explained block by block in the Ensora design notes, and the review of the plan in the design review;
both are under `doc/`.

## Layout

The boost network and the comparator are drawn, each by one short Magic script under `layout/`. The boost
network is a common-centroid array of its 44 MIM units in a ring of dummies, with the switches beside it.
The comparator's two stages stand side by side between dummies, beside its input capacitor. Each has its
own configuration (`signoff/ensora_boost.toml`, `signoff/ensora_comparator.toml`), which holds DRC, LVS
and its headroom row on its extraction, driven by the rest of the core. The main configuration simulates
both extractions in every whole-circuit bench.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| boost_headroom | max 0.3 | 0.1818 | 0.1329 | 0.2275 | V | extracted boost network, `signoff/ensora_boost.toml` |
| comparator_headroom | max 0.3 | 0.1454 | 0.1494 | 0.1195 | V | extracted comparator, `signoff/ensora_comparator.toml` |

## Ports

| Cell | Port | Direction | Function |
|---|---|---|---|
| ensora_core | sns | inout | sensor, the other end at VSSA |
| | en | in | enable; low is power-down with SNS isolated and every capacitor plate at VSSA |
| | osc | out | oscillator output, one period per two halves |
| | vdda, vssa | supply | analog supply |
| ensora_ctrl | clk | in | 32 MHz reference |
| | rst_n | in | asynchronous reset, active low |
| | start | in | requests a conversion (continuous mode: runs while high) |
| | continuous | in | 1 gives a new code every window |
| | window[3:0] | in | N = 2^window periods, clamped to 0..10 |
| | osc | in | from the core, synchronised inside |
| | en | out | to the core; held low 64 cycles (2 us) after every conversion |
| | code[19:0] | out | reference cycles over N periods, from the third rising edge after EN |
| | valid, busy, fault | out | code valid; conversion or EN-low time in progress; last conversion ended on a period under 8 cycles or 512 cycles without an edge |

## Running it

On a fresh machine, from the project's root:

    make run     # builds the netlists and the controller, converts 100 kOhm at tt, prints code and period
    make test    # everything CI runs: build, pytest, and signoff run on every configuration in signoff/

The project needs `signoff`, the sign-off command of this workplace (`signoff help`). Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that all that failed is on the
pending list. It also needs ngspice 45 (with XSPICE and the Icarus shim for d_cosim), xschem, Icarus
Verilog, Magic (which draws the layouts), the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy,
pytest and matplotlib.
`.ci/run` installs the Python packages and checks for the tools.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (boost, comparator, replica bias, phase, enable) and the logic gates inside them; every device pin carries a net label instead of a drawn wire |
| `spice/` | `ensora_core.spice` over the leaf cells; the boost network's estimated loads; the controller's d_cosim wrapper |
| `layout/` | the Magic scripts that draw the boost network and the comparator, and their shared steps |
| `rtl/` | `ensora_ctrl.sv` |
| `benches/` | one ngspice deck per row, and the drawn blocks' benches (`boost.sp`, `comparator.sp`) |
| `ensora/` | waveform reading and measurements (periods, slopes, jitter, currents) |
| `tests/` | pytest on synthetic waveforms, the controller's Icarus bench, the d_cosim test, and the planted faults' patches under `tests/faults/` |
| `signoff/` | the main configuration, the drawn blocks' configurations, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, design failures |
