Single periods scattered by 1 ns at the default tolerance
==========================================================

The supply bench at fast gave 1.855%/V over periods 3 to 8, 1.91%/V over 5 to 12 and 1.96%/V over 7 to
12 of the same run, with single periods scattering by about 1 ns, which on a six-period mean is about
0.13%/V, the size of the margin to the row. The waveforms showed the cause. At the default reltol of
1e-3 the integrator took one step of about 0.8 ns across the comparator's decision, the latch and the
drivers, so the edge landed anywhere within that step, and the mean period read about 2 ns short. The
time step of the benches was 1 ns at the time.

Each remedy was tried on the supply deck at tt, 1.8 V, 12 us from a wake, in CPU seconds with two runs
sharing the machine:

.. list-table::
   :header-rows: 1

   * - Setting
     - CPU
     - Single periods
   * - reltol 1e-3, 1 ns maximum step
     - 36 s
     - 1017.0 to 1018.9 ns
   * - reltol 1e-3, 0.2 ns maximum step
     - 103 s
     - 1019.3 to 1019.8 ns
   * - Gear integration
     - 34 s
     - 1018.3 to 1018.7 ns
   * - reltol 3e-4, 2 ns maximum step
     - 28 s
     - 1017.7 to 1019.6 ns
   * - reltol 1e-4, 1 ns maximum step
     - 43 s
     - 1019.35 to 1019.37 ns
   * - reltol 1e-4, 2 ns maximum step
     - 34 s
     - 1019.35 to 1019.36 ns
   * - reltol 1e-5, 1 ns maximum step
     - 67 s
     - 1019.37 ns

The wake, supply and drift benches now run at reltol 1e-4 with a 1 ns maximum step, and the supply and
drift benches start from the operating cycle, so that each takes about 45 s of CPU at slow. Their
figures moved with the fix (schematic, ``signoff sim``): supply 1.66 to 1.52%/V at tt, 1.35 to
1.26%/V at slow and 1.855 to 1.875%/V at fast, and drift 47.6 to 29.1 ppm/C at tt and 51.9 to
64.4 ppm/C at slow, because the short reading of the default tolerance was not the same at each
temperature.
