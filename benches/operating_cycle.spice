* A moment of the operating cycle at 100 kOhm, from which the supply and drift benches start with EN held high.
* Half A stacks on the sensor with its T node at 0.75 VDDA, and half B has shared and waits to stack.
* The latch's nodes are named inside the phase cell. ngspice only warns about initial conditions on a node
* that does not exist. The sign-off tool voids a run on that warning, and the post step fails on it too.
.ic v(xcore.xphase.qa)={supply_volts} v(xcore.xphase.qb)=0
.ic v(sns)={0.75*supply_volts} v(xcore.ta)={0.75*supply_volts}
.ic v(xcore.xboost.ba)={0.36*supply_volts} v(xcore.xboost.ma)={0.36*supply_volts}
.ic v(xcore.tb)={0.545*supply_volts} v(xcore.xboost.mb)={0.545*supply_volts} v(xcore.xboost.bb)=0
* Comparator A's input gate holds the zeroed level plus T's rise since; left to the operating point it
* would rest near VSSA and end half A at once.
.ic v(xcore.xcomparator_a.gate)={0.6355*supply_volts}
