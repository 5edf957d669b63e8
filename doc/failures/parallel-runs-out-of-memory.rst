Machine out of memory from unbounded parallel runs
==================================================

Symptom. A sweep of IADJ codes over the split deck, started with every run at
once, put 45 ngspice processes on the machine together. Each split run holds
about 1 GB, so the 23 GB machine ran out of memory and the session's processes
were lost with their results.

Cause. Nothing limited how many runs the sweep started at once.

Fix. Every parallel run in the project now has a count. ``make critical-point``
and ``make crossings`` take SWEEP_JOBS and CROSSING_JOBS (two each by default),
``make signoff`` sets signoff's ``-j`` from the memory available at one macro
run's 3.3 GB, and ``.ci/run`` prints the peak memory a whole run used, so that
the count can be set from a measured figure.
