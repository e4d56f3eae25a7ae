replica bias start-up from en, loaded by two comparators

xbias en vbp vbp run vref vdda 0 ensora_replica_bias
* One comparator stacks with its T node high, the other is zeroed on its T node at Vc while idle
xcharging charging out_charging vbp run idle en idle vdda 0 ensora_comparator
xsharing sharing out_sharing vbp run en idle idle vdda 0 ensora_comparator
vidle idle 0 0

vdda vdda 0 {vdd}
.nodeset v(vbp)={0.3*vdd} v(vref)={vdd/2}
venable enable_source 0 pwl(0 0 200n 0 201n {vdd})
renable enable_source en 1k
vcharging charging 0 {vdd}
vsharing sharing 0 {0.545*vdd}
cload_charging out_charging 0 10f
cload_sharing out_sharing 0 10f

.control
set num_threads=1
tran 1n 4u
let halfsupply = v(vdda)[0]/2
meas tran enable_time when v(en)=$&halfsupply rise=1
let last = length(time) - 1
let band_vref = abs(v(vref) - v(vref)[last]) gt 0.01*abs(v(vref)[last])
let band_vbp = abs(v(vbp) - v(vbp)[last]) gt 0.01*abs(v(vbp)[last])
let band_run = abs(v(run) - v(run)[last]) gt 0.01*abs(v(run)[last])
let settle_vref = vecmax(time*band_vref) - enable_time
let settle_vbp = vecmax(time*band_vbp) - enable_time
let settle_run = vecmax(time*band_run) - enable_time
let settle = settle_vref
if settle_vbp > settle
  let settle = settle_vbp
end
if settle_run > settle
  let settle = settle_run
end
let settle_us = settle*1e6
let final_vref = v(vref)[last]
let final_vbp = v(vbp)[last]
print final_vref final_vbp
print settle_vref settle_vbp settle_run
print settle_us
.endc
.end
