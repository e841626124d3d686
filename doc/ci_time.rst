CI time
=======

CI aims at 30 minutes on 8 cores. The clean-clone CI run of e3a9ef7, with
the machine to itself, took 53 minutes, and the run of 4f01a9f, with the
same benches, took 50 minutes. The run of f4ac905, whose only change to
a circuit is the nitride cut of the core's drawn tap bands, took 58
minutes, and the run of 432785d 47 minutes (doc/run_minutes.rst gives
its process minutes, 380 in all). ci_time stays in signoff/pending until a
run meets 30 minutes.

The budget of the Habrad architecture (section 9) is compared below with
the run of e3a9ef7. The measured minutes are each process's wall time
from its command line to its last written file, summed over the runs of
each line. They were taken under CI's own load, with up to eight
processes side by side, so they bound the core-minutes from above. The
budget prices the range bench as one calibration and parallel windows of
the 2 dB sweep, while the range bench of this run still sweeps in the
same ngspice process as its calibration.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Line
     - Budget (core-minutes)
     - Measured (process minutes)
   * - cal rows, 33 calibrations
     - 125
     - 104.1
   * - range, 3 corners
     - 72
     - 140.0
   * - supply, 3 corners
     - 13
     - 16.0
   * - flat, drift, settle, noise, s11, loop, trim DAC, comparator
     - 45
     - 107.8
   * - model, 3 corners
     - 3
     - 2.5
   * - crossings configuration
     - 23
     - 30.7
   * - core configuration (simulations only)
     - 12
     - 18.7
   * - logic and flow
     - 3
     - 1.7
   * - planted faults
     - 19
     - 15.2
   * - Sum
     - 315
     - 436.6

The range bench sets the wall time: its longest run, at ss_cold, took 49.5
minutes, and the other configurations and benches finish beside it. The
flat bench (44.1 minutes over its three corners) holds each step 450 ns
because of the coupled gates' tail, which the budget assumes shortened.
The measured minutes leave out the installation, the tests, the layout,
DRC, LVS and the extraction, which take a few minutes of wall time before
and beside the simulations. Each bench's time-out in the sign-off
configurations has not yet been set to about twice its measured time.

.. include:: run_minutes.rst
