CPU time of CI
==============

The figures are from the CI run of `.ci/run` on a clean clone of the commit that holds the
stage-1 equaliser to cycle 23, on a machine with 8 cores. Every ngspice run is single-threaded and
had a core of its own, so its wall time is its CPU time.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs in CI
     - Seconds each
   * - channel (tt, ss, ff)
     - 3
     - 887 to 918
   * - wakeup (tt, ss, ff)
     - 3
     - 742 to 785
   * - noise (tt, ss, ff)
     - 3
     - 149 to 158
   * - powerdown (tt, ss, ff)
     - 3
     - 41 to 47
   * - planted fault sink_gate_pd (powerdown at three corners)
     - 1
     - 46 for the three
   * - pytest (bench controller, channel scoring, make arguments)
     - 1
     - 10

The whole run took 16 min 41 s of wall time and 96 min of CPU, builds included.

A conversion of the whole channel costs about 9 s of CPU. Most of it is the evaluation of about
250 PSP transistors, so the trapezoidal method at reltol=5e-4, xtrtol=7 and a sine clock are what
brought a conversion down from about 40 s.

Benches left out of CI for time are run by hand with `bench/mc.toml`. At about 9 s a conversion,
the offset row (20 samples at three corners, 17 conversions each) needs about 150 min of CPU,
the ripple row (10 samples at three corners, 49 conversions each) about 250 min, and the
channel at 1.3 MS/s three more runs of about 16 min.
