Floating nodes between series long devices
==========================================

Two 16 um NMOS in series (the replica amplifier's bias) and three in series (the enable's hold
current) left the nodes between them floating in power-down, since every gate is low there. The
headroom bench at tt read 22 V on one of them and 12 V on another: values that no real node reaches,
but a floating node is also a node whose voltage the design does not set.

Fix: each stack became one 16 um device. The amplifier bias current rose from about 0.5 to 1 uA, and
the enable's hold capacitor grew to keep the hold time near 1 us.
