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

Every figure below comes from the last whole sign-off run (`signoff run signoff/ensora.toml`), made
before the boost network was drawn, on schematic netlists with junction areas and estimated wire loads.
Every row that is built is met. The rows marked "not built" (the model, the controller's logic bench and
the flow) stand in `signoff/pending`, as do the comparator layout, the extracted core and the planted
faults. The boost network's layout and its row are under Layout below. The
stretch rows, which gate nothing, are missed. The table was typed out by `doc/results_table.py` from that
run's `values.csv`.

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

The jitter row is an estimate from `.noise`, as ngspice has no periodic noise analysis. The frequency
moves with the MIM density from 0.87 MHz (slow) to 1.10 MHz (fast), just outside 0.9 to 1.1 MHz at both
extremes, but no row binds it outside the typical corner. The Ensora datasheet lists further figures.

## How it works

Each half of the boost network holds two MIM capacitors, C1 (12 units) above C2 (10 units). After a
crossing the half runs a 40 ns CHARGE (C1 to VDDA, C2 cleared), then SHARE (C1 and C2 in parallel at
(1 - x) VDDA with x = 10/22), and when its turn comes it restacks them in series, which lifts its T node
to 2 (1 - x) VDDA = 1.09 VDDA, and only then joins T to the sensor. The sensor discharges the stack
until its comparator trips at VDDA/2, and the other half takes over. Because SHARE sets the same voltage
every cycle, no period remembers the one before, and the third period after EN is already steady.

The comparators are current-starved inverters whose trip point is servoed to a VDDA/2 divider by the
replica bias, so the threshold and the restacked start are both ratiometric to VDDA. Each comparator runs
only while its own half stacks. The design is explained block by block in the Ensora design notes,
and the review of the plan in the design review; both are under `doc/`.

## Layout

The boost network is drawn: a common-centroid array of its 44 MIM units in a ring of dummies, with the
switches beside it, 79,610 um2 in all. Its own configuration, `signoff/ensora_boost.toml`, holds DRC, LVS
and the boost_headroom row on its extraction, and the main configuration simulates that extraction in
every whole-circuit bench. The comparator is not drawn yet. The design notes describe the layout.

| Row | Limit | tt | slow | fast | Unit | Source |
|---|---|---|---|---|---|---|
| boost_headroom | max 0.3 | 0.1732 | 0.1829 | 0.2219 | V | extracted boost network |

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
Verilog, the SKY130 kit under `$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and matplotlib.
`.ci/run` installs the Python packages and checks for the tools.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells (boost, comparator, replica bias, phase, enable) and the logic gates inside them; every device pin carries a net label instead of a drawn wire |
| `spice/` | `ensora_core.spice` over the leaf cells; the controller's d_cosim wrapper |
| `rtl/` | `ensora_ctrl.sv` |
| `benches/` | one ngspice deck per row; `comparator.sp` is a block bench run by hand |
| `ensora/` | waveform reading and measurements (periods, slopes, jitter, currents) |
| `tests/` | pytest on synthetic waveforms, the controller's Icarus bench, the d_cosim test |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design notes, design review, design failures |
