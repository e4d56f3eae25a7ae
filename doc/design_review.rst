Design review
=============

The plan was reviewed against the specification before design work started, and again for three
cases raised later. The auto-zero scheme, which changed the plan, had its own review from the
specification and the changed plan alone (rows Z1 to Z8). That review worked its cases on stand-in
circuits of its own (an ideal current bias and a copied second stage), so its figures are estimates,
and each row below says what the built circuit gives in its own run. Each row gives the failing case that was shown, its severity, what was done, and
the bench or run that covers it. Parts not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Two capacitors charged to VDD and stacked in series span 2 VDD (3.96 V at 1.98 V), far outside
       the 0.3 V headroom, and forward-bias the PMOS drains on that node.
     - high
     - Recharge, share and restack cycle: after SHARE both capacitors hold (1 - x) VDD, so the restacked
       peak is 2 (1 - x) VDD = 1.09 VDD with C1:C2 = 12:10.
     - headroom bench at every corner (every node saved).
   * - F1. Leaving reset straight into "A stacks" leaves half B uncharged, so comparator B is asserted
       during A's first half and set and reset overlap.
     - high
     - Both halves run one CHARGE and SHARE from a wake pulse while the latch is held; each comparator
       output is gated by its own STACK phase before the latch.
     - rows ``halves_alternate`` (halves from the release alternate A, B, A, B) and ``set_reset_overlap``
       (at most 0.1 ns) at every corner, from the wake bench; headroom bench through wake.
   * - F2. At ss, 1.62 V and -20 C a slow loop delay moves with supply and temperature and breaks the
       supply and drift rows.
     - high
     - lvt input devices in the comparator and replica, shorter input NMOS, a third input unit, and each
       comparator running only while its half stacks, which pays for the faster units. The supply row
       is met at every corner, with little margin at fast.
     - supply bench at every process corner, drift bench; the comparator block bench
       (``benches/comparator.sp``) run by hand at 1.62 and 1.98 V. At slow the sign-off run gives
       1.35%/V and 51.9 ppm/C.
   * - F3. A constant-delay model misses the sensor node's memory, by about 1.4% at 50 kOhm at slow.
     - medium
     - The model carries Vsns from half to half, with the loop delay from a loop bench at each
       resistance's slope and the idle T replayed from the boost network's bench.
     - row ``model_agreement`` at every corner: 0.28, 0.59 and 0.14 % at tt, slow and fast in the
       sign-off run of 85ee764.
   * - F4. The unit capacitor count was stated two ways (22 or 11 units per half).
     - medium
     - 12 + 10 units of 23 x 23 um (1.07 pF typical) per half, stated once in the boost schematic.
     - frequency rows; LVS once the boost network is drawn.
   * - F5. A shorted sensor keeps the loop running at loop-delay speed, so no timeout fires; window 15 at
       200 kOhm overflows the code.
     - medium
     - Fault on a period shorter than 8 reference cycles and on 512 cycles without an edge; window
       clamped to 10.
     - controller bench around the model (row ``logic_bench``): cases at R = 0, 10 kOhm and open, window
       10 at 200 kOhm and window 15. The shorted and 10 kOhm cases end on the core's flag (Z4).
   * - F6. EN falling in CHARGE or SHARE grounds the top plates while C1's bottom current returns through
       its switch, taking that plate below VSSA.
     - medium
     - Power-down enters through the normal sequence: a CHARGE pulse in progress ends, SHARE follows with
       C1's bottom held at VSSA, and only then does the preset clear C2's top. The SHARE gate is kept small
       (about 2 kOhm) so that the sharing current cannot lift C1's bottom switch.
     - headroom bench with EN falling 10 ns (CHARGE), 38 ns (SHARE) and 400 ns (STACK) after an
       oscillator edge.
   * - F7. Corner and mismatch runs at 3 min of CPU each would take CI past its time.
     - medium
     - Conversion window of N = 4, 1 ns output step, benches of 3 to 20 us.
     - each bench's time in the CI log.
   * - Restart case 1. A conversion ends and START is already high, so EN could rise again one reference
       cycle later, during the CHARGE pulse or the preset, and join VDDA to VSSA through the switches.
     - medium
     - The controller keeps EN low, with busy set, for 64 reference cycles (2 us) after every conversion;
       the analog power-down sequence takes about 0.3 us.
     - controller bench restart case; headroom bench restarts 2 us after each EN fall.
   * - Jitter case 2. A comparator-only .noise leaves out the replica bias and divider, whose noise reaches
       the threshold.
     - medium
     - The jitter bench runs .noise on a comparator with its own transistor replica bias and divider, and
       adds kT/C of the sensor node and of the sampled boost pair (about 0.03 mV together). The
       comparator with its bias takes the rest of the 0.35 mV: 0.29 to 0.38 mV over the corners.
     - jitter bench at every corner.
   * - Model case 3. Independent jitter per crossing overstates the resolution of long windows, because
       flicker and slow bias noise shift the threshold for a whole window.
     - medium
     - Not built yet: the model must draw its threshold noise from the .noise spectrum, with the part below
       the window rate shared between crossings.
     - model, pending.
   * - R1. Under mismatch the supply figure reached 4.04 %/V at fast: the comparators tripped 15 to
       20 mV from VDDA/2, and a fixed offset moves the crossing by a time that does not scale with the
       period.
     - high
     - Each comparator is auto-zeroed on its own T node during its idle half (design notes, comparators),
       so its threshold no longer rests on matching. The scheme zeroes against T at Vc with a ratiometric
       step rather than against vref, because switching the input capacitor onto the high-impedance vref
       divider would draw a charge every period and shift vref with the period and the loop delay. The
       scheme has not yet had its own review by a reviewer with no part in it.
     - rows ``supply_mismatch`` (slow, fast), ``wake_mismatch`` and ``drift_mismatch`` (tt), five
       samples each; the review is pending.
   * - R2. The supply figure was read before the period settled, inside the simulator's scatter.
     - medium
     - Supply and drift start from the operating cycle and run at reltol 1e-4; two runs with a change
       outside the oscillator's path agree within 0.001 %/V.
     - supply and drift benches; the repeatability runs in the design notes.
   * - R3. Break-before-make rests on one lag stage, which a drawn layout's skew can turn into overlap.
     - high
     - SHARE and the settling gate end on a timer at x6, and a decision reaches the latch only once the
       other half's SHARE gate has opened. At the crossing the new half's STACK waits for its own C1 bottom
       switch's gate and its SNS switch for the other half's SNS gate. Away from the crossing the C1 bottom
       switch and SHARE close a break of 1 to 3 ns after the gates they follow have moved.
     - rows ``overlap_gnd_stack``, ``overlap_sns_gnd``, ``overlap_share_stack``, ``overlap_charge_share``
       and ``overlap_sns_sns`` from the wake bench at every corner, on the drawn boost network.
   * - R4. The order of the halves read 0 at tt and fast while the circuit ran A, B, A, B.
     - medium
     - The order is taken from the last moment before the release at which neither half stacks.
     - rows ``halves_alternate`` and ``set_reset_overlap`` at every corner.
   * - R5. A broken run could print a passing figure.
     - high
     - Every figure must be finite, edges are found once with hysteresis and a minimum width, records must
       reach their deck's stop time, and supply and temperature are read from what ran.
     - the post tests (``tests/test_post.py``), with the slips listed in the failure note on broken runs.
   * - R6. osc pulsed for about 30 ns during the wake pulse and was counted as an edge.
     - low
     - osc is the latch output gated by the release.
     - wake and conversion benches, which count true periods; ``first_counted_edge`` of the conversion
       bench.
   * - A1. The stored offset leaks at the restack peak through a PMOS in the zero switch.
     - high
     - The zero switch is an lvt NMOS alone, and its gate is at VSSA whenever the gate node rides high.
     - row ``offset_hold`` from the hold bench (``benches/hold.sp``), which measures the charge lost from
       each gate over a stacked half at 200 kOhm against an observer that cannot leak, at the fast corner
       (85 C); drift and drift_mismatch rows.
   * - A2. A fixed break-before-make delay at every crossing adds to the loop delay.
     - high
     - The zero switch opens one gate after the half's own activity rises, before STACK closes, so
       nothing is added at the crossing. SHARE ends on a timer, and the closes at the crossing wait for
       the gates they follow rather than for a fixed delay.
     - supply and supply_mismatch rows.
   * - A3. The sign-off run with the mismatch rows no longer fits CI.
     - high
     - Supply and drift start from the operating cycle; the main sign-off run took 7 min 48 s on
       8 cores. With the drawn blocks, mismatch, the model and the controller the whole run grew to
       43.0 minutes on 8 cores (240abef). The supply, drift and model benches now run at reltol 3e-4 and
       the model's and shorted-sensor runs are shorter, and `.ci/run` on a clean clone of ce01629,
       limited to two cores, took 88.6 minutes with 173 CPU-minutes, within the 120 minutes allowed
       there. On 8 cores the same circuit and benches took 34.4 and 42.2 minutes (78fa023 and
       1e7bee8), so the 30 minutes aimed at stays open (the note on the sign-off run's time).
     - bench times printed in CI; the two-core run of ce01629 and the eight-core runs of 78fa023 and
       1e7bee8.
   * - A4. During zeroing the first stage rests at mid-rail and the next stage draws class-A current.
     - medium
     - The second stage's foot switch and the pull-up on its output follow en, so it draws nothing while
       its half is idle.
     - active_current row; the planted fault ``comparator_foot_always_on`` turns this off.
   * - A5. Zeroing freezes noise on the gate.
     - medium
     - The jitter bench adds the noise sampled on the zeroed gate (above 100 kHz, since zeroing every
       period cancels slower noise) to the open-loop decision noise; the input capacitor was raised to
       1 pF for it.
     - jitter row at every corner. The switch charge and the wake before either comparator is zeroed,
       which the review checked beside this case, are shown by the auto-zero bench
       (``benches/autozero.sp``): row ``switch_step_match`` at every corner, and the zeroing times at wake.
   * - The zeroing loop is slewed by the starved first stage, and at 50 kOhm and slow it did not settle
       within a short idle half, so halves shortened and ran away.
     - high
     - Zeroing starts only at x5, once SHARE has settled, so the loop corrects a few tens of mV, and a half
       ends only once the other half is ready (x6).
     - linearity row at slow (50 kOhm).
   * - Z1. The noise frozen on the zeroed gate comes from the starving devices, not kT/C on Cin: 1.03 mV
       above 100 kHz at tt and 2.36 mV weighted at ff, 85 C, 1.98 V on the stand-in bias, against a
       0.35 mV budget.
     - high
     - Measured on the built comparator with its own replica bias: the jitter bench's .noise of the
       zeroed loop gave 0.26 mV above 100 kHz at fast with a 1 pF input, and 0.22 mV once the input was
       raised to 1.5 pF, for a whole estimate of 0.043 %. The stand-in
       biased vbp from an ideal source through a diode, where the built loop filters vbp with its Miller
       capacitor. The bench adds the frozen and the open-loop noise in power instead of weighting one
       spectrum by 4 sin^2(pi f dt). That matches the weight's mean of 2 above 1/dt, overstates it
       between 100 kHz and 1/dt, and leaves out the part below 100 kHz, where the weight is under 0.1.
     - jitter row at every corner.
   * - Z2. Two starved stages are slow, their delay moves with supply, temperature and mismatch: 7.7 to
       19 ns per crossing and 6.6 %/V on the stand-in.
     - high
     - Seen only in part. With the drawn comparator the whole-circuit supply figure is 1.66 to 1.80 %/V
       and 1.55 to 1.91 %/V over five mismatch samples at slow and fast, and the drift 12 to 64 ppm/C.
       The wiring on the first stage's output carries most of it (the notes on the comparator layout
       and on the supply margin at fast).
     - supply, supply_mismatch, drift and drift_mismatch rows.
   * - Z3. The ready timer stretches the shortest half: at ss with low capacitors and 50 kOhm the trip
       comes at 203 ns against a 240 ns timer, for 4.25 % nonlinearity.
     - high
     - Seen in the built circuit as 1.32 % at that crossing, and 1.70 % with the drawn comparator.
       Chain delays of about 20 ns instead of 40 ns cured it but left SHARE and the settling gate too
       little time at 1.62 V. Now the delays are about 17 ns at tt and 27 ns at slow, and the switches
       are faster: a CHARGE switch of two fingers, an lvt SHARE gate of 8 and 24 um with its own C1
       bottom switch of 90 um, and an lvt settling gate of 16 and 32 um. Each half is ready 131 ns after
       its crossing at slow, where the shortest half lasts 232 ns, and the crossing reads 0.035 %. T
       now settles at every corner, and that lifted the supply figure at slow from 1.66 to 2.14 %/V:
       the earlier figure rested on T left 1.8 mV above C2's top plate at 1.62 V and 27 C. With the
       comparator of V2 it reads 1.13 %/V.
     - linearity row at every corner; ``make crossings``; the wake bench's ready time; supply row at
       slow.
   * - Z4. A shorted sensor gives valid codes, because the held decision makes its period twice the
       ready time, 8 to 16 reference cycles.
     - high
     - Confirmed, and a first run showed a worse fault: halves of about 40 ns, because a half counted as
       ready while its SHARE had not yet started. Readiness now needs the timer run out and SHARE's gate
       open again. The shorted period is then twice the ready time, above the controller's 8 cycles, and
       at slow it reaches the shortest legal period, so no cycle count separates them. The phase logic
       therefore flags a decision made while the other half is not yet ready, holds the flag until
       power-down and brings it out as ``shorted``, and the controller ends the conversion on it with
       fault set. In the short bench the shorted conversion ends on the flag at tt, slow and fast, and
       the 10 kOhm one ends with fault, on the flag at slow and on the controller's count at tt and
       fast, where its half outlasts the other half's readiness. With the
       shorter ready time of V3 the shorted period itself is 3.5, 5.8 and 3.0 cycles at tt, slow and
       fast, and a legal 50 kOhm sensor decides well after the other half is ready at every crossing.
     - row ``short_sensor_fault`` (a conversion with 1 Ohm ending on the flag, one at 10 kOhm ending
       with fault)
       and ``legal_sensor_unflagged`` (50, 100 and 200 kOhm) at every corner; row
       ``short_sensor_period`` (at most 7 cycles) at every corner.
   * - Z5. The gate's restack peak breaks the 0.3 V rule under mismatch: 2.261 V worst of eight seeds,
       about 2.45 V at 3 sigma.
     - medium
     - Not seen on the drawn comparator. Five mismatch samples of the headroom bench at fast, with the
       extracted core, gave 0.224 to 0.234 V beyond the rails over every node and 0.197 to 0.206 V on
       the gates, which go furthest below VSSA as EN falls, not at the restack peak. With the repairs of
       V1 to V3 the same run gives 0.289 to 0.298 V, all of it on a gate as EN falls (Z6).
     - headroom row (gate excursion printed); the mismatch run at fast in ``make crossings``.
   * - Z6. EN falling can push the gate below VSSA by up to 0.4 V if the preset closes the zero switch
       before T is discharged.
     - medium
     - In the built circuit the gate goes at most 0.20 V below VSSA, 0.17 to 0.35 us after EN falls in
       the headroom bench's three falls, within the 0.3 V rule, so the order was left as it is. After
       the repairs of V1 to V3 it goes 0.289 V below VSSA at fast and 0.304 V at ff, 1.98 V, -20 C
       (``make crossings`` on 2350af4), past the rule at that crossing. Open: the preset clears T in
       about 5 ns with the zero switch closed, and the remedies change a drawn block (the note on the
       misses at the corner crossings).
     - headroom row, with EN falling in CHARGE, SHARE and STACK; ``make crossings``.
   * - Z7. The threshold step is VDDA Cx/Cin, about 0.021 VDDA, so the trip is 0.525 VDDA, not 0.53.
     - low
     - The step was sized in the core with the extraction of the boost network in place, and the
       frequency at tt is 0.98 MHz with the drawn comparator. The design notes give the step as
       measured.
     - function_typical row.
   * - Z8. The lone NMOS zero switch is weak at ss, -20 C, 1.62 V: 1.9 MOhm at 0.9 V, so the zeroing
       error depends on the half length.
     - low
     - The built stage trips near 0.46 VDDA at slow, where the switch is on. The linearity at ss,
       1.62 V, -20 C is 0.78 % (``make crossings``), within the row. How much of it comes from the
       switch and how much from the ready timer (Z3) has not been separated.
     - linearity row; ``make crossings``.

   * - V1. Power-down at fast is 218 nA, where the first cut drew 9.3 nA: the four break cells hold
       their inputs high in power-down, so each 1 / 0.15 um reset PMOS is off with VDDA across it.
     - high
     - The reset PMOS is 0.5 um long, and the break load is a PMOS gate to VDDA instead of an NMOS gate
       to VSSA, since a PMOS stays inverted with the slow node low and holds that node within 0.15 V of
       VSSA as the weaker reset takes over. Power-down at fast is 9.7 nA, 6.1 nA of it the replica bias
       and 2.9 nA the phase logic (sign-off runs of 240abef and ce01629). The headroom row reads 0.230, 0.243 and
       0.289 V at tt, slow and fast in that run, the last on a comparator gate as EN falls.
     - powerdown row at fast with each block's share printed; headroom row at every corner, with EN
       falling in CHARGE, in SHARE (found at its gate) and in STACK.
   * - V2. With the threshold auto-zeroed, the comparator's delay sets the supply row: 13.9 ns at
       1.62 V and 9.8 ns at 1.98 V, and supply at fast 1.80 %/V, up to 1.91 %/V under mismatch.
     - high
     - The replica's load is a poly resistor, and vref comes from a diode-connected copy of the stage's
       input NMOS under 0.2 MOhm, so the starving current rises only a little with the supply and
       makes up for the output inverter and phase logic, which still speed up. The first stage's output
       track is half as long, with the zero switch beside the stage. In the sign-off run of ce01629 the
       loop delay is 8.45 to 7.65 ns at tt, 9.04 to 7.14 ns at slow and 9.57 to 8.72 ns at fast over
       1.62 to 1.98 V; supply 0.78, 1.12 and 0.81 %/V at tt, slow and fast, 0.77 to 1.19 %/V under
       mismatch (0.79, 1.12 and 0.81, and 0.78 to 1.19, at reltol 1e-4 in the run of 240abef); active
       51.0 uA at tt; jitter 0.021 to 0.034 % (the note on the starving current).
     - supply and supply_mismatch at slow and fast; the comparator bench prints the delay at 1.62 and
       1.98 V at every corner; active and comparator_current at tt; jitter at every corner.
   * - V4. The comparator port vbn is VDDA whenever the core runs: the NMOS foot is an enable switch,
       not a starving source.
     - low
     - The port and its net are named run, in the comparator, the replica bias, the core and the
       benches.
     - reading the schematic.
   * - V3. At slow a half is ready about 240 ns after its crossing, and the 50 kOhm half at ss with low
       capacitors, 1.62 V and -20 C is about 203 ns: nonlinearity 1.70 % there, and the shorted period
       is twice the ready time.
     - medium
     - The switches that carry SHARE's current were widened (the rows of Z3), and the chain's delays
       shortened to about 17 ns at tt. The wake bench prints the ready time, from the crossing to both
       the settling (T within 0.05 % of the supply of C2's top plate as the settling gate opens) and
       the zeroing (the gate within 0.05 % of the supply of its final level) complete: 130 ns at tt,
       124 ns at slow and 126 ns at fast in the sign-off runs of 240abef and ce01629, the zeroing of the repaired
       comparator setting it (92, 131 and 75 ns with the earlier comparator). Linearity 0.12, 0.05 and
       0.06 % at tt, slow and fast, and at most 0.086 % over the five crossings of ``make crossings`` on
       2350af4 (0.011 % at ss with low passives, 1.62 V and -20 C), where the ready time is 106 to
       184 ns.
     - ready time from the wake bench at every corner; linearity at every corner and every crossing of
       ``make crossings``; supply at slow; short_sensor_period.
