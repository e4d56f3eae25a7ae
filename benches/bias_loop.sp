Replica bias loop gain, broken at the replica's bias input with Tian's probe
* The loop runs from the amplifier output vbp_drive through vbp, the replica and its Miller capacitor back to the amplifier.
* A zero-volt source between vbp_drive and vbp and a current source into vbp_drive inject in turn.

xbias en vbp vbp_drive run vref vdda 0 ensora_replica_bias
* One comparator stacks with its T node high, the other is zeroed on its T node at Vc while idle
xcharging charging out_charging vbp run idle en idle vdda 0 ensora_comparator
xsharing sharing out_sharing vbp run en idle idle vdda 0 ensora_comparator
vidle idle 0 0

vdda vdda 0 {vdd}
ven en 0 {vdd}
vcharging charging 0 {vdd}
vsharing sharing 0 {0.545*vdd}
cload_charging out_charging 0 10f
cload_sharing out_sharing 0 10f
.nodeset v(vbp)={0.3*vdd} v(vref)={vdd/2}

vprobe vbp_drive vbp dc 0 ac 1
iprobe 0 vbp_drive dc 0 ac 0

.control
set num_threads=1
op
print v(vbp) v(vref) v(xbias.replica)
ac dec 40 10 10g
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 10g
let voltage_node = ac1.v(vbp_drive)
let voltage_current = ac1.i(vprobe)
let current_node = ac2.v(vbp_drive)
let current_current = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(voltage_current*current_node - voltage_node*current_current) + voltage_node + current_current))
let loop_db = db(loop)
let loop_phase = 180 + 180/pi*cph(loop)
let dc_gain_db = loop_db[0]
let dc_phase = loop_phase[0]
print dc_gain_db dc_phase
meas ac unity_gain_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase when loop_db=0 fall=1
* The phase is taken into (-180, 180] so that a wrap of the unwrapped phase cannot pass as margin
let phase_margin_deg = crossing_phase - 360*floor((crossing_phase + 180)/360)
print phase_margin_deg
let unity_gain_mhz = unity_gain_hz/1e6
print unity_gain_mhz
.endc
.end
