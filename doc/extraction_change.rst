.. Generated file: written by flow/extraction_report.tcl, do not edit.
.. Results read from build/results/plain/tt and build/results/extracted/tt,
.. brought up to date by make extraction-report on commit 9e6f6ae.
.. Kit tables read from sky130_fd_sc_hd__tt_025C_1v80.lib for comparison.

What extraction changes at tt
=============================

1 Design
--------

Each cell is characterised on two netlists of the same layout. The extracted netlist is Magic's capacitance-only extraction of the kit layout and gives the library. The plain netlist is the kit's own SPICE, whose devices carry width and length only, with no diffusion areas and no wiring capacitance. The tables below give both at the same points, from the project's own ngspice runs, with the kit's table value (sky130_fd_sc_hd__tt_025C_1v80.lib) beside them for comparison.

The figures were read from the result files under ``build/results/plain/tt`` and ``build/results/extracted/tt`` (clock_to_q, setup_rise and setup_fall of dfxtp_4, dfxtp_1), brought up to date by ``make extraction-report`` on commit 9e6f6ae. A change is the extracted value less the plain one, in ps and in percent of the plain value. A figure against the kit is in percent of the kit's value.

2 Clock-to-Q
------------

The following table gives the clock-to-Q delays of dfxtp_4 at the first, middle and last slew and load of the kit's grid.

.. list-table::
   :header-rows: 1

   * - Table
     - Slew (ns)
     - Load (pF)
     - Plain (ns)
     - Extracted (ns)
     - Change (ps)
     - Change (%)
     - Kit (ns)
     - Plain against kit (%)
     - Extracted against kit (%)
   * - cell_rise
     - 0.01
     - 0.0005
     - 0.1992
     - 0.3024
     - +103.20
     - +51.8
     - 0.3037
     - -34.4
     - -0.4
   * - cell_rise
     - 0.01
     - 0.0165315
     - 0.2377
     - 0.3414
     - +103.68
     - +43.6
     - 0.3451
     - -31.1
     - -1.1
   * - cell_rise
     - 0.01
     - 0.54658
     - 1.2165
     - 1.3215
     - +105.05
     - +8.6
     - 1.3663
     - -11.0
     - -3.3
   * - cell_rise
     - 0.122474
     - 0.0005
     - 0.2351
     - 0.3431
     - +107.93
     - +45.9
     - 0.3450
     - -31.8
     - -0.6
   * - cell_rise
     - 0.122474
     - 0.0165315
     - 0.2736
     - 0.3821
     - +108.41
     - +39.6
     - 0.3864
     - -29.2
     - -1.1
   * - cell_rise
     - 0.122474
     - 0.54658
     - 1.2524
     - 1.3622
     - +109.75
     - +8.8
     - 1.4077
     - -11.0
     - -3.2
   * - cell_rise
     - 1.5
     - 0.0005
     - 0.3179
     - 0.5156
     - +197.70
     - +62.2
     - 0.5476
     - -41.9
     - -5.8
   * - cell_rise
     - 1.5
     - 0.0165315
     - 0.3564
     - 0.5546
     - +198.20
     - +55.6
     - 0.5890
     - -39.5
     - -5.8
   * - cell_rise
     - 1.5
     - 0.54658
     - 1.3352
     - 1.5346
     - +199.42
     - +14.9
     - 1.6055
     - -16.8
     - -4.4
   * - cell_fall
     - 0.01
     - 0.0005
     - 0.1964
     - 0.3246
     - +128.25
     - +65.3
     - 0.3050
     - -35.6
     - +6.5
   * - cell_fall
     - 0.01
     - 0.0165315
     - 0.2295
     - 0.3582
     - +128.73
     - +56.1
     - 0.3387
     - -32.2
     - +5.8
   * - cell_fall
     - 0.01
     - 0.54658
     - 0.6713
     - 0.8072
     - +135.94
     - +20.3
     - 0.8120
     - -17.3
     - -0.6
   * - cell_fall
     - 0.122474
     - 0.0005
     - 0.2315
     - 0.3650
     - +133.44
     - +57.6
     - 0.3465
     - -33.2
     - +5.3
   * - cell_fall
     - 0.122474
     - 0.0165315
     - 0.2646
     - 0.3985
     - +133.91
     - +50.6
     - 0.3803
     - -30.4
     - +4.8
   * - cell_fall
     - 0.122474
     - 0.54658
     - 0.7064
     - 0.8475
     - +141.14
     - +20.0
     - 0.8549
     - -17.4
     - -0.9
   * - cell_fall
     - 1.5
     - 0.0005
     - 0.3004
     - 0.5293
     - +228.90
     - +76.2
     - 0.5352
     - -43.9
     - -1.1
   * - cell_fall
     - 1.5
     - 0.0165315
     - 0.3334
     - 0.5628
     - +229.38
     - +68.8
     - 0.5690
     - -41.4
     - -1.1
   * - cell_fall
     - 1.5
     - 0.54658
     - 0.7752
     - 1.0118
     - +236.60
     - +30.5
     - 1.0424
     - -25.6
     - -2.9

The following table gives the clock-to-Q delays of dfxtp_1 at the first, middle and last slew and load of the kit's grid.

.. list-table::
   :header-rows: 1

   * - Table
     - Slew (ns)
     - Load (pF)
     - Plain (ns)
     - Extracted (ns)
     - Change (ps)
     - Change (%)
     - Kit (ns)
     - Plain against kit (%)
     - Extracted against kit (%)
   * - cell_rise
     - 0.01
     - 0.0005
     - 0.1680
     - 0.2719
     - +103.89
     - +61.8
     - 0.2692
     - -37.6
     - +1.0
   * - cell_rise
     - 0.01
     - 0.00900162
     - 0.2348
     - 0.3386
     - +103.81
     - +44.2
     - 0.3280
     - -28.4
     - +3.2
   * - cell_rise
     - 0.01
     - 0.162058
     - 1.3629
     - 1.4675
     - +104.68
     - +7.7
     - 1.3109
     - +4.0
     - +11.9
   * - cell_rise
     - 0.122474
     - 0.0005
     - 0.2039
     - 0.3129
     - +108.98
     - +53.4
     - 0.3109
     - -34.4
     - +0.6
   * - cell_rise
     - 0.122474
     - 0.00900162
     - 0.2707
     - 0.3796
     - +108.91
     - +40.2
     - 0.3697
     - -26.8
     - +2.7
   * - cell_rise
     - 0.122474
     - 0.162058
     - 1.3988
     - 1.5085
     - +109.75
     - +7.8
     - 1.3506
     - +3.6
     - +11.7
   * - cell_rise
     - 1.5
     - 0.0005
     - 0.2866
     - 0.4940
     - +207.37
     - +72.4
     - 0.5228
     - -45.2
     - -5.5
   * - cell_rise
     - 1.5
     - 0.00900162
     - 0.3534
     - 0.5607
     - +207.34
     - +58.7
     - 0.5816
     - -39.2
     - -3.6
   * - cell_rise
     - 1.5
     - 0.162058
     - 1.4815
     - 1.6896
     - +208.08
     - +14.0
     - 1.5599
     - -5.0
     - +8.3
   * - cell_fall
     - 0.01
     - 0.0005
     - 0.1501
     - 0.2870
     - +136.88
     - +91.2
     - 0.2652
     - -43.4
     - +8.2
   * - cell_fall
     - 0.01
     - 0.00900162
     - 0.1872
     - 0.3260
     - +138.80
     - +74.2
     - 0.3041
     - -38.4
     - +7.2
   * - cell_fall
     - 0.01
     - 0.162058
     - 0.6802
     - 0.8208
     - +140.61
     - +20.7
     - 0.8185
     - -16.9
     - +0.3
   * - cell_fall
     - 0.122474
     - 0.0005
     - 0.1852
     - 0.3273
     - +142.05
     - +76.7
     - 0.3067
     - -39.6
     - +6.7
   * - cell_fall
     - 0.122474
     - 0.00900162
     - 0.2223
     - 0.3663
     - +143.97
     - +64.8
     - 0.3455
     - -35.7
     - +6.0
   * - cell_fall
     - 0.122474
     - 0.162058
     - 0.7153
     - 0.8611
     - +145.77
     - +20.4
     - 0.8597
     - -16.8
     - +0.2
   * - cell_fall
     - 1.5
     - 0.0005
     - 0.2540
     - 0.4992
     - +245.16
     - +96.5
     - 0.5034
     - -49.5
     - -0.8
   * - cell_fall
     - 1.5
     - 0.00900162
     - 0.2911
     - 0.5382
     - +247.08
     - +84.9
     - 0.5422
     - -46.3
     - -0.7
   * - cell_fall
     - 1.5
     - 0.162058
     - 0.7841
     - 1.0330
     - +248.89
     - +31.7
     - 1.0554
     - -25.7
     - -2.1

3 Setup
-------

The following table gives the setup time of D to the rising CLK edge of dfxtp_4, for a rising and a falling D, at three pairs of equal CLK and D slews.

.. list-table::
   :header-rows: 1

   * - Edge
     - CLK slew (ns)
     - D slew (ns)
     - Plain (ns)
     - Extracted (ns)
     - Change (ps)
     - Change (%)
     - Kit (ns)
     - Plain against kit (%)
     - Extracted against kit (%)
   * - rising D
     - 0.01
     - 0.01
     - 0.0344
     - 0.0726
     - +38.20
     - +111.0
     - 0.0569
     - -39.6
     - +27.5
   * - rising D
     - 0.5
     - 0.5
     - 0.0759
     - 0.0990
     - +23.12
     - +30.5
     - 0.0887
     - -14.4
     - +11.7
   * - rising D
     - 1.5
     - 1.5
     - 0.1143
     - 0.1386
     - +24.33
     - +21.3
     - 0.1167
     - -2.1
     - +18.8
   * - falling D
     - 0.01
     - 0.01
     - 0.0813
     - 0.1098
     - +28.45
     - +35.0
     - 0.1045
     - -22.2
     - +5.0
   * - falling D
     - 0.5
     - 0.5
     - 0.2151
     - 0.2242
     - +9.15
     - +4.3
     - 0.2022
     - +6.4
     - +10.9
   * - falling D
     - 1.5
     - 1.5
     - 0.4676
     - 0.4751
     - +7.50
     - +1.6
     - 0.4061
     - +15.2
     - +17.0

The following table gives the setup time of D to the rising CLK edge of dfxtp_1, for a rising and a falling D, at three pairs of equal CLK and D slews.

.. list-table::
   :header-rows: 1

   * - Edge
     - CLK slew (ns)
     - D slew (ns)
     - Plain (ns)
     - Extracted (ns)
     - Change (ps)
     - Change (%)
     - Kit (ns)
     - Plain against kit (%)
     - Extracted against kit (%)
   * - rising D
     - 0.01
     - 0.01
     - 0.0358
     - 0.0729
     - +37.07
     - +103.6
     - 0.0508
     - -29.6
     - +43.4
   * - rising D
     - 0.5
     - 0.5
     - 0.0762
     - 0.0983
     - +22.15
     - +29.1
     - 0.0838
     - -9.1
     - +17.4
   * - rising D
     - 1.5
     - 1.5
     - 0.1145
     - 0.1356
     - +21.11
     - +18.4
     - 0.1106
     - +3.4
     - +22.5
   * - falling D
     - 0.01
     - 0.01
     - 0.0831
     - 0.1136
     - +30.51
     - +36.7
     - 0.1033
     - -19.6
     - +10.0
   * - falling D
     - 0.5
     - 0.5
     - 0.2163
     - 0.2246
     - +8.33
     - +3.8
     - 0.1998
     - +8.3
     - +12.5
   * - falling D
     - 1.5
     - 1.5
     - 0.4694
     - 0.4755
     - +6.05
     - +1.3
     - 0.4036
     - +16.3
     - +17.8

