comparator on a falling threshold crossing at -1.1 V/us

.param tau={vdd/2.2e6}
.param tshare=40n tstack=500n
.param tcross={tstack + tau*ln(0.93/0.5)}
.param tback={tcross + 30n}

xbias en vbp vbp vbn vref vdda 0 ensora_replica_bias
xcomparator in out vbp vbn en vcomparator 0 ensora_comparator

vdda vdda 0 {vdd}
.nodeset v(vbp)={0.3*vdd} v(vref)={vdd/2}
vcomparator vcomparator 0 {vdd}
ven en 0 {vdd}

* Charge, share, then the restacked exponential decay of the T node
* The DC sweep sees mode at 0 and drives the input from sweep alone.
vsweep sweep 0 {vdd/2}
vmode mode 0 pwl(0 0 1p 1)
bstimulus source 0 v = v(mode) < 0.5 ? v(sweep) :
+ time < tshare ? {vdd} :
+ time < tstack ? {0.545*vdd} :
+ time < tback ? {0.93*vdd}*exp(-(time-tstack)/tau) : {vdd}
rsource source in 1k
cload out 0 10f

.control
set num_threads=1
op
let vdd = v(vdda)
let half = vdd/2
let reference = v(vref)
let low = reference - 0.03
let high = reference + 0.03
let vref_error_mv = (reference - half)*1000
print vref_error_mv
set half = "$&half"
set reference = "$&reference"
dc vsweep $&low $&high 0.0001
meas dc trip when v(out)=$half
let trip_error_mv = (trip - $reference)*1000
print trip_error_mv

tran 0.1n 1.15u
meas tran crossing when v(in)=$reference fall=1 td=600n
meas tran edge when v(out)=$half rise=1 td=600n
meas tran release when v(out)=$half fall=1 td=600n
let delay_ns = (edge - crossing)*1e9
let window_start = crossing - 1u
meas tran average avg i(vcomparator) from=$&window_start to=$&crossing
let supply_current_ua = -average*1e6
print delay_ns supply_current_ua
.endc
.end
