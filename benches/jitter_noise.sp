comparator input noise at its own trip point, with the bias generator and divider

xbias en vbp vbn vref vdda 0 ensora_replica_bias
xcomparator in out vbp vbn en vdda 0 ensora_comparator
xother other out_other vbp vbn en vdda 0 ensora_comparator

vdda vdda 0 {vdd}
.nodeset v(vbp)={0.3*vdd} v(vref)={vdd/2}
ven en 0 {vdd}
vinput source 0 dc {vdd/2} ac 1
rsource source in 1k
vother other 0 {0.545*vdd}
cload out 0 10f
cload_other out_other 0 10f

.control
set num_threads=1
op
let halfsupply = v(vdda)/2
let low = v(vref) - 0.03
let high = v(vref) + 0.03
set halfsupply = "$&halfsupply"
dc vinput $&low $&high 0.00005
meas dc trip when v(out)=$halfsupply
alter vinput dc = $&trip
op
print v(in) v(xcomparator.first) v(out)

* Gain to the first-stage output, where the chain is still linear
ac dec 10 1k 10g
let gain_db = vdb(xcomparator.first)
meas ac first_stage_gain find vm(xcomparator.first) at=1k
let corner_db = gain_db[0] - 3
meas ac bandwidth_hz when gain_db=$&corner_db fall=1

set gain = "$&first_stage_gain"
set bandwidth = "$&bandwidth_hz"
noise v(xcomparator.first) vinput dec 20 1k 100g
let first_stage_gain = $gain
let bandwidth_hz = $bandwidth
let output_noise_v = onoise_total
let comparator_noise_mv = output_noise_v/first_stage_gain*1000
echo "comparator_noise_mv is an estimate from .noise: integrated output noise over 1 kHz to 100 GHz divided by the low-frequency gain"
print first_stage_gain bandwidth_hz output_noise_v
print comparator_noise_mv
.endc
.end
