CI step times
=============

1 Runs
------

``.ci/run`` was run twice on a clean clone of commit 08e1d40 with an empty
``HOME``, on 2026-12-22, on this machine (8 cores, AMD EPYC). The first run had
all 8 cores. The second was held to 2 cores with ``taskset -c 0,1``, which is
the size that the architecture's budget assumes. Each run characterised the
CI sample (dfxtp_4's clock-to-Q table and pin capacitances at tt) afresh and
ran ``signoff run signoff/sneakpulse.toml`` whole, with its one fault.

2 Results
---------

The following table gives each step's wall time beside the budget of the
architecture (Table 11), whose sample also holds dlxtp_1 and sdlclkp_2 and
the noise steps that are not built yet.

.. list-table::
   :header-rows: 1

   * - Step
     - 8 cores (s)
     - 2 cores (s)
     - Budget, 2 cores (min)
   * - install (``tools/install-deps.sh``)
     - 1
     - 0
     - 6, with the build
   * - build (``make build``)
     - 20
     - 38
     -
   * - unit and script tests (``make check``)
     - 7
     - 12
     - 2
   * - sample characterisation (``make sample``)
     - 112
     - 98
     - 22
   * - OpenSTA and Yosys on the written files
     - 0
     - 1
     - 5
   * - ``signoff run``, with its fault
     - 122
     - 108
     - 15
   * - whole run
     - 262
     - 257
     - 54

The CLK-inverter fault took 119 s of the signoff step on 8 cores and 104 s on
2. Its build re-extracts dfxtp_4 and remakes its two jobs, and the clock-to-Q
job, which is one process of one thread, sets the time of both the sample and
the fault, so 2 cores cost no more than 8. The install step found every package
already present in both runs; on a fresh machine the apt installs add to it.
