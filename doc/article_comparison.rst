.. Generated file: written by flow/article_comparison.tcl, do not edit.
.. Ours read from liberty/tt/dfxtp_1.lib of commit 0af8362,
.. the kit's from sky130_fd_sc_hd__tt_025C_1v80.lib.

dfxtp_1 setup beside the sequential-timing article
==================================================

1 Design
--------

The sequential-timing article (Flip-flop timing in the library, section Quick Check) quotes the setup time of sky130_fd_sc_hd__dfxtp_1 at 0.01 ns CLK and D slews. This page sets those figures beside a lookup at the same point in the kit's shipped table (sky130_fd_sc_hd__tt_025C_1v80.lib) and in the project's own library (liberty/tt/dfxtp_1.lib of commit 0af8362). It is a comparison and not a pass mark.

Both Liberty files are read in the setup_rising group of pin D, related to CLK, with rise_constraint for a rising D and fall_constraint for a falling D. Each value is looked up at 0.01 ns on both axes.

2 Setup at 0.01 ns slews
------------------------

The following table gives the three figures and their differences.

.. list-table::
   :header-rows: 1

   * - Edge of D
     - Article (ns)
     - Kit (ns)
     - Ours (ns)
     - Ours less article (ps)
     - Ours less article (%)
     - Ours less kit (ps)
     - Kit less article (ps)
   * - rising
     - 0.0508
     - 0.0508
     - 0.0729
     - +22.06
     - +43.4
     - +22.04
     - +0.03
   * - falling
     - 0.1033
     - 0.1033
     - 0.1136
     - +10.33
     - +10.0
     - +10.31
     - +0.02
