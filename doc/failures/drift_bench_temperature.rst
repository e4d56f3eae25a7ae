Drift bench ran both halves at one temperature
==============================================

The first drift bench set the temperature with ``option temp`` before ``reset``, which restores the
deck's own temperature, so both transients ran at 27 C and the bench printed 0 ppm/C at tt, a false
pass. The log's "Doing analysis at TEMP" lines showed it. The bench now sets the temperature after
``reset``, and the log shows -20 and 85 C.
