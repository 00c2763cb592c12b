CI step times
=============

1 Runs
------

``.ci/run`` was run on clean clones on 2026-12-22, on this machine (8 cores,
AMD EPYC). Each run characterised the CI sample (dfxtp_4's clock-to-Q table
and pin capacitances at tt) afresh and ran ``signoff run
signoff/sneakpulse.toml`` whole, with its one fault. The following table
lists the runs.

.. list-table::
   :header-rows: 1

   * - Run
     - Commit
     - Cores
     - ``HOME``
   * - A
     - 08e1d40
     - 8
     - empty
   * - B
     - 08e1d40
     - 2 (``taskset -c 0,1``)
     - empty
   * - C
     - 7c7ffcf
     - 8
     - empty
   * - D
     - 4f8b2eb
     - 2 (``taskset -c 0,1``)
     - a ``.spiceinit``, with the same file in the password entry's home

Runs A and B used a 10 ps largest step with ngspice's default tolerances.
Runs C and D used the step control of ``doc/method.rst``, section 3.1, and
their ``make check`` holds the ``fresh_clone`` test, which runs ``make lib``
and ``make check`` on a second clone.

2 Results
---------

The following table gives each step's wall time beside the budget of the
architecture (Table 11), whose sample also holds dlxtp_1 and sdlclkp_2 and
the noise steps that are not built yet.

.. list-table::
   :header-rows: 1

   * - Step
     - A (s)
     - B (s)
     - C (s)
     - D (s)
     - Budget, 2 cores (min)
   * - install (``tools/install-deps.sh``)
     - 1
     - 0
     - 1
     - 0
     - 6, with the build
   * - build (``make build``)
     - 20
     - 38
     - 22
     - 36
     -
   * - unit and script tests (``make check``)
     - 7
     - 12
     - 236
     - 245
     - 2
   * - sample characterisation (``make sample``)
     - 112
     - 98
     - 181
     - 146
     - 22
   * - OpenSTA and Yosys on the written files
     - 0
     - 1
     - 0
     - 0
     - 5
   * - ``signoff run``, with its fault
     - 122
     - 108
     - 170
     - 165
     - 15
   * - whole run
     - 262
     - 257
     - 610
     - 593
     - 54

The CLK-inverter fault took 166 s of the signoff step in run C and 161 s in
run D. Its build re-extracts dfxtp_4 and remakes its two jobs, and the
clock-to-Q job, which is one process of one thread, sets the time of both the
sample and the fault, so 2 cores cost no more than 8. Most of ``make check``
in runs C and D is the ``fresh_clone`` test, whose clone runs the two
clock-to-Q jobs of the default cells at once. The install step found every
package already present in every run, and on a fresh machine the apt
installs add to it.

3 Run with the constraint tables
--------------------------------

Run E was made on a clean clone of commit 9e6f6ae on 2026-12-23, with an
empty ``HOME`` and ``taskset -c 0,1`` (2 cores), while other work ran on the
other 6 cores. Its sample is every job of dfxtp_4, the four setup and hold
tables and min_pulse_width included, and ``signoff run`` made both faults.
The following table gives each step's wall time from ``build/ci/times.txt``
beside the architecture's budget for 2 cores (Table 11).

.. list-table::
   :header-rows: 1

   * - Step
     - E (s)
     - Budget, 2 cores (min)
   * - install (``tools/install-deps.sh``)
     - 1
     - 6, with the build
   * - build (``make build``)
     - 67
     -
   * - unit and script tests (``make check``)
     - 388
     - 2
   * - sample characterisation (``make sample``)
     - 1102
     - 22
   * - unseen-point gate (``make unseen``)
     - 0
     -
   * - OpenSTA, Yosys and the trade-off on the written files
     - 0
     - 5
   * - ``signoff run``, with its faults
     - 241
     - 15
   * - whole run
     - 1799
     - 54

The sample's seven jobs made 6,846 transients. On 2 cores the clock-to-Q job
took 177 s and the setup tables 463 s (rise) and 516 s (fall). The two faults
ran at once inside the signoff step: the setup rise and fall swap took 51 s
(a build of the program with the patched writer, dfxtp_4's file written again
from the cached results and ``make unseen``, which printed MISS), and the
CLK-inverter fault 231 s. ``make check`` holds the ``fresh_clone`` test, which
took 312 s, because its clone runs the clock-to-Q jobs of both cells.

4 Run with the RC nets
----------------------

Run F was made on a clean clone of commit 3825a41 on 2026-12-23, with an
empty ``HOME`` and all 8 cores, while two Magic jobs of other work ran
beside it. It adds the ``rcnets`` step (Magic's two passes over the routed
block's 12 chosen nets, the four checks, the SPEF held to the committed one
and OpenSTA on every net), and ``signoff run`` made three faults, the
coupling fault of the net reader among them. The following table gives each
step's wall time from the run's step-time list.

.. list-table::
   :header-rows: 1

   * - Step
     - F (s)
     - Budget, 2 cores (min)
   * - install (``tools/install-deps.sh``)
     - 0
     - 6, with the build
   * - build (``make build``)
     - 30
     -
   * - unit and script tests (``make check``)
     - 271
     - 2
   * - RC nets of the routed block (``make rcnets``)
     - 14
     -
   * - sample characterisation (``make sample``)
     - 520
     - 22
   * - unseen-point gate (``make unseen``)
     - 0
     -
   * - OpenSTA, Yosys and the trade-off on the written files
     - 1
     - 5
   * - ``signoff run``, with its faults
     - 207
     - 15
   * - whole run
     - 1044
     - 54

Run F was not repeated on 2 cores. Its ``rcnets`` step and the net tests in
``make check`` run Magic on one core each, so they add the same time on 2
cores as on 8.

Run G was made on a clean clone of commit 0475c12 on 2026-12-23, with an
empty ``HOME`` and all 8 cores, while a fresh clone ran ``make lib`` beside
it. Its ``rcnets`` step adds the flat extraction, the cells on their own,
the pin-part check, the second reading of the views and OpenSTA's total
against the sinks' Liberty pin capacitance, and ``signoff run`` made four
faults, ``view_keeps_pins`` among them. The following table gives each
step's wall time from the run's step-time list.

.. list-table::
   :header-rows: 1

   * - Step
     - G (s)
   * - install (``tools/install-deps.sh``)
     - 0
   * - build (``make build``)
     - 28
   * - unit and script tests (``make check``)
     - 323
   * - RC nets of the routed block (``make rcnets``)
     - 18
   * - sample characterisation (``make sample``)
     - 584
   * - unseen-point gate (``make unseen``)
     - 0
   * - OpenSTA, Yosys and the trade-off on the written files
     - 0
   * - ``signoff run``, with its faults
     - 187
   * - whole run
     - 1140

5 Run with the pulse-width gate
-------------------------------

Run H was made on a clean clone of commit b9f8878 on 2026-12-24, with an
empty ``HOME`` and all 8 cores, with no other work beside it. Its sample
holds every job of dfxtp_4 with the refined min_pulse_width job, its
``make unseen`` holds the four pulse-width tables of both cells beside the
eight setup and hold tables, and ``signoff run`` made four faults, the
setup swap on the two setup tables alone. It ended with exit 0 and SIGNOFF
PASS. The following table gives each step's wall time from the run's
step-time list.

.. list-table::
   :header-rows: 1

   * - Step
     - H (s)
   * - install (``tools/install-deps.sh``)
     - 0
   * - build (``make build``)
     - 38
   * - unit and script tests (``make check``)
     - 347
   * - RC nets of the routed block (``make rcnets``)
     - 20
   * - sample characterisation (``make sample``)
     - 1102
   * - unseen-point gate (``make unseen``)
     - 94
   * - OpenSTA, Yosys and the trade-off on the written files
     - 0
   * - ``signoff run``, with its faults
     - 221
   * - whole run
     - 1822

The sample's min_pulse_width job made 1,282 transients in 362 s, within
the 18 minutes of the setup tables that set the sample's time. The four
pulse-width jobs of ``make unseen`` made 134 to 219 transients each. Run H
was not repeated on 2 cores.
