Transient benchmark
===================

1 Design
--------

The benchmark runs one whole clock-to-Q job of dfxtp_4 at tt on its extracted
netlist, as the flow runs it: one ngspice process on one thread, the models
and the cell loaded once, and every transient made by ``alterparam``,
``reset``, ``option`` and ``tran`` with the step control of
``doc/method.rst``, section 3.1. The job measures the kit's 7 by 7 grid, two
settling calibrations, the 240 midpoint checks of the refinement and the 9
points of the step check again at a finer step. Wall time is taken from the worker's start to the end of the
last measure. Analysis time is the sum of ngspice's own ``Transient analysis
time`` over the transients of the job.

The figures below were made from the project root, with no other ngspice
process running, by this command:

.. code-block:: sh

   bash bench/transients.sh build/cmake-char/sneakpulse

2 Results
---------

The following table gives the figures that the command printed, on commit
d7699e8 with the present step control, beside those of commit 8bb3631 with a
10 ps largest step and ngspice's default tolerances. Both were run on this
8-core machine with no other ngspice process running.

.. list-table::
   :header-rows: 1

   * - Figure
     - present step control
     - 10 ps, defaults
   * - transients
     - 300
     - 291
   * - wall time
     - 175.1 s
     - 108.0 s
   * - ngspice analysis time
     - 158.4 s
     - 91.1 s
   * - seconds per transient
     - 0.584
     - 0.371
   * - transients per core-minute
     - 103
     - 162
   * - wall over analysis time
     - 1.11
     - 1.19

Nine of the 300 transients are the step check's finer runs, and each of them
costs about three transients at the job's own step.

3 Notes
-------

The job's transients last from 14 ns (fast slews, small loads) to 52 ns
(1.5 ns slews at 0.5466 pF), because the clock period follows Q's settling at
the load. The per-transient figure is therefore an average over the grid and
the midpoints, and a job with a shorter grid or smaller loads runs faster
(dfxtp_1, whose largest load is 0.1621 pF, took 0.49 s a transient in the
``make lib`` run of commit d7699e8, beside three other jobs).
