Ensora period jitter estimate at 100 kOhm: comparator noise from .noise through the threshold slope of a core transient
.param rsense=100k
.include harness.spice

ven en_source 0 pulse(0 {supply_volts} 0.1u 1n 1n 1 2)
ren en_source en 1k
cen en 0 20f

* Separate comparator with its own replica bias, held at its trip point for .noise
xnoise_bias noise_en noise_vbp noise_vbp noise_vbn noise_vref noise_supply 0 ensora_replica_bias
xnoise_comparator noise_in noise_out noise_vbp noise_vbn noise_en noise_supply 0 ensora_comparator
xnoise_other noise_other noise_other_out noise_vbp noise_vbn noise_en noise_supply 0 ensora_comparator
vnoise_supply noise_supply 0 {supply_volts}
vnoise_en noise_en 0 {supply_volts}
vnoise_input noise_source 0 dc {supply_volts/2} ac 1
rnoise_source noise_source noise_in 1k
vnoise_other noise_other 0 {0.545*supply_volts}
cnoise_out noise_out 0 10f
cnoise_other_out noise_other_out 0 10f
.nodeset v(noise_vbp)={0.3*supply_volts} v(noise_vref)={supply_volts/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(osc) v(en) v(supply) v(xcore.rst) v(xcore.ta) v(xcore.vref)
tran 1n 7u
wrdata jitter.dat v(osc) v(en) v(supply) v(xcore.rst) v(xcore.ta) v(xcore.vref)

* trip point of the noise comparator
* The core is in power-down here, and the 1 mV step keeps the sweep short; the first stage stays linear within it.
save all
op
let halfsupply = v(noise_supply)/2
let low = v(noise_vref) - 0.03
let high = v(noise_vref) + 0.03
set halfsupply = "$&halfsupply"
dc vnoise_input $&low $&high 0.001
meas dc trip when v(noise_out)=$halfsupply
alter vnoise_input dc = $&trip

* Noise at the second stage's output, where the comparator decides, over the gain to it at 1 kHz.
* The second stage band-limits the first stage's noise, as it does for the slow ramp at the crossing.
ac dec 10 1k 10g
meas ac decision_gain find vm(xnoise_comparator.second) at=1k
set gain = "$&decision_gain"
noise v(xnoise_comparator.second) vnoise_input dec 20 1k 100g
let decision_gain = $gain
let comparator_noise_mv = onoise_total/decision_gain*1000
echo "comparator_noise_mv: integrated noise at the second stage output, 1 kHz to 100 GHz, over its gain at 1 kHz; an estimate from .noise"
print comparator_noise_mv
shell python3 $ROOT/ensora/cpu_time.py
.endc
.end
