Transient benchmark
===================

1 Design
--------

The benchmark runs one whole clock-to-Q job of dfxtp_4 at tt on its extracted
netlist, as the flow runs it: one ngspice process on one thread, the models
and the cell loaded once, and every transient made by ``alterparam``,
``reset`` and ``tran`` with a 10 ps largest step. The job measures the kit's
7 by 7 grid, two settling calibrations and the 240 midpoint checks of the
refinement. Wall time is taken from the worker's start to the end of the
last measure. Analysis time is the sum of ngspice's own ``Transient analysis
time`` over the transients of the job.

The figures below were made from the project root, with no other ngspice
process running, by this command:

.. code-block:: sh

   bash bench/transients.sh build/cmake-char/sneakpulse

2 Results
---------

The following table gives the figures that the command printed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - transients
     - 291
   * - wall time
     - 108.0 s
   * - ngspice analysis time
     - 91.1 s
   * - seconds per transient
     - 0.371
   * - transients per core-minute
     - 162
   * - wall over analysis time
     - 1.19

The time outside the analysis is mostly the model load (about 4 s) and the
``reset`` before each transient (about 0.03 s each). A job run beside a
second ngspice process took 122 s for the same 291 transients.

3 Notes
-------

The job's transients last from 14 ns (fast slews, small loads) to 52 ns
(1.5 ns slews at 0.5466 pF), because the clock period follows Q's settling at
the load. The per-transient figure is therefore an average over the grid and
the midpoints, and a job with a shorter grid or smaller loads runs faster
(dfxtp_1, whose largest load is 0.1621 pF, took 0.30 s a transient).
