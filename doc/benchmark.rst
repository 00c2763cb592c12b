Transient benchmark
===================

1 Design
--------

The benchmark runs one whole clock-to-Q job of dfxtp_4 at tt on its extracted
netlist, as the flow runs it: one ngspice process on one thread, the models
and the cell loaded once, and every transient made by ``alterparam``,
``reset``, ``option`` and ``tran`` with the step control of
``doc/method.rst``, section 3.1. The job measures the kit's 7 by 7 grid, two
settling calibrations, the 240 midpoint checks of the refinement and the four
grid corners again at half the step. Wall time is taken from the worker's start to the end of the
last measure. Analysis time is the sum of ngspice's own ``Transient analysis
time`` over the transients of the job.

The figures below were made from the project root, with no other ngspice
process running, by this command:

.. code-block:: sh

   bash bench/transients.sh build/cmake-char/sneakpulse

2 Results
---------

The following table gives the figures that the command printed, on commit
e455354 with the present step control, beside those of commit 8bb3631 with a
10 ps largest step and ngspice's default tolerances. Both were run on this
8-core machine with no other ngspice process running.

.. list-table::
   :header-rows: 1

   * - Figure
     - present step control
     - 10 ps, defaults
   * - transients
     - 295
     - 291
   * - wall time
     - 157.8 s
     - 108.0 s
   * - ngspice analysis time
     - 142.1 s
     - 91.1 s
   * - seconds per transient
     - 0.535
     - 0.371
   * - transients per core-minute
     - 112
     - 162
   * - wall over analysis time
     - 1.11
     - 1.19

Four of the 295 transients run at half the step, and each of them costs
about three transients at the job's own step.

3 Notes
-------

The job's transients last from 14 ns (fast slews, small loads) to 52 ns
(1.5 ns slews at 0.5466 pF), because the clock period follows Q's settling at
the load. The per-transient figure is therefore an average over the grid and
the midpoints, and a job with a shorter grid or smaller loads runs faster
(dfxtp_1, whose largest load is 0.1621 pF, took 0.45 s a transient in the
``make lib`` run of commit e455354, beside three other jobs).
