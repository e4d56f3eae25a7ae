Foot node above VDDA in the comparator's headroom bench
========================================================

With the comparator drawn on short local wiring, its own headroom row read 0.30 V at tt and 0.76 V at
fast, on foot2, the node between the second stage's input NMOS and its foot switch. The comparator bench
runs at ngspice's default reltol of 1e-3, which takes steps of about 0.5 ns through en's fall. The foot
node now carries 1.8 fF, and once the foot switch is off nothing discharges it, so the error of those
steps left it at up to 2.7 V until en rose again. The earlier bus layout put 12 fF on the node, which
hid the error.

The same deck with reltol 1e-4 gives 0.14, 0.15 and 0.14 V at tt, slow and fast, worst on the T nodes,
with foot2 at most 1.50 V. Steps of 10 ps, or Gear integration, give the same foot2 peak. The wake,
supply and drift benches already run at reltol 1e-4 for the same reason. Fix: the comparator bench
needs that tolerance too. Drawing more capacitance onto the foot node would only hide the error again,
so the layout keeps the small node and the row stays missed until the bench changes.
