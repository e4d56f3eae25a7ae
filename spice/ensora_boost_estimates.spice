* Estimated bottom-plate and wire loads of the boost network. Only runs of its schematic include them:
* the Makefile places one instance in a copy of the schematic netlist, and the extraction holds the
* drawn loads in their place.
.subckt ensora_boost_estimates ta tb ba bb ma mb vssa
* C1 bottom plate (met3) to substrate, 6350 um2
cba ba vssa 220f
cbb bb vssa 220f
* T node wiring and comparator input
cta ta vssa 30f
ctb tb vssa 30f
* C2 top wiring
cma ma vssa 20f
cmb mb vssa 20f
.ends
