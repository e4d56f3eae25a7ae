Port labels off their metal
===========================

When the comparator's buses were narrowed to 0.4 um, the port labels kept a 0.6 um box. Magic wrote the
labels where they no longer lay on the bus, so LVS found the ports open and the core simulated a
comparator whose input capacitor was not connected, which ran about 25 times slower than usual.

Fix: each label box lies inside its bus.
