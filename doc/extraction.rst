Cell extraction
===============

1 Design
--------

Each cell is characterised on a flat netlist that Magic 8.3 extracts from the
kit layout with capacitance only. ``bash extract/cell.sh CELL OUT`` makes it,
where CELL is the short name (``dfxtp_4``) and OUT the netlist, for example
``build/netlist/extracted/dfxtp_4.spice``. The wrapper runs Magic in batch
mode (``magic -dnull -noconsole``) with the kit's ``sky130A.magicrc`` and the
script ``extract/cell.tcl``, in a scratch folder of its own under
``build/extract/``, so that ``make -j`` and the tests can extract the same
cell at once.

The layout is the kit's ``.mag`` view of ``sky130_fd_sc_hd__CELL``. It is
copied into the scratch folder and loaded from there, because Magic writes the
``.ext`` file beside the cell that it loaded, which would otherwise be the
kit's own folder. ``MAGTYPE`` is set to ``mag`` so that the magicrc never
selects the abstract views.

The Magic settings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Setting
     - Effect
   * - ``ext2spice scale off``
     - Set by the kit's magicrc. Sizes are written in microns, and the kit's
       ``sky130.lib.spice`` sets ``scale=1u``.
   * - ``extract no resistance``
     - No lumped resistance is extracted.
   * - ``extract all``
     - Devices, nodes, grounded and coupling capacitance.
   * - ``ext2spice lvs``
     - Flat ngspice netlist with subcircuit devices (``X``, ``sky130_fd_pr__*``
       models), no resistors and the top cell as a ``.subckt``.
   * - ``ext2spice cthresh 0``
     - Every capacitor is written, including those of zero value.

ext2spice lists capacitors in hash order, which moves from run to run with
address-space randomisation. The script therefore sorts the capacitor lines by
their node pair and numbers them again, so two runs give the same bytes.

Every device carries ``w``, ``l``, ``ad``, ``as``, ``pd`` and ``ps``. The
subcircuit is named ``sky130_fd_sc_hd__CELL`` and its ports follow the port
numbers of the ``.mag`` view, which are the kit's order (``CLK D VGND VNB VPB
VPWR Q`` for dfxtp). Generated node names keep Magic's trailing ``#``
(``a_1062_300#``), which ngspice accepts.

2 Checks on every extraction
----------------------------

The wrapper fails with a non-zero exit and a message that names the cell in
each of the cases below. A failed run writes no netlist and keeps its scratch
folder with the Magic log.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Detected by
   * - Unknown cell
     - No ``.mag`` view or no subcircuit in the kit's SPICE
   * - Magic error
     - Non-zero exit of Magic, or a log line with ``error``, ``cannot``,
       ``couldn't`` or ``Creating new cell``
   * - Wrong ports
     - Port list differs from the kit's SPICE subcircuit
   * - Empty netlist
     - No file, no ``.ends`` or no device (``fill_1`` is such a cell)
   * - Incomplete device
     - A device line without one of ``w l ad as pd ps``

The Magic log of a good run is kept beside the netlist as ``OUT.log``.

3 Plain netlist
---------------

``tclsh extract/plain.tcl CELL OUT`` copies the subcircuit of
``sky130_fd_sc_hd__CELL`` out of the kit's ``sky130_fd_sc_hd.spice`` with one
comment line added before it. Its lines are unchanged, so the devices carry
``w`` and ``l`` only, with no diffusion areas. An unknown cell, a second
subcircuit of the same name or a missing ``.ends`` fails the copy.

``signoff/plain.toml`` names these files as the netlists that ``signoff``
simulates, so the plain library is judged on the very netlist that was
characterised. Their subcircuit lines are the same as those of the kit
schematic that ``signoff`` would simulate by default, which the script test
``plain_matches_signoff`` checks for both cells.

4 Comparison with the sign-off extraction
-----------------------------------------

``signoff extract`` writes the netlist that ``signoff`` simulates with
``parasitics = "c"``. ``extract/compare_netlists.py OURS REFERENCE`` holds
the project's netlist to it by the rules below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Rule
   * - Subcircuit
     - Same name and port order
   * - Node names
     - A trailing ``#`` is dropped before matching
   * - Devices
     - Matched as a multiset by model and the four terminal nets in order,
       regardless of name and order. Every parameter agrees within 0.1%.
   * - Node capacitance
     - The sum of every capacitor on a node agrees within 1%. A node found in
       one netlist only is compared with zero.
   * - Per capacitor
     - The largest difference between the summed capacitors of a node pair is
       printed, and is not gated.
   * - Input
     - A line that is not a subcircuit, device or capacitor line, a device
       without one of ``w l ad as pd ps``, or a value that is not a number
       stops the comparison with the file and line named

The exit status is 0 for a match, 1 for a mismatch and 2 for an input that
cannot be read. The results for both cells, made by
``bash tests/scripts/extract_matches_signoff.sh`` (ctest
``script.extract_matches_signoff``), are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 16 12 28 28

   * - Cell
     - Devices matched
     - Nodes
     - Worst node difference
     - Largest capacitor difference
   * - dfxtp_4
     - 30 of 30
     - 18
     - 0.0000%
     - 0.000 aF
   * - dfxtp_1
     - 24 of 24
     - 18
     - 0.0000%
     - 0.000 aF

No difference remains. Every capacitor value is the same text in both
netlists, and the node sums differ only by the rounding of floating-point
addition (below 1e-15 relative), so the node that the comparison prints as the
worst is arbitrary. The two netlists differ in form only. The reference
drops the ``#`` of node names and the zero-valued capacitors, names its
capacitors ``Cw0`` onwards and writes farads, while the project's keeps
Magic's text in sorted order (92 capacitors for dfxtp_4 and 90 for dfxtp_1, of which 12 and
10 are zero, against 80 and 80 in the reference).

Reading the kit's GDS instead of the ``.mag`` view gives the same devices and
capacitors, but the port order then comes from the GDS labels (``VGND VPWR
VNB VPB Q D CLK`` for dfxtp_4), which differs from the kit's, so the ``.mag``
view is used.

5 Run time
----------

Wall times on the shared 8-core machine, three runs each, are listed below.
The first column is the time reported by ``bash extract/cell.sh CELL OUT``
for the Magic run, the second the whole wrapper under ``/usr/bin/time``, and
the third ``signoff extract signoff/sneakpulse.toml sky130_fd_sc_hd__CELL
--to DIR`` under ``/usr/bin/time``.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Cell
     - Magic run (s)
     - cell.sh (s)
     - signoff extract (s)
   * - dfxtp_4
     - 0.31 to 0.32
     - 0.34 to 0.35
     - 0.95 to 1.00
   * - dfxtp_1
     - 0.32
     - 0.35 to 0.36
     - 0.96 to 1.00

6 Tests
-------

The tests below run from the project root as ctest entries.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Test
     - Checks
   * - ``script.extract_matches_signoff``
     - dfxtp_4 and dfxtp_1 against ``signoff extract``, in
       ``build/test/extract/``
   * - ``script.extract_compare_cases``
     - The comparison on the netlists of ``tests/cases/extract/``: a node
       1.1% above and 1.1% below (fail), 0.9% above (pass), a missing device,
       an ``l`` 0.11% longer (fail), an ``ad`` 0.09% larger (pass), the worst
       node and largest capacitor picked in both orders, a line cut short and
       a missing file (input errors)
   * - ``script.extract_cell``
     - An unknown cell, a cell with no devices and a cut layout fail. The
       plain copy equals the kit's subcircuit. A transient with the kit's
       ``tt`` models on the extracted dfxtp_4 captures low, high and low.
   * - ``script.plain_matches_signoff``
     - The plain copies of dfxtp_4 and dfxtp_1 against the kit schematics
       that ``signoff run --only logic`` writes, line for line, in
       ``build/test/plain_netlist/``
