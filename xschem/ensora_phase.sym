v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
G {}
V {}
S {}
E {}
P 4 5 -100 -20 100 -20 100 660 -100 660 -100 -20 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=ca dir=inout}
L 4 -120 0 -100 0 {}
T {ca} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=cb dir=inout}
L 4 -120 20 -100 20 {}
T {cb} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=rst dir=inout}
L 4 -120 40 -100 40 {}
T {rst} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=wk dir=inout}
L 4 -120 60 -100 60 {}
T {wk} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=pre dir=inout}
L 4 -120 80 -100 80 {}
T {pre} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=osc dir=inout}
L 4 -120 100 -100 100 {}
T {osc} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=chg_a_b dir=inout}
L 4 -120 120 -100 120 {}
T {chg_a_b} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=clr_a dir=inout}
L 4 -120 140 -100 140 {}
T {clr_a} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=gnd_a dir=inout}
L 4 -120 160 -100 160 {}
T {gnd_a} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=shr_a dir=inout}
L 4 -120 180 -100 180 {}
T {shr_a} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=shr_a_b dir=inout}
L 4 -120 200 -100 200 {}
T {shr_a_b} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=stk_a dir=inout}
L 4 -120 220 -100 220 {}
T {stk_a} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=stk_a_b dir=inout}
L 4 -120 240 -100 240 {}
T {stk_a_b} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=con_a dir=inout}
L 4 -120 260 -100 260 {}
T {con_a} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=con_a_b dir=inout}
L 4 -120 280 -100 280 {}
T {con_a_b} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=chg_b_b dir=inout}
L 4 -120 300 -100 300 {}
T {chg_b_b} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=clr_b dir=inout}
L 4 -120 320 -100 320 {}
T {clr_b} -95 314 0 0 0.2 0.2 {}
B 5 -122.5 337.5 -117.5 342.5 {name=gnd_b dir=inout}
L 4 -120 340 -100 340 {}
T {gnd_b} -95 334 0 0 0.2 0.2 {}
B 5 -122.5 357.5 -117.5 362.5 {name=shr_b dir=inout}
L 4 -120 360 -100 360 {}
T {shr_b} -95 354 0 0 0.2 0.2 {}
B 5 -122.5 377.5 -117.5 382.5 {name=shr_b_b dir=inout}
L 4 -120 380 -100 380 {}
T {shr_b_b} -95 374 0 0 0.2 0.2 {}
B 5 -122.5 397.5 -117.5 402.5 {name=stk_b dir=inout}
L 4 -120 400 -100 400 {}
T {stk_b} -95 394 0 0 0.2 0.2 {}
B 5 -122.5 417.5 -117.5 422.5 {name=stk_b_b dir=inout}
L 4 -120 420 -100 420 {}
T {stk_b_b} -95 414 0 0 0.2 0.2 {}
B 5 -122.5 437.5 -117.5 442.5 {name=con_b dir=inout}
L 4 -120 440 -100 440 {}
T {con_b} -95 434 0 0 0.2 0.2 {}
B 5 -122.5 457.5 -117.5 462.5 {name=con_b_b dir=inout}
L 4 -120 460 -100 460 {}
T {con_b_b} -95 454 0 0 0.2 0.2 {}
B 5 -122.5 477.5 -117.5 482.5 {name=zero_a dir=inout}
L 4 -120 480 -100 480 {}
T {zero_a} -95 474 0 0 0.2 0.2 {}
B 5 -122.5 497.5 -117.5 502.5 {name=zero_b dir=inout}
L 4 -120 500 -100 500 {}
T {zero_b} -95 494 0 0 0.2 0.2 {}
B 5 -122.5 517.5 -117.5 522.5 {name=settle_a dir=inout}
L 4 -120 520 -100 520 {}
T {settle_a} -95 514 0 0 0.2 0.2 {}
B 5 -122.5 537.5 -117.5 542.5 {name=settle_a_b dir=inout}
L 4 -120 540 -100 540 {}
T {settle_a_b} -95 534 0 0 0.2 0.2 {}
B 5 -122.5 557.5 -117.5 562.5 {name=settle_b dir=inout}
L 4 -120 560 -100 560 {}
T {settle_b} -95 554 0 0 0.2 0.2 {}
B 5 -122.5 577.5 -117.5 582.5 {name=settle_b_b dir=inout}
L 4 -120 580 -100 580 {}
T {settle_b_b} -95 574 0 0 0.2 0.2 {}
B 5 -122.5 597.5 -117.5 602.5 {name=shorted dir=inout}
L 4 -120 600 -100 600 {}
T {shorted} -95 594 0 0 0.2 0.2 {}
B 5 -122.5 617.5 -117.5 622.5 {name=vdda dir=inout}
L 4 -120 620 -100 620 {}
T {vdda} -95 614 0 0 0.2 0.2 {}
B 5 -122.5 637.5 -117.5 642.5 {name=vssa dir=inout}
L 4 -120 640 -100 640 {}
T {vssa} -95 634 0 0 0.2 0.2 {}
T {@symname} -60 -36 0 0 0.25 0.25 {}
T {@name} -60 664 0 0 0.25 0.25 {}
