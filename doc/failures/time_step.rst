A 5 ns output step moved the period by 0.5%
===========================================

The wake bench at tt gave a steady period of 1.0155 us with a 5 ns step and 1.0203 us with 1 ns or
0.5 ns. The coarse step let the integrator pass the comparator's slow edges too quickly. The supply and
drift rows resolve well under 1%, so every whole-circuit bench uses a 1 ns step.
