Ensora period jitter estimate at 100 kOhm: comparator noise from .noise through the threshold slope of a core transient
.param rsense=100k
.include harness.spice

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* Separate comparator with its own replica bias for .noise. Its 1 kOhm input is noiseless, since the T node's
* own noise is the kT/C that the post adds.
xnoise_bias noise_en noise_vbp noise_vbp noise_run noise_vref noise_supply 0 ensora_replica_bias
xnoise_comparator noise_in noise_out noise_vbp noise_run noise_zero noise_en noise_preset noise_supply 0 ensora_comparator
vnoise_supply noise_supply 0 {supply_volts}
vnoise_en noise_en 0 {supply_volts}
vnoise_preset noise_preset 0 0
vnoise_zero noise_zero 0 {supply_volts}
vnoise_input noise_source 0 dc {0.53*supply_volts} ac 1
rnoise_source noise_source noise_in 1k noisy=0
cnoise_out noise_out 0 10f
.nodeset v(noise_vbp)={0.3*supply_volts} v(noise_vref)={supply_volts/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(xcore.ta) v(xcore.con_a)
tran 1n 7u
wrdata jitter.dat v(osc) v(en) v(supply) v(xcore.rst) v(xcore.ta) v(xcore.con_a)

* Noise frozen on the gate when the auto-zero switch opens. Zeroing every period cancels what is slower than
* about 100 kHz, since it is the same at the release and at the crossing, so the integral starts there.
save all
noise v(xnoise_comparator.gate) vnoise_input dec 20 100k 100g
let sampled_noise_mv = onoise_total*1000
echo "sampled_noise_mv: integrated noise on the zeroed gate, 100 kHz to 100 GHz; an estimate from .noise"
print sampled_noise_mv

* Open loop for the decision: the switch gate is set a few tenths of a volt above the zeroed level, where
* the switch is in weak inversion and holds the operating point at the trip with its corner below 100 kHz.
* The level that gives the largest gain at 1 MHz is kept, and the post fails on a gain that shows a
* closed loop.
op
let zeroed = v(xnoise_comparator.gate)
set zeroed_level = "$&zeroed"
set best_gain = 0
set best_level = $zeroed_level
foreach offset 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6
  let level = $zeroed_level + $offset
  set level_here = "$&level"
  alter vnoise_zero dc = $level_here
  ac lin 1 1meg 1meg
  let gain_here = mag(v(xnoise_comparator.second))
  if gain_here > $best_gain
    set best_gain = "$&gain_here"
    set best_level = $level_here
  end
end
alter vnoise_zero dc = $best_level
ac dec 10 1k 10g
meas ac decision_gain find vm(xnoise_comparator.second) at=1meg
set gain = "$&decision_gain"
noise v(xnoise_comparator.second) vnoise_input dec 20 100k 100g
let decision_gain = $gain
let comparator_noise_mv = onoise_total/decision_gain*1000
echo "comparator_noise_mv: integrated noise at the second stage output, 100 kHz to 100 GHz, over its gain at 1 MHz; an estimate from .noise"
print comparator_noise_mv
print decision_gain
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
