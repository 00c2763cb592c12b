Clock slew trade-off
====================

1 Design
--------

``sta/tradeoff.tcl`` reruns the exercise of the sequential-timing article
(sections Setup and Hold Are Not Constants and Practice Exercise) in OpenSTA
on the project's own dfxtp_1. The design in ``sta/tradeoff.v`` holds two
flops on one clock, and ``sta/tradeoff.sdc`` gives that clock a 2.0 ns
period. The instances and ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Name
     - Kind
     - Connection
   * - ``clk``
     - input port
     - CLK of r1 and r2, ideal clock
   * - ``data_in``
     - input port
     - D of r1
   * - ``r1``
     - sky130_fd_sc_hd__dfxtp_1
     - launching flop, Q drives D of r2
   * - ``r2``
     - sky130_fd_sc_hd__dfxtp_1
     - capturing flop, Q drives ``data_out``
   * - ``data_out``
     - output port
     - Q of r2

The r1-to-r2 setup path is timed twice in one OpenSTA session, first with the
ideal clock (slew 0 at both CLK pins) and then after
``set_clock_transition 0.5 [get_clocks clk]``. For each run the script prints
the edge of the worst path, clock-to-Q of r1/Q, the slew at r2/D, the library
setup time at r2 and the slack, followed by the change of each and the net
change in slack. The only load on r1/Q is the D pin of r2.

The library is ``liberty/tt/dfxtp_1.lib`` unless ``TRADEOFF_LIBERTY`` names
another file. Exactly one library is read, and a library named like the kit's
(``sky130_fd_sc_*``) is refused, because its cell names are the same as the
project's. The run fails in each of the following cases:

- clock-to-Q does not rise from the ideal run to the 0.5 ns run,
- the setup time does not fall from the ideal run to the 0.5 ns run,
- OpenSTA prints a warning or an error, or a command stops with one,
- OpenSTA finds no setup check from r1 to r2,
- a figure is not found on exactly one line of the path report,
- the library file is missing.

2 Running
---------

The script runs from any folder, because it finds the netlist and the
constraints beside itself.

.. code-block:: sh

   sta -no_init -no_splash -exit sta/tradeoff.tcl
   TRADEOFF_LIBERTY=tests/cases/tradeoff/dfxtp_1_case.lib sta -no_init -no_splash -exit sta/tradeoff.tcl

3 Results at tt
---------------

``sta -no_init -no_splash -exit sta/tradeoff.tcl`` on the
``liberty/tt/dfxtp_1.lib`` of commit 0af8362 gave the figures in the following
table. The worst path ends with a falling D in both runs, and the slew at r2/D
is 0.0241 ns. CI runs the same command on every commit.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Clock
     - Edge
     - Clock-to-Q (ns)
     - Setup (ns)
     - Slack (ns)
   * - ideal
     - fall
     - 0.2914
     - 0.1230
     - 1.5856
   * - 0.5 ns transition
     - fall
     - 0.4150
     - 0.0139
     - 1.5710
   * - change
     -
     - +0.1237
     - −0.1091
     - −0.0146

Clock-to-Q rises and setup falls, and the slack gets 14.6 ps worse, because
the delay grows by more than the setup time shrinks. The library of commit
63767e4, whose setup tables held their midpoints to 3 ps, gave a setup of
0.1239 and 0.0144 ns and a change of −14.1 ps on the same path, so the finer
grid moved the result by 0.5 ps. The hand calculation of
``tests/cases/tradeoff/expected.tcl`` (the project's lookup of the written
tables, with the ideal clock's zero slew extrapolated below the first row)
gave −0.014599 ns on the same file, equal to OpenSTA's to the printed
digit (``build/cmake/sneakpulse tests/cases/tradeoff/expected.tcl
liberty/tt/dfxtp_1.lib`` on commit 0af8362).

The article gives 0.2874 ns rising to 0.4191 ns for clock-to-Q and 0.1174 ns
falling to 0.0007 ns for setup, with a net change in slack of −0.0149 ns, on
the kit's library. Its path passes through logic between the flops and has
other loads and slews, so these figures are a comparison and not a pass mark.

4 Test
------

``tests/scripts/tradeoff.sh`` runs the script on made-up libraries in
``tests/cases/tradeoff/``, whose tables have four different corners and
differ between rise and fall. ``tests/cases/tradeoff/expected.tcl`` repeats
the calculation with the ``read_liberty_table`` and ``lookup_table`` commands
of the sneakpulse shell. It looks up clock-to-Q and the slew at D at the clock
slew and the D pin capacitance of the edge, then the setup time at the clock
slew and that D slew, and takes the edge with the least slack. The ideal clock
slew of 0 lies below the first row of every table, so those lookups
extrapolate. Every figure and the net change in slack must agree with OpenSTA
within 0.5 ps.

The libraries of the test are listed below. Each is derived from
``dfxtp_1_case.lib`` by ``make_cases.sh``.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Library
     - Expected result
   * - ``dfxtp_1_case``
     - passes, worst edge falling data in both runs, agrees with the hand calculation
   * - ``dfxtp_1_mirror``
     - passes, worst edge rising data in both runs, agrees with the hand calculation
   * - ``dfxtp_1_setup_swapped``
     - passes, and its slack change misses the case library's hand calculation by more than 0.5 ps
   * - ``dfxtp_1_clock_to_q_doubled``
     - passes, and its slack change misses the case library's hand calculation by more than 0.5 ps
   * - ``dfxtp_1_clock_to_q_falls``
     - fails, clock-to-Q did not rise
   * - ``dfxtp_1_clock_to_q_flat``
     - fails, clock-to-Q did not rise (equal in both runs)
   * - ``dfxtp_1_setup_rises``
     - fails, setup did not fall
   * - ``dfxtp_1_setup_flat``
     - fails, setup did not fall (equal in both runs)
   * - ``dfxtp_1_no_setup``
     - fails, no setup check from r1 to r2
   * - ``dfxtp_1_garbled``
     - fails on OpenSTA's warning
   * - ``dfxtp_1_kit_name``
     - fails, library named as the kit's
   * - a missing file
     - fails, library missing

``tests/cases/tradeoff/edit_report.tcl`` runs the script on the case library,
given through ``argv``, with each path report passed through an edit. The
unedited run must pass. A dropped setup line, a doubled slack line, a garbled
r1/Q line and a dropped r2/D line must each fail with the count of lines found.
