Enable block: wake pulse stuck high and latch never held
=========================================================

The first cut of ``ensora_enable`` made the wake pulse as NOR(enb, delayed enb), which stays high for
as long as EN is high, and drove ``rst`` through an ``ensora_driver``, which inverts. The latch was
therefore free in power-down and held while running. Seen in the first whole-core transient at tt
(schematic), where both halves stacked at once and C1's bottom plate reached -0.44 V.

Fix: the wake pulse is NOR(enb, NOT delayed enb), high for one delay after EN rises, and ``rst`` is
buffered through an inverter pair.
