* Supply, sensor and core shared by the whole-circuit benches.
* Each deck sets rsense and drives en; a bench that sweeps the supply alters supply_volts.
.include ../spice/ensora_core.spice
.param supply_volts={vdd}

* supply through a source impedance
vsupply supply 0 {supply_volts}
rsupply supply vdda 2

* core and sensor bench model
xcore sns en osc shorted vdda 0 ensora_core
rsensor sns 0 {rsense}
csensor sns 0 2p

* controller inputs and wiring on osc and shorted
cosc osc 0 10f
cshorted shorted 0 10f
