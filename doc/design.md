# Ensora design notes

## Boost network

Each half holds C1 (12 units) and C2 (10 units) of cap_mim_m3_1, 23 x 23 um each, 1.07 pF at the
typical corner. C1 is 12.9 pF and C2 is 10.7 pF, so x = C2/(C1 + C2) = 10/22. A half steps through
three phases:

| Phase | C1 top (T) | C1 bottom | C2 top | Lasts |
|---|---|---|---|---|
| CHARGE | VDDA | VSSA | VSSA (cleared) | one delay after the half ends, 16 ns at tt |
| SHARE | joined to C2 top | VSSA | joined to C1 top | two delays more, 34 ns at tt |
| STACK | T, then SNS | joined to C2 top | C1 bottom | until the comparator trips |

After SHARE both capacitors hold Vc = (1 - x) VDDA = 0.545 VDDA, whatever the earlier cycles did, and
T floats on C1, whose bottom stays on VSSA, until the half stacks again. The restack lifts T to
2 Vc = 1.09 VDDA (2.16 V at 1.98 V, 0.18 V above the rail) before T joins the sensor, which then shares
its charge with the 2 pF of the sensor model. With the series capacitance
Cs = C1 C2/(C1 + C2) = 5.85 pF and the sensor node left near VDDA/2 by the previous half, the start is
S0 = 0.94 VDDA and the threshold a = VDDA/2. The half lasts R Ctot ln(S0/a) plus the loop delay, with
Ctot = Cs + 2 pF.

We kept the plan's ratio. The restacked peak is the limit: x = 10/22 puts 2 Vc 0.18 V above VDDA at
1.98 V, inside the 0.3 V headroom with room for injection. A smaller x would raise the start and the
slope but break the headroom; a larger one would give back the boost. The charge drawn from VDDA per half
is C1 (VDDA - V1) where C1 ends the stack at V1 = Vc - Cs (2 Vc - a)/C1 = 0.28 VDDA, so 9.3 pF VDDA per
half, a charge fraction of 0.39 of (C1 + C2) VDDA, and 60 pJ per cycle at 1.8 V for the boost network
alone.

The gain is in the slope at the threshold, a/(R Ctot): 1.15 V/us at 100 kOhm by arithmetic and 1.10 V/us
in the jitter bench at tt. The rms period jitter is about sqrt(2) vn/(slope T), with vn the threshold
noise of the two crossings in a period, so every volt per microsecond of slope divides the jitter for the
same comparator noise. A plain RC oscillator of the same period starts at 0.88 VDDA and has about 11% less
slope. Within the rails that is all the boost can give, and the datasheet says so.

The CHARGE switch is two 30 um PMOS fingers of 0.25 um length, since it blocks VDDA from a grounded
plate in power-down and a 0.15 um PMOS leaks about 50 nA/um at fast and 85 C. It charges C1 within the
first delay after the crossing at every corner. SHARE joins C1 at VDDA to a cleared C2, and their current
returns through C1's bottom switch, which it pulls below VSSA. The bottom switch on its own gate, 30 um,
carries the CHARGE current and opens at the crossing, where its gate must fall before STACK closes, so
it cannot grow much. A second bottom switch of three 30 um fingers on SHARE's own gate carries the
sharing current, away from the crossing. SHARE is an lvt gate of 8 um NMOS and 24 um PMOS, which
brings T within about 10 mV of Vc in one delay at 1.62 V and slow, where both devices are weak near
mid-rail. One delay into SHARE an lvt settling gate (16 um NMOS, 32 um PMOS) joins T to C2's top plate
as well, once little charge is left to move, and finishes the sharing before the comparator is zeroed
on T.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| C1 bottom plate below VSSA, worst of both halves, EN falling in CHARGE, SHARE and STACK | 0.041 V | 0.033 V | 0.055 V | headroom |
| T from C2's top plate as the settling gate begins to open, worst half | 0.026 mV | 0.036 mV | 0.027 mV | wake |

Both come from `signoff sim signoff/ensora.toml BENCH --corner CORNER --samples 0` on the extracted boost
network and comparators. With the earlier small SHARE gate T was still 5.8 mV from C2's top plate at
slow and 1.3 mV at tt as the settling gate opened (wake bench, the circuit before this change).

The STACK and sensor gates carry the sensor current and are 20 um NMOS with 40 um PMOS, both lvt,
because standard devices near mid-rail at 1.62 V and the slow corner add a series resistance that moves
with the supply.

## Comparators and replica bias

Each comparator is zeroed during its idle half against its own T node, and so its threshold does not
rest on matching. A 1.5 pF MIM capacitor joins T to the gate of a current-starved inverter, the first
stage. Once SHARE has settled in the idle half, an lvt NMOS switch ties that gate to the stage output, so
the gate settles at the stage's own trip point while T sits at Vc. The switch opens as the half's own
STACK begins, and from then on the gate returns to its trip point exactly when T returns to Vc, whatever
the stage's offset. A small MIM capacitor from the gate to en, the phase that joins T to the sensor,
steps the gate up by VDDA times its share of the gate's capacitance once T is on the sensor. This moves
the trip to Vc - VDDA Cx/Cin, about 0.53 VDDA, in proportion to the supply. The second stage is a copy
of the first, so that it trips where the first rests when zeroed, and then a plain inverter drives the
latch gate.

| Hazard | What the circuit does |
|---|---|
| the gate rides above VDDA at the restack peak | the zero switch is an NMOS alone, with its gate at VSSA then |
| releasing at the crossing would add to the loop delay | the switch opens as the half's own STACK begins, one gate after act rises and two before STACK closes |
| the second stage sees a mid-rail input while zeroing | its foot switch and the pull-up on its output follow en, so it draws nothing while idle |
| noise is frozen on the gate | the input capacitor is 1.5 pF, and the jitter bench adds the sampled noise |
| T falls to VSSA in power-down | the preset holds the first stage and its gate at VSSA, and ties the node above the input PMOS to them, so vbp's fall at wake cannot pull it below VSSA |
| vbp falls after the preset ends at wake | a pull-down in the replica bias, on only while vref settles, starts vbp falling through the Miller capacitor while the preset still holds the stages, so the source nodes stay within 0.21 V of VSSA |

The first stage runs during both halves, where each comparator of the first cut ran only while its half
stacked. Its input devices are small (0.42 / 0.15 um lvt NMOS, 0.42 / 0.35 um lvt PMOS), so that the
starved stage output carries little capacitance. Its foot switch takes run, which the replica bias holds
at VDDA whenever the core runs, so that the switch only enables the stage; the second stage's foot takes
en. The replica bias sets the starving current through vbp, and each stage's starving source is 2.7 um
wide against the replica's 2 um.

| Port | Comparator | Replica bias |
|---|---|---|
| vbp | gates of the two starving sources | amplifier output, through vbp_drive, which the core joins to vbp |
| run | gate of the first stage's foot switch | VDDA while EN is high, VSSA in power-down |
| vref | | the replica loop's reference |

The replica bias holds a replica of a stage at vref with its amplifier, and the replica's load is a poly
resistor of about 340 kOhm, so that the replica's current is vref over that resistor. vref comes from a
divider whose lower leg is a diode-connected copy of the stage's lvt input NMOS below 0.2 MOhm, under
1.1 MOhm from VDDA (about 0.9 uA at tt). vref therefore sits near the stages' trip point, about 0.81 V at
tt and 1.8 V, and rises 9 % from 1.62 to 1.98 V, where VDDA/2 rises 22 %. Each stage draws about 2.9 uA
at tt and 1.8 V, and 11 to 19 % more at 1.98 V than at 1.62 V over the three corners at 27 C. The first
cut's replica load, a long lvt NMOS at a gate of VDDA/2, gave 2.2 to 2.6 times as much over the same
range (operating point of one zeroed comparator with its replica bias, schematic).

The current rises less than the supply on purpose. The loop delay runs from T passing the threshold to
the end of the half, through the two starved stages, the output inverter and the phase logic, and the
last two run from the supply and get faster as it rises. A current in proportion to the supply (the same
load with vref at VDDA/2) still left the supply figure at 1.34 %/V at slow (the note on the starving
current and the supply). The table splits the loop delay at each end of the supply range, from the
comparator bench in the sign-off run of ce01629 (`signoff run signoff/ensora_comparator.toml`), which
wakes the core at 100 kOhm at each supply and corner, with the comparator extracted and the boost
network's schematic with its estimated loads. Each share ends where the next node passes half supply: the second stage's output, the comparator
output, and con at the end of the half.

| Share of the loop delay | tt, 1.62 V | tt, 1.98 V | slow (-20 C), 1.62 V | slow, 1.98 V | fast (85 C), 1.62 V | fast, 1.98 V |
|---|---|---|---|---|---|---|
| starved stages, T past the threshold to the second stage's output | 5.79 ns | 5.79 ns | 5.37 ns | 5.00 ns | 7.37 ns | 7.03 ns |
| output inverter | 1.38 ns | 0.99 ns | 2.16 ns | 1.18 ns | 1.07 ns | 0.87 ns |
| phase logic, to the end of the half | 1.29 ns | 0.88 ns | 1.51 ns | 0.96 ns | 1.13 ns | 0.81 ns |
| loop delay | 8.45 ns | 7.65 ns | 9.04 ns | 7.14 ns | 9.57 ns | 8.72 ns |

The starved stages' share moves by about 0.4 ns at most, and the loop delay falls by 0.8 to 1.9 ns, most of
it in the inverter and the phase logic, where the comparator of the first cut fell by 4.1 ns (the note on
the comparator delay and the supply). The supply figure is 1.12 %/V at slow and 0.81 %/V at fast, and
1.06 to 1.19 %/V and 0.77 to 0.92 %/V over five mismatch samples (supply bench, 27 C, extracted boost
network and comparator, sign-off run of ce01629).

The zeroing's own hazards are shown by two benches. The hold bench wakes the core at 200 kOhm beside an
observer of each comparator, a copy fed from the core's T, zero, en, preset and bias nodes through
behavioural sources. The copy is made from the drawn comparator's flat extraction, with the sign-off's
extraction settings, and the bench fails unless the copy's gate rests within 0.05 mV of the core's
while both zero. Once the observer's zero switch is off, its source follows the observer's gate, so
no current can leave that gate. Both gates see T and en through the same capacitors, and so the real
gate's fall against the observer's over the last whole stacked half is the charge lost through the switch.
The drain junction stays on the gate in both, since the kit's saturation currents put its leakage under
1 uV a half. The auto-zero bench wakes the core at 100 kOhm and times each comparator's zeroing against the
release of the latch. It also takes the step on each gate as the switch opens, from 1 ns before the
switch's gate passes half supply to the moment it reaches 5% of the supply, less what T coupled onto the
gate meanwhile. The headroom bench saves every node, so it has always judged the two gates, and its post
now prints their excursion as well. The gates go furthest below VSSA, 0.17 to 0.35 us after EN falls, as
the power-down sequence clears T, and at the restack peak they stay below VDDA.

The figures below come from the sign-off run of commit 2a9fe19, which simulates the extractions of the
drawn comparators and boost network, except the hold bench at tt and slow, which the sign-off runs only
at fast, and which comes from `signoff sim signoff/ensora.toml hold --corner CORNER --samples 0` on the
same circuit.

| Figure | Bench | tt | slow | fast | Row |
|---|---|---|---|---|---|
| Gate voltage lost over a stacked half at 200 kOhm, worse comparator | hold | 0.0005 mV | 0.0006 mV | 0.0087 mV | offset_hold, at most 1 mV at fast |
| Step on the gate as the zero switch opens, A and B | autozero | -0.301, -0.294 mV | -0.194, -0.195 mV | -0.492, -0.483 mV | |
| Difference between the two steps | autozero | 0.0070 mV | 0.0008 mV | 0.0093 mV | switch_step_match, at most 0.1 mV |
| Excursion of the two gates beyond the rails | headroom | 0.171 V | 0.137 V | 0.200 V | headroom, every node, at most 0.3 V |
| Both zero switches first close, after EN | autozero | 150 ns | 237 ns | 116 ns | |
| Latch released, after EN | autozero | 758 ns | 923 ns | 692 ns | |
| A's zero switch opens, after EN | autozero | 758 ns | 924 ns | 693 ns | |
| B's zero switch opens at A's first decision, after EN | autozero | 1135 ns | 1364 ns | 1010 ns | |
| Zeroed before the first decision, A and B | autozero | 609, 985 ns | 687, 1127 ns | 577, 894 ns | |
| Zeroed in a steady idle half, shorter comparator | autozero | 406 ns | 403 ns | 376 ns | |

The loss is largest at fast, as expected, and at 0.009 mV it would cost about 0.001 %/V of the supply
figure. At the colder corners the switch hardly leaks, so their figures bound the method's own error. A
copy of the hold deck with 10 GOhm from gate A to VSSA, run once at fast on the comparator's schematic,
raised A's figure by 0.103 mV and left B's alone, and the resistor's current over that half gives 0.10 mV
on about 0.9 pF. The step is 0.2 to 0.5 mV and the same in both comparators within 0.01 mV. At wake both zero
switches close once the wake pulse has taken each half through CHARGE and SHARE, and each stays closed
until its own half begins, so neither comparator decides unzeroed, and each is zeroed longer before its
first decision than in a steady idle half. At slow, though, A's switch opened 0.92 us after EN while the
replica bias then settled 1.23 us after EN (the bias_startup row), so A's first half ran on a zero taken
while the bias still moved. The wake row was met at slow all the same. The replica bias described above
settles 0.86 us after EN at slow (bias_startup bench, schematic); the zeroing figures have not been taken
again with it.

The replica loop is compensated by a Miller capacitor of about 0.6 pF with a nulling resistor of about
90 kOhm. The amplifier's current is set by a 0.73 MOhm resistor and switched by a short NMOS below it.
In power-down vbp is pulled to VDDA slowly through a PMOS 4 um long, and vref, the replica output and the
amplifier tail go to VDDA, so that nothing conducts and no junction is forward biased.

The resistor load discharges the replica output at wake through 340 kOhm, where the long NMOS did so at
once, and vbp, which follows it through the Miller capacitor, still stood at 1.4 to 1.8 V when the preset
ended. Its fall then pulled the stages' source nodes 0.21 to 0.25 V below VSSA (comparator bench, slow,
tt and fast). An NMOS from the replica output to the diode's drain, with its gate on vref, now pulls the
output down while vref is still high; once vref has settled its gate stands only the 0.16 V across the
0.2 MOhm resistor above its source, and it is off. The excursion is 0.21 V at slow and 0.19 V at tt and
fast. vref sits lower than VDDA/2, and the amplifier's PMOS input pair leaves its output less room above
it: at fast and 85 C the loop gain is 33 dB, against 50 dB at tt and 44 dB at slow and -20 C, with phase
margins of 102, 102 and 91 degrees at tt, fast and slow (bias_loop bench, schematic).

The starving current now follows vref over the poly resistor in temperature as well, and the longer loop
delay moves the period with it. The drift figure is 22.3, 2.2 and 29.8 ppm/C at tt, slow and fast in the
sign-off run of ce01629, with the ready-time repairs as well, where that of 85ee764 gave 12.4, 35.5 and
64.2 ppm/C, against the limit of 150 ppm/C.

Each figure below comes from the sign-off run of ce01629 on two cores, the comparator bench's from its
configuration `signoff/ensora_comparator.toml`. Each bench runs at the corner's own temperature, the
supply rows at 27 C, on the extracted comparator and boost network (the boost network's schematic with
its estimated loads in the comparator bench) and the schematics of the other blocks.

| Figure | Bench | tt | slow | fast |
|---|---|---|---|---|
| Loop delay, 1.62 V to 1.98 V | comparator | 8.45 to 7.65 ns | 9.04 to 7.14 ns | 9.57 to 8.72 ns |
| Excursion beyond the rails, any comparator node | comparator | 0.22 V | 0.19 V | 0.25 V |
| Supply figure, 27 C | supply | 0.78 %/V | 1.12 %/V | 0.81 %/V |
| Supply figure, 27 C, five mismatch samples | supply | | 1.06 to 1.19 %/V | 0.77 to 0.92 %/V |
| Replica loop gain and phase margin | bias_loop | 50 dB, 102 deg | 44 dB, 91 deg | 33 dB, 102 deg |
| Active current, 100 kOhm | active | 51.0 uA | | |
| Period jitter, 100 kOhm | jitter | 0.033 % | 0.021 % | 0.034 % |
| Period drift, -20 to 85 C | drift | 22.3 ppm/C | 2.2 ppm/C | 29.8 ppm/C |
| Nonlinearity, 50 to 200 kOhm | linearity | 0.12 % | 0.054 % | 0.060 % |
| Replica bias settled within 1 % after EN | bias_startup | 0.40 us | 0.86 us | 0.16 us |

## Phase logic

A NOR latch holds qa high while half A stacks. Comparator outputs are gated by their own STACK phase
before the latch, so a comparator can end only its own half. Each half's active signal runs through a
chain: two long-channel lag stages (x1, x2), a delay (x3), one more lag (x4) and two more delays (x5,
x6). Each delay is a 0.42 um PMOS, 2.75 um long, charging a gate of 4 by 4 um, and between the switch
edges that it times it lasts 16 to 18 ns at tt, 27 to 29 ns at slow and 12 to 14 ns at fast (the table
below). Every switch that closes after another
opens waits for that switch's own gate to move, and the closes away from the crossing wait a further
break of 1 to 3 ns:

| Active rises (the crossing) | Active falls (the crossing) |
|---|---|
| the comparator's zero switch and the C1 bottom switch open at once | SNS and STACK open at once |
| STACK closes at x1, once the C1 bottom switch's gate has fallen | C1 bottom closes a break after the STACK and SNS gates have fallen |
| T joins SNS at x2, once the other half's SNS gate has fallen | CHARGE runs from C1 bottom's close to x3 |
| | SHARE and its C1 bottom switch close at x4, a break after the CHARGE gate has risen |
| | the settling gate closes and zeroing starts at x5 |
| | SHARE and the settling gate open at x6 |

One delay charges C1, one lets SHARE bring T near Vc, and one lets the settling gate finish while the
comparator zeroes on a T held by both capacitors. A comparator's decision reaches the latch only once
the other half is ready: its timer has run out (x6 low) and its SHARE gate has opened again. Both are
needed, since SHARE's gate is also open before SHARE starts. STACK therefore never meets SHARE at a
crossing, and the only breaks there are the old T leaving SNS and the new half's C1 bottom switch, both
sensed at the gates. The settling gate opens two gates before SHARE from the same timer. After x6 T
floats on C1, whose bottom stays grounded until the crossing, so the zeroing continues on a T held by
12.9 pF against the comparator's 1.5 pF. No fixed delay is added at the crossing: STACK and SNS close
at x1 and x2, behind one more gate each. The switch gates are sensed where they leave the phase cell,
and the wake bench measures every pair that must not conduct together on the drawn core (rows
``overlap_*``), from the release on. Before the release both halves run their wake pulse with every
plate at VSSA, and power-down clears T through SHARE and the clear switch together on purpose.

| Moment after the crossing | tt | slow | fast |
|---|---|---|---|
| C1 bottom switch closes | 2.5 ns | 3.5 ns | 2.1 ns |
| CHARGE opens (x3) | 18.5 ns | 29.9 ns | 14.2 ns |
| SHARE closes (x4) | 20.7 ns | 32.8 ns | 16.0 ns |
| zero switch and settling gate close (x5) | 35.8 ns | 58.4 ns | 27.3 ns |
| SHARE and the settling gate open (x6) | 54.6 ns | 88.5 ns | 41.7 ns |
| the half is ready | 92.4 ns | 130.7 ns | 75.2 ns |
| smallest break between switches that must not conduct together | 0.18 ns | 0.32 ns | 0.12 ns |

These come from the wake bench, `signoff sim signoff/ensora.toml wake --corner CORNER --samples 0`, on
the extracted boost network and comparators, each switch taken at half supply on its gate. The earlier
chain of 40 ns delays opened SHARE 154 ns after the crossing at tt and 247 ns at slow (wake bench, the
circuit before this change). The smallest break is at the crossing, between the C1 bottom switch
opening and STACK closing. A sensing gate sees the switch gate pass its own threshold, so a slower or
longer gate line delays the close with it; the 30 um bottom switch's gate falls more slowly than the
10 um one did, and the break at fast went from 0.16 to 0.12 ns.

### Ready time

The wake bench times each half's readiness on its record (`ensora/ready.py`). It runs from the half's
crossing, the edge of osc that ends the half, until both its settling and its zeroing are complete:

| Part | Complete when |
|---|---|
| settling | SHARE and the settling gate have closed after the crossing and opened again, each below a tenth of the supply of gate drive, with T within 5e-4 of the supply of C2's top plate 1 ns before the first of the settling gate's two gates leaves 0.9 of full drive; otherwise the half never becomes ready and the post fails |
| zeroing | the zero switch has closed, and from then on the comparator's gate stays within 5e-4 of the supply of its level 20 ns before the next crossing |

The other comparator's decision moves the gate through the shared bias within about 15 ns of the next
crossing, hence the 20 ns. A residual of 5e-4 of the supply on the gate moves the 50 kOhm period by
about 0.1 %, a tenth of the linearity row. The bench prints the longest ready time of the halves that
end after the first period (``ready_ns``) and the longest of each part.

The zeroing sets the ready time. Its loop is slewed by the starved first stage and settles with a time
constant of about 35 ns at slow. Each idle half it starts 5 to 6 mV off, since T drifts down by about
6 mV over an idle half, coupled from the other half's falling nodes, and the next SHARE takes it back
to Vc. The zero switch therefore closes at x5, as soon as T is near Vc: at slow T is then still about
10 mV above Vc, and its last fall takes the gate back towards its zeroed level. By this measure the
circuit before this change was ready 192 ns after the crossing at tt and 128 ns at fast, and at slow
its T was still 5.8 mV from C2's top plate as the settling gate opened, so it never became ready
(wake bench).

The same readiness keeps the zeroing in time: a half without the gate could end before the other
comparator had zeroed, which then tripped early and shortened the next idle half in turn. With ss
transistors, low passives, 1.62 V and -20 C the 50 kOhm half lasts 232 ns, against 116 ns of
ready time at that corner, and the nonlinearity there is 0.035 %, where it was 1.70 % (linearity and
wake benches of the crossings configuration, `signoff sim signoff/crossings/ensora.toml BENCH --corner
slow_passives_low --samples 0`). A shorted sensor's period is twice the logic's ready time (x6 low and
SHARE open): 3.5, 5.8 and 3.0 reference cycles at tt, slow and fast (short bench, 1 Ohm and 10 kOhm),
under the controller's 8-cycle fault.

Settling the SHARE raised the supply figure at slow from 1.66 to 2.14 %/V, over its 2 %/V row, since
the earlier figure rested on T being left 1.8 mV above C2's top plate at 1.62 V and 27 C (the note on
the supply figure once SHARE settles). With the replica bias whose current follows the stage's trip
point it is 1.13 %/V (supply bench at slow, 27 C, on the merged circuit).

The break cells delay the closes away from the crossing. In each, a weak NMOS 2 um long pulls a slow
node down when the input rises, and a PMOS resets it when the input falls, so a falling input passes at
once. In power-down the inputs of all four are high, so the reset PMOS holds VDDA off. It is 0.5 um
long, since at 0.15 um each leaked 57 nA at fast and 85 C. The load on the slow node is a PMOS gate to
VDDA, 2 by 2 um, because a PMOS stays inverted with the slow node low: as the input falls, the NMOS's
channel charge lands on that node before the weaker reset turns on, and the PMOS load holds it within
0.15 V of VSSA, where an NMOS load to VSSA, depleted there, let it go 0.3 V below (the note on break
cell leakage). Power-down at fast is 9.5 nA, and the powerdown bench prints each block's share.

osc is the latch output gated by the release, so it stays low through the wake pulse and the hold.

A shorted sensor is flagged by the phase logic itself. Its comparator decides as soon as T joins SNS,
but the half ends only once the other half is ready, so the shorted period is twice the ready time. With
the shorter ready time that is under the controller's 8-cycle fault at every corner, but a count alone
would leave a sensor of a few kOhm to chance, and the flag does not. The flag is set when a
comparator has decided while its half stacks and the other half is not yet ready, a decision that had to
wait for readiness. A NAND latch holds it until the preset clears it at power-down, and it cannot be set
while rst is high, so the wake pulse, in which both halves stack with their second stages off, leaves it
clear. It leaves the core as `shorted`. With the sensor shorted the first half after the release ends
within a few nanoseconds, since the other half has been ready since the wake, and the flag rises in the
second half, 10 ns after the release at tt. At 10 kOhm a half lasts about 57 ns at tt, longer than the
logic's readiness, so the flag rises only at slow, and at tt and fast the controller's period count ends
that conversion with fault instead (short bench in the sign-off run of commit 0036730, extracted boost
network and comparators). A legal sensor decides after the other half is ready, so
it must never raise the flag: the linearity bench counts the runs at 50, 100 and 200 kOhm in which it
rose, none at tt, slow and fast. At slow the 50 kOhm decision comes 34 ns after the other half is ready.
At the crossing with ss transistors, low passives, 1.62 V and -20 C it comes before, and the flag rises
in the 50 kOhm run (the note on the legal sensor's flag at a corner crossing).

## Enable

When EN rises the preset falls at once, a 40 ns wake pulse makes both halves active, so that each runs
through one CHARGE and one SHARE, and the latch stays held (rst), 0.7 to 0.9 us after EN. At slow the
bias has not quite settled then (1.33 us in the bias bench), which the zeroing absorbs: each comparator is
zeroed on its own T just before its half, with whatever bias it has. The latch is then released into
"A stacks". The first period is short because the sensor node starts at 0 V;
from the second period on the halves are steady. When EN falls, rst rises at once, so both halves go
through the normal end of a half (a CHARGE pulse in progress finishes, then SHARE), and about 160 ns later
the preset clears C2's top plate through the SHARE switch, which brings every plate and SNS to VSSA.

## Controller

`rtl/ensora_ctrl.sv` synchronises osc into the 32 MHz domain, skips two periods after EN rises and
counts reference cycles between the third rising edge and the edge N = 2^window periods later. The core's
shorted flag, synchronised in the same way, ends the conversion with fault set at any point after EN
rises, the skipped periods included. So does a period under 8 cycles or 512 cycles without an edge (an
open sensor). After every conversion EN stays low for 64 cycles (2 us), longer than the analog
power-down sequence, before a new request is served. In the whole-circuit benches the controller runs in
Icarus through ngspice's d_cosim.

## Boost network layout

The boost network is drawn by one Magic script, `layout/ensora_boost.tcl`, from the kit's MIM and
transistor generators, and `make build` writes its GDS under `build/layout`. Its device sizes and unit
counts are variables at the top of the script. The block is 90,536 um2.

![Boost network layout: MIM array with its dummy ring, buses below, switches to the east](ensora_boost_layout.png)

`make picture` draws the picture again from the GDS.

The 44 MIM units lie in one array of four rows and eleven columns inside a ring of 34 dummy units. Every
unit has a partner at the point mirrored through the array centre, so each of C1A, C2A, C1B and C2B has
its centroid at the centre, and the four capacitors alternate along every row and column.

| Row | Units, west to east |
|---|---|
| 5 | dummy ring |
| 4 | D 2A 1B 1A 2B 2A 1B 1A 2B 2A 1B 1A D |
| 3 | D 1B 1A 2B 2A 1B 1A 2B 2A 1B 1A 2B D |
| 2 | D 2B 1A 1B 2A 2B 1A 1B 2A 2B 1A 1B D |
| 1 | D 1A 1B 2A 2B 1A 1B 2A 2B 1A 1B 2A D |
| 0 | dummy ring |

Top plates (metal 4) reach metal 5 tracks that run down each column, one track for each net in that
column. Bottom plates (metal 3) reach metal 2 tracks below the array through a tab at each unit's lower
edge, since the rules keep via2 out from under the MIM. Both sets of tracks end on buses below the
array, metal 4 for the top plates and metal 3 for the bottom plates, with VSSA on both. Dummy units have
both plates on VSSA. The switches are 30 single-finger devices, each in its own guard ring, in a row
east of the array. A switch wider than the row's tallest finger, 40 um, is drawn as fingers side by
side, whose gates join above the row. Their sources and drains leave on metal 2 lanes that end on the same buses, and each gate
rises to a labelled metal 2 pin above the row.

The schematic no longer holds the estimated wire and bottom-plate loads, since LVS compares it with the
layout. They sit in a small subcircuit in `spice/ensora_boost_estimates.spice`, and the Makefile places
one instance of it in a copy of the schematic netlist, `build/netlist/ensora_boost_estimated.spice`,
which the main configuration names as the boost network's schematic. Runs of the schematic therefore see
the same loads as before, and runs of the extraction see only what is drawn. The SNS wire to the pad is
not part of the block, so its 50 fF estimate moved into the core netlist, where both runs keep it.

| Load | Estimate | Extracted |
|---|---|---|
| C1 bottom plate to VSSA, per half | 220 fF | 385 to 389 fF |
| T node to VSSA, per half | 30 fF | 209 to 227 fF |
| C2 top plate to VSSA, per half | 20 fF | 655 to 702 fF |
| C1 top to C1 bottom, in parallel with C1 | none | 571 to 574 fF |

The extracted column is the netlist that the wake bench at tt simulated, with the switches as they now
stand; the first drawing had 334 fF on the C1 bottom plate and 199 to 217 fF on T.

The C2 top plate's load and the load between the plates of C1 come mostly from Magic's metal 4 over
metal 3 overlap term (0.084 fF/um2) inside each unit, about 48 fF a unit, which adds to the kit's MIM
model although that model is fitted between the same two plates and likely holds it already. Together with the wider T node, they lowered the frequency at
100 kOhm by about 6 % at the typical corner when the network was first drawn, and the comparators'
threshold step was sized afterwards with the extraction in place.

## Comparator layout

The comparator is drawn by `layout/ensora_comparator.tcl`, which shares its drawing steps with the boost
network's script. Its devices stand in four rows, each device in its own guard ring, with the PMOS in
rows A and B and the NMOS in rows C and D. Rows B and D are mirrored, so that A and B share one VDDA rail
over their rings' metal bars and C and D one VSSA rail. Each stage is a column from its starving source
in A down to its foot in D. The two stages stand side by side in the same orientation between lvt
devices of their own size, and the two starving sources stand between dummies of their own. In row C the
device west of the first stage is the zero switch, an lvt NMOS of the input's size, in the place of a
dummy. Every device has its gate contact only on the side away from its bar. The block is 1,669 um2 with
its 1.5 pF input capacitor (1,740 um2 while the zero switch stood further west, 1,295 um2 with the 1 pF
the capacitor first had), where the first layout, which ran every net on buses above and below one row
of devices, took 5,906 um2.

![Comparator layout: input capacitor to the west, threshold step below the gate's metal 4, four device rows to the east](ensora_comparator_layout.png)

The small nodes stay in the gap between rows B and C. Each stage's output drops on metal 1 from its PMOS
to its NMOS, beside the wire that joins their gates, and runs straight on to the next stage's gates. The
zero switch stands west of the first stage in row C, the source tie west of it and the preset switch
below it in row D, and first reaches all three on one metal 2 track along the gap, a device pitch and a
half long, where it ran three pitches to the same devices west of a dummy. source1 and the gate have
tracks of their own there. The gate leaves the devices at the west end of its track through a via
stack, from which metal 4 reaches the top plates of the input capacitor and the threshold step. Both
capacitors are mirrored so that their top plates face the devices. The threshold step's bottom plate
meets the en bus on metal 3 away from the gate's wiring, so that en reaches the gate through that
capacitor and 0.3 fF of wiring besides. The other gates leave on metal 2 for short buses below row D.

The table gives each small node's capacitance. The device loads are the node capacitance of the
schematic at the zeroed point (an AC run at tt, 1.8 V and 27 C with every other node held). The wiring is
the capacitance that Magic extracts on the net, and the whole node is the same AC run on the extraction.

| Node | Devices, schematic | Wiring, first layout | Wiring | Whole node, first layout | Whole node |
|---|---|---|---|---|---|
| first | 3.1 fF | 26.0 fF | 4.9 fF | 29.3 fF | 8.3 fF |
| second | 2.5 fF | 14.1 fF | 2.9 fF | 16.6 fF | 5.3 fF |
| gate | 1003 fF | 62.6 fF | 50.4 fF | 1065 fF | 1053 fF |
| source1 | 1.5 fF | 14.0 fF | 2.9 fF | 15.5 fF | 4.4 fF |
| foot1 | 0.9 fF | 11.0 fF | 0.8 fF | 12.0 fF | 1.8 fF |
| source2 | 1.2 fF | 11.8 fF | 1.1 fF | 13.0 fF | 2.3 fF |
| foot2 | 0.9 fF | 11.2 fF | 0.8 fF | 12.2 fF | 1.8 fF |

Of the gate's wiring, 43 fF lies between the input capacitor's own plates, from Magic's metal 4 over
metal 3 term inside the kit's MIM cell, as in the boost network. About 1.8 fF of first's wiring and
1.0 fF of second's lie inside the generated devices themselves, in their strips, gate pads and guard
rings, as an extraction of the cells alone shows.

The table was taken before the preset's hold device on first was narrowed from 2 um to 0.5 um, which
took about 1.2 fF of device load off first, and before the zero switch took the dummy's place, which took
first's extracted capacitance from 4.5 to 4.2 fF (the sum of Magic's capacitances on the net, in the
sign-off extraction before and after).

The supply row turns on first's load. With the starving sources at 0.9 of the replica's current and the
wide hold device, the drawn comparator put the supply figure at slow at 1.91 %/V and at up to 2.08 %/V
over five mismatch samples, where the comparator's schematic gave 1.20 %/V. Taking the wiring off first
in the extracted netlist showed that the wiring, not the rest of the extraction, made the difference.
The hold device was then narrowed and the starving sources raised to 1.35 of the replica's current, and
the main configuration now simulates the drawn comparator. The table compares the two on the rows that
moved most, from the main sign-off run of 2a9fe19 for the drawn comparator and from the last sign-off run
with the comparator's schematic (before both changes) for the schematic.

| Row | Corner | Schematic comparator | Drawn comparator | Limit |
|---|---|---|---|---|
| supply | slow | 1.20 %/V | 1.66 %/V | 2 %/V |
| supply | fast | 1.41 %/V | 1.80 %/V | 2 %/V |
| supply_mismatch | slow | 0.98 to 1.25 %/V | 1.55 to 1.77 %/V | 2 %/V |
| supply_mismatch | fast | 1.25 to 1.49 %/V | 1.76 to 1.91 %/V | 2 %/V |
| linearity | slow | 0.62 % | 0.44 % | 1 % |
| jitter | fast | 0.043 % | 0.038 % | 0.05 % |
| active_current | tt | 54.9 uA | 57.0 uA | 60 uA |

At fast the higher current does not help. The wiring on the stage nodes adds 0.43 %/V there, most of it on
first, and that figure misses the 1.8 %/V aimed at for margin under mismatch (the note on the supply margin
at fast). The jitter falls because the heavier first node narrows the bandwidth of the comparator's noise
and of the noise that zeroing freezes on the gate.

The replica bias now sets a starving current that rises less than the supply (the section on the
comparators and replica bias), and the drawn comparator gives 0.70 %/V at slow and 0.88 %/V at fast
(supply bench, 27 C, extracted boost network and comparator), and 0.47 to 0.81 %/V and 0.83 to 0.95 %/V
over five mismatch samples. The shorter track on first is worth little: a copy of the supply bench's two
runs with the new replica bias and the previous layout gave 0.70 and 0.89 %/V. The starving current is
about half what it was, and the active current at tt fell from 57.0 to 49.9 uA.

The block's own configuration (`signoff run signoff/ensora_comparator.toml`) finds DRC clean and LVS
matched, but its headroom row reads 0.30 V at tt and 0.76 V at fast, on foot2. That is the integrator,
not the circuit. At the bench's default reltol of 1e-3 the steps around en's fall are about 0.5 ns long,
and the 1.8 fF foot node, isolated once en is low, is left at up to 2.7 V. With reltol 1e-4, as the wake,
supply and drift benches use, a copy of the bench gives 0.14, 0.15 and 0.14 V at tt, slow and fast, worst
on the T nodes, and foot2 peaks at 1.50 V at fast. The first layout's 12 fF on foot2 hid this. The bench
runs at 1e-4 since. With the replica bias above, the configuration ends SIGNOFF PASS, and the headroom
row reads 0.19, 0.21 and 0.19 V at tt, slow and fast, on a stage's source1 at wake. Its bench also wakes
the core at 100 kOhm at 1.62 and at 1.98 V, for the loop delay and its shares. The two runs save only
the nodes that time the delay, and added about a minute to the 3.5 minutes that the bench took at tt.

## Model

`model/ensora_oscillator.sv` is a real-number model of the core for the controller bench and for records
too long for transistors. Each half starts from what the last half left on the sensor node:

    S0    = (Cs Vstack + Csns Vsns) / Ctot,  Ctot = Cs + Csns
    half  = R Ctot ln((1 + Rs/R) S0 / a) + td + tg,  and never shorter than the ready time after the first
    Vsns' = a / (1 + Rs/R) exp(-td / (R Ctot)) exp(-tg / (R Csns))

At wake Vsns is 0. Rs is the drop across the switch that joins T to SNS, td the loop delay from the
crossing to the end of the half, which follows the slope a / (R Ctot), and tg the gap before the next
half joins. The threshold a carries a white part drawn at every crossing and a slow part that a
first-order process shares between crossings. A sensor of 1e12 Ohm or more is open, and below 1 Ohm it
counts as 1 Ohm. The first half after the release is not held to the ready time, since in the core the
other half has been ready since the wake pulse. A later half that would have ended sooner raises the
model's `shorted` output when it would have ended, as the core's flag does, until EN falls.

The model bench (`python3 -m ensora.model`, bench `model` of the main configuration) finds every
parameter from three block benches at the corner of its run, and never from the core's periods:

| Bench | Circuit | Parameters |
|---|---|---|
| `benches/model/boost_network.sp` | boost network, comparators as its load, phase logic, enable and bias; each half ended by a clocked pulse at 0.42, 0.5 and 0.58 of R times 9 pF in turn | Ctot of each half from the time constant on SNS; Csns and each half's stacked charge by one least-squares fit over the halves after the first; Vc where each zero switch opens; Rs from the step between T and SNS |
| `benches/model/loop.sp` | comparators, phase logic, enable and bias, the boost network as load; each T node ideal: while idle it replays T from the boost network's bench by the time since its half ended, then holds the stacked level, and once joined starts from S0 and decays with R Ctot | a (T where the gate returns to its zeroed level), td at the slopes of 50, 100 and 200 kOhm, tg; with a 1 kOhm sensor, the ready time |
| `benches/model/noise.sp` | one comparator with its replica bias | the open-loop noise at the second stage over its gain at 1 MHz, shaped by the zeroing as 2 sin(pi f T/2), split at one decision per half; the noise frozen on the zeroed gate and kT/C of the sensor node join the white part |

The halves after the first are the only ones used for Vc and the stack, since the first half after wake
starts from a SHARE that has not settled from power-down. The loop bench replays the idle T rather than
holding it at Vc because at slow the zeroing does not settle against T as SHARE moves it: with T held,
the 50 kOhm loop delay came out 8.4 ns against about 3 ns in the core, and with the replay 4.2 ns. Csns is an effective value: it takes up
whatever else of the stacked charge follows the node's memory, and came out below the sensor's 2 pF at
fast. The bench then runs the core at 50, 100 and 200 kOhm and the model in Icarus with the parameters
found, and compares the mean of periods 2 to 4 after the release; the row model_agreement holds the
worst of the three. `make records` runs the model bench at the three corners and then the records on the
model: code noise against window length at 100 kOhm and the resolution over the range, each from 64
conversions with the reference clock's phase drawn at random.

## Controller bench

`benches/logic/controller_bench.sv` runs the controller around the model, with the typical corner's
parameters, which `python3 -m ensora.model --typical` writes into `model/ensora_oscillator_typical.svh`
from the model bench's run at tt. `python3 -m ensora.logic` runs it in Icarus and prints each case, the
count of failed cases and the count of unknown output bits after reset. Each conversion's code is checked
against the reference cycles between the model's own edges, within one count.

| Case | Checks |
|---|---|
| reset | every output 0 and known during and after reset |
| single_50k_window_4, single_100k_window_0/4/10, single_200k_window_6/10 | one conversion: code, valid, no fault, EN low at the end |
| window_15_clamped_to_10 | window 15 counts 1024 periods |
| fault_shorted_sensor, fault_10k | fault, no valid, EN low within the timeout |
| fault_shorted_while_counting | a sensor shorted after four counted periods: fault and no valid within 2 us, by the flag alone, since the period stays above 8 cycles |
| fault_open_sensor | fault 512 to 520 cycles after the last edge |
| recovery_after_fault | a good conversion after a fault |
| restart_at_shortest_low | a request at once after a conversion waits out exactly the 64-cycle EN-low time |
| continuous_window_2 | 12 codes in one wake, each against its own 4 periods, with a step of the sensor after 4 |
| start_held_high | one conversion in single mode while START stays high |
| reset_during_conversion, conversion_after_reset | outputs known and 0 after a reset in the middle, and a good conversion after |

The shorted and 10 kOhm sensors run at about 10 reference cycles a period, the model's shortest half
being the core's ready time, so the controller's 8-cycle fault does not see them; both end on the
model's flag.

The controller also goes through the kit's stock OpenROAD flow by `flow/run.sh` (bench `flow`, `make
flow`) for sky130_fd_sc_hd at 32 MHz. The script times the routed block again at the slow and fast
corners with the kit's own RC rules and a 5 % derate, and prints the violations, the worst slacks and the
cell area.

## Measurements

The benches write waveforms with ngspice's `wrdata`, and `ensora/post.py` turns them into figures with
the functions of `ensora/measure.py`: edges with hysteresis, periods, slopes from a local fit, current
averages over whole periods, the line fit for linearity, and the node excursion beyond the rails. The
jitter figure is an estimate from `.noise`. It adds three noises in power: the comparator's open-loop
noise at its second stage over its gain at 1 MHz, the noise frozen on the zeroed gate, both above
100 kHz since zeroing every period cancels slower noise, and kT/C of the sensor node and of the sampled
pair. It divides their sum by the slope of T fitted over the 20 ns that end 10 ns before each half ends.
For the open-loop run the zero switch's gate is stepped a few tenths of a volt above the zeroed level,
where the switch holds the operating point through weak inversion, and the post fails on a gain that
shows the loop still closed.

The comparator bench times the loop delay with the model bench's own function, `loop_halves` in
`ensora/model.py`. In each whole half after a comparator's first, it finds where the gate passes the
level at which it was zeroed, takes T's level at that moment as the threshold, and ends the delay where
con falls through half supply. In the core, T and the gate kick back above the threshold for about
0.2 ns as the switches end the half, after the decision, so the comparator bench drops any crossing pair
narrower than 1 ns. The model bench's T nodes are ideal and have no kick, and it drops none.

Every bench finds the edges of osc with one function, at half supply with 10% of the supply as
hysteresis, and drops any pulse narrower than 30 ns. The shortest true half, with the sensor shorted
at fast, lasts the logic's ready time, about 41 ns.
Periods are counted from the first true rising edge after the latch is released. The wake bench takes
the order of the halves from the last moment before the release at which neither half stacks, because
half A's STACK rises with the release itself.

A post step fails, with its reason on stderr, whenever a figure is not a finite number or the run is not
the one intended. Each record must reach the stop time of the analysis that wrote it, as the run's own
deck gives it, and EN must rise and fall as often as the deck drives it. The supply of a run is read
from the saved supply node and its temperature from the simulator's log, and both must be the ones the
bench intends. Initial conditions on a node that no longer exists fail the run as well.

| Bench | Start | Tolerance | Periods averaged |
|---|---|---|---|
| wake | power-down, EN at 0.2 us | reltol 1e-4 | 5th period on, against the 3rd |
| supply, drift | the operating cycle, EN held high | reltol 3e-4 | 3rd to 6th, settled within 1e-4 |
| linearity, active, jitter | power-down, EN at 0.1 us | default | 2nd to 4th |

The short bench runs once, in four parts with EN low for at least 2 us between them, since d_cosim runs
the controller only in the first analysis of an ngspice session: the period with the sensor shorted and
EN from a source, the controller's conversion with the sensor shorted, its conversion at 10 kOhm, and the
period at 10 kOhm. A conversion counts as ended on the flag if the flag was low at the release, rose
before EN fell, and fault stayed high and valid low until EN rose again.

The hold and auto-zero benches start from power-down with EN at 0.1 us and run at reltol 1e-4. They
average no periods. The hold bench takes the last whole stacked half of each comparator, leaving out the
half that starts with the release, and the auto-zero bench takes each comparator's first opening after a
steady zeroing.

At the default reltol of 1e-3 the integrator steps over the comparator's decision, so single periods
scatter by about 1 ns and read about 2 ns short. At 1e-4 they repeat within 0.03 ns, for about a third
more time steps. At 3e-4 single periods scatter by up to 0.08 ns, but the mean of four stays within
0.02 ns of the mean at 1e-4 (supply bench at tt: 0.7874 against 0.7878 %/V), for a quarter less CPU
time, so the supply, drift and model benches run at 3e-4. The wake bench stays at 1e-4, since at 3e-4
the latch's edges are resolved in steps of up to 0.42 ns, against the 0.1 ns that bounds the set-reset
overlap row. The supply and drift benches start from the initial conditions in
`benches/operating_cycle.spice`, half A stacking at 0.75 VDDA and half B shared. With the earlier chain
their first period already equalled the steady period of a wake within 0.03 ns; with the present one the
first period at slow and -20 C is 3.4 ns short and the second 0.2 ns, since comparator A's gate starts
at a level fitted at tt, so the benches skip two periods. Both benches were run twice, once with an
unused source and resistor added to the deck (schematic, `signoff sim`). The supply figure read
1.5229 and 1.5221 %/V at tt and 1.8748 and 1.8749 %/V at fast, and the drift figure 29.10 and
29.19 ppm/C at tt and 64.43 and 64.47 ppm/C at slow, so the benches repeat within 0.001 %/V and
0.1 ppm/C.
