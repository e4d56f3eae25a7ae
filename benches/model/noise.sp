Ensora comparator threshold noise spectra for the model
* The comparator has its own replica bias, as in the jitter bench, and a noiseless 1 kOhm input.
.param supply_volts={vdd}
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

* Noise on the zeroed gate, frozen as the switch opens
noise v(xnoise_comparator.gate) vnoise_input dec 20 1 100g
setplot noise1
wrdata ${sampled_record} onoise_spectrum

* Open loop for the decision, at the zero-switch gate level that gives the most gain at 1 MHz (as the
* jitter bench does)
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
ac lin 1 1meg 1meg
let decision_gain = mag(v(xnoise_comparator.second))
print decision_gain
noise v(xnoise_comparator.second) vnoise_input dec 20 1 100g
* The spectrum is the plot before the integrated noise, whatever number the op and ac runs left it.
setplot previous
wrdata ${open_record} onoise_spectrum
.endc
.end
