Floating nodes between series long devices
==========================================

Two 16 um NMOS in series (the replica amplifier's bias) and three in series (the enable's hold
current) left the nodes between them floating in power-down, since every gate was low there. The
headroom bench at tt read 22 V on one of them and 12 V on another.

Fix: the enable's hold current comes from one 16 um device, and its hold capacitor grew to keep the
hold time near 1 us. In the bias, the series devices have their gates at VDDA and only a short switch
below them is gated by EN, so the nodes between them follow the bias node in power-down.
