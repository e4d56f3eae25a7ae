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
of this commit. Its netlists are the extraction of the drawn boost network and the schematics of the
comparators, replica bias, phase logic and enable, with junction areas and estimated wire loads. The
sign-off tool labels such rows "schematic" because not every block is extracted. The drawn comparator is
signed off on its own (under Layout), but the whole circuit does not yet simulate its extraction, which
is too slow in the core, and that stands in `signoff/pending`. Every row that is built is met. The rows
marked "not built" (the model, the controller's logic bench and the flow) stand in `signoff/pending`,
with the margins still short of their aims, the review of the auto-zero scheme, break-before-make on the
extracted core and the runs before the corners close. The stretch rows, which gate nothing, are missed.
The table was typed out by `doc/results_table.py` from that run's `values.csv`.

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

The jitter row is an estimate from `.noise`, as ngspice has no periodic noise analysis. The frequency
moves with the MIM density from 0.88 MHz (slow) to 1.10 MHz (fast), outside 0.9 to 1.1 MHz at both
extremes, but no row binds it outside the typical corner. The Ensora datasheet lists further figures, and
the corner crossings, run once outside CI by `make crossings`, are in the corner-crossings note under `doc/`: linearity and
headroom are missed at two of them and stand in `signoff/pending`.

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
to VDDA and does not rest on matching: under mismatch the supply figure stays within 1.2 to 1.9 %/V,
where the first cut reached 4 %/V. The replica bias sets the comparators' starving current. The design
is explained block by block in the Ensora design notes, and the review of the plan in the design review;
both are under `doc/`.

## Layout

The boost network and the comparator are drawn, each by one short Magic script under `layout/`. The boost
network is a common-centroid array of its 44 MIM units in a ring of dummies, with the switches beside it.
The comparator's two stages stand side by side between dummies, beside its input capacitor. Each has its
own configuration (`signoff/ensora_boost.toml`, `signoff/ensora_comparator.toml`), which holds DRC, LVS
and its headroom row on its extraction, driven by the rest of the core. The main configuration simulates
the boost network's extraction in every whole-circuit bench, and the comparator's schematic.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| boost_headroom | max 0.3 | 0.1753 | 0.1688 | 0.2389 | V | extracted boost network, `signoff/ensora_boost.toml` |
| comparator_headroom | max 0.3 | 0.1738 | 0.1755 | 0.1657 | V | extracted comparator, `signoff/ensora_comparator.toml` |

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
