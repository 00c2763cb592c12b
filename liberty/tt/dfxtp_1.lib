/* ----------------------------------------------------------------------------
   sneakpulse_dfxtp_1_tt_025C_1v80
   Generated file: written by flow/write_liberty.tcl with the sneakpulse
   Liberty writer. It must not be edited by hand.
   Tables from ngspice runs on the extracted netlist; conventions from the
   kit Liberty header sky130_fd_sc_hd__tt_025C_1v80.
   ---------------------------------------------------------------------------- */
library ("sneakpulse_dfxtp_1_tt_025C_1v80") {
  technology ("cmos");
  delay_model : "table_lookup";

  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "tt_025C_1v80";

  voltage_map ("VSS", 0);
  voltage_map ("KAPWR", 1.8);
  voltage_map ("LOWLVPWR", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPWRIN", 1.8);

  lu_table_template ("sneakpulse_delay_7x7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template ("sneakpulse_constraint_9x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template ("sneakpulse_constraint_10x9") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template ("sneakpulse_constraint_10x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template ("sneakpulse_constraint_11x10") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  lu_table_template ("sneakpulse_pulse_9") {
    variable_1 : related_pin_transition;
  }

  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.00203734;
      rise_capacitance : 0.00203742;
      fall_capacitance : 0.00203725;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("sneakpulse_pulse_9") {
          index_1 ("0.01, 0.07125, 0.101875, 0.1325, 0.1838137644, 0.255, 0.5, 1, 1.5");
          values ("0.1614092, 0.1695617, 0.178135, 0.2208333, 0.3063563, 0.425, 0.8333333, 1.666667, 2.5");
        }
        fall_constraint ("sneakpulse_pulse_9") {
          index_1 ("0.01, 0.07125, 0.101875, 0.1325, 0.1838137644, 0.255, 0.5, 1, 1.5");
          values ("0.2343251, 0.2451837, 0.2561938, 0.2716414, 0.3063563, 0.425, 0.8333333, 1.666667, 2.5");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.00182949;
      rise_capacitance : 0.00182952;
      fall_capacitance : 0.00182947;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("sneakpulse_constraint_10x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          values ("0.07286425, 0.09430956, 0.1126299, 0.142708, 0.161443, 0.1831768, 0.2067572, 0.2302973, 0.2431415, 0.2545272", \
                  "0.04903613, 0.07059374, 0.08910448, 0.1189385, 0.1378493, 0.1587041, 0.1820455, 0.2052582, 0.2179093, 0.2290584", \
                  "0.033333, 0.05508105, 0.07323534, 0.1015752, 0.119503, 0.1395439, 0.1615526, 0.1838129, 0.1959118, 0.2065584", \
                  "0.023333, 0.04499804, 0.06291308, 0.09046191, 0.1076411, 0.12679, 0.147851, 0.1690082, 0.1805628, 0.1905428", \
                  "0.01630175, 0.03780566, 0.05555956, 0.08262988, 0.09937295, 0.1179424, 0.1383682, 0.1585785, 0.1695809, 0.1790584", \
                  "0.00794315, 0.02931362, 0.04677783, 0.07341199, 0.08974554, 0.1077415, 0.1274471, 0.1467828, 0.1570486, 0.1657979", \
                  "0.00036425, 0.02136034, 0.03860644, 0.06481738, 0.08081184, 0.098333, 0.1174052, 0.1360785, 0.145844, 0.1539803", \
                  "-0.006048525, 0.01460108, 0.03150069, 0.05735566, 0.07306932, 0.09019727, 0.1086653, 0.1266271, 0.136052, 0.1437712", \
                  "-0.009270635, 0.01098327, 0.02748718, 0.05283874, 0.06839056, 0.08510436, 0.1030953, 0.120428, 0.1293779, 0.1366892", \
                  "-0.005858645, 0.01388745, 0.02988354, 0.05468823, 0.07002524, 0.08625073, 0.1036134, 0.1202463, 0.1286966, 0.1355699");
        }
        fall_constraint ("sneakpulse_constraint_11x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.1838137644, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.25, 1.5");
          index_2 ("0.01, 0.05049752469, 0.255, 0.3570714214, 0.5, 0.7071067812, 0.8408964153, 1, 1.224744871, 1.5");
          values ("0.1136295, 0.1304691, 0.2249576, 0.2729796, 0.3353482, 0.4168099, 0.4646989, 0.5180571, 0.587962, 0.6666253", \
                  "0.09220368, 0.1091304, 0.2047916, 0.2514562, 0.3134734, 0.3943466, 0.441873, 0.4949711, 0.5646623, 0.6433245", \
                  "0.07437165, 0.09107308, 0.1867545, 0.2334191, 0.2944498, 0.3750082, 0.4223216, 0.4751664, 0.5446438, 0.623305", \
                  "0.0613797, 0.07808113, 0.1734233, 0.2198504, 0.2807248, 0.3608958, 0.4082161, 0.460898, 0.5304553, 0.6092319", \
                  "0.04605133, 0.06282507, 0.1579263, 0.2039628, 0.2644888, 0.3443626, 0.3915784, 0.4443071, 0.5138644, 0.5927972", \
                  "0.02821464, 0.04507189, 0.1398878, 0.185658, 0.2456236, 0.325217, 0.3722249, 0.4248755, 0.4944532, 0.5734112", \
                  "0.007926333, 0.02517421, 0.1198795, 0.1650892, 0.2246451, 0.3038772, 0.350807, 0.4032914, 0.4726574, 0.5517034", \
                  "-0.01486792, 0.002712797, 0.09771346, 0.1424434, 0.2013899, 0.2801899, 0.3268351, 0.3792273, 0.448512, 0.5274585", \
                  "-0.03823916, -0.0203736, 0.07504209, 0.1194707, 0.1779327, 0.2561214, 0.3025462, 0.354626, 0.4236328, 0.5024129", \
                  "-0.05225941, -0.03435479, 0.06117809, 0.1053723, 0.1635609, 0.2414679, 0.2877252, 0.3395901, 0.4083823, 0.4869864", \
                  "-0.06237341, -0.04442972, 0.05090784, 0.09486768, 0.1529391, 0.2305643, 0.2766542, 0.3284605, 0.397038, 0.4754662");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("sneakpulse_constraint_9x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          values ("-0.03151595, -0.05290267, -0.07069563, -0.09550032, -0.1104793, -0.1262034, -0.1421412, -0.155816, -0.1616606, -0.1646473", \
                  "-0.01426985, -0.03595931, -0.05327376, -0.07735579, -0.09180421, -0.1071605, -0.1228974, -0.1365387, -0.1424807, -0.1457606", \
                  "-0.00311751, -0.02460188, -0.04171126, -0.06546126, -0.07966557, -0.09468001, -0.1100598, -0.1235113, -0.1294104, -0.1328114", \
                  "0.01059343, -0.01044173, -0.02725813, -0.05089095, -0.06493251, -0.07971907, -0.09474848, -0.1080816, -0.1139025, -0.1173817", \
                  "0.01779585, -0.002926807, -0.01950884, -0.04307051, -0.05703395, -0.07174456, -0.08672004, -0.09989881, -0.105749, -0.1093421", \
                  "0.02449968, 0.004109053, -0.01221907, -0.03581282, -0.0497242, -0.06432845, -0.07922841, -0.09237851, -0.09826965, -0.1018348", \
                  "0.02963501, 0.009652817, -0.006423127, -0.02995216, -0.04386353, -0.05846778, -0.07327622, -0.08640736, -0.09224947, -0.09592839", \
                  "0.03123915, 0.01162978, -0.004073345, -0.02751085, -0.04142222, -0.05602647, -0.07089408, -0.08399841, -0.08988166, -0.09361097", \
                  "0.02508801, 0.005849725, -0.009482306, -0.03280262, -0.04674654, -0.06139637, -0.07626397, -0.08936831, -0.09528667, -0.099059");
        }
        fall_constraint ("sneakpulse_constraint_10x9") {
          index_1 ("0.01, 0.03640054945, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          index_2 ("0.01, 0.05049752469, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          values ("-0.0335265, -0.05045479, -0.1435265, -0.1852667, -0.236964, -0.3026094, -0.382809, -0.4375443, -0.4984978", \
                  "-0.02488236, -0.04165441, -0.1346063, -0.176474, -0.2283925, -0.2943598, -0.3751118, -0.4302377, -0.4919094", \
                  "0.001981317, -0.0147126, -0.1063781, -0.1485837, -0.2014952, -0.2692496, -0.352809, -0.4103905, -0.4751775", \
                  "0.02983288, 0.01207776, -0.08001087, -0.1223174, -0.1755577, -0.2440998, -0.3295278, -0.388621, -0.4556072", \
                  "0.04761101, 0.02938714, -0.06334592, -0.1055819, -0.1591141, -0.2280984, -0.3141973, -0.3739156, -0.4417611", \
                  "0.06725475, 0.04879651, -0.04469837, -0.08683564, -0.1404015, -0.2098173, -0.2964809, -0.3568384, -0.4253728", \
                  "0.08841354, 0.06999161, -0.02397597, -0.06615369, -0.1197762, -0.189124, -0.276629, -0.3373387, -0.4064783", \
                  "0.1090947, 0.09088614, -0.002780322, -0.04493712, -0.09871782, -0.1679695, -0.2553441, -0.3169815, -0.386736", \
                  "0.1199007, 0.1019265, 0.008876383, -0.03318589, -0.08697155, -0.1562432, -0.2434574, -0.3046489, -0.3752628", \
                  "0.1291377, 0.1112417, 0.01898148, -0.02279123, -0.07640915, -0.1456877, -0.2327229, -0.293716, -0.3637242");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.162058;
      max_transition : 1.715361;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2719066, 0.279124, 0.296252, 0.3386299, 0.4473802, 0.7296191, 1.467539", \
                  "0.2766516, 0.2838698, 0.3009982, 0.3433869, 0.4521183, 0.7343734, 1.472284", \
                  "0.2876788, 0.2948956, 0.3120226, 0.3543988, 0.4631532, 0.7453827, 1.483303", \
                  "0.3129167, 0.3201365, 0.3372655, 0.3796409, 0.4883796, 0.7706215, 1.508519", \
                  "0.3585341, 0.3657526, 0.3828773, 0.4252564, 0.5339951, 0.8162128, 1.554107", \
                  "0.4211833, 0.4284106, 0.4455385, 0.4879145, 0.5966374, 0.8788578, 1.616742", \
                  "0.4939975, 0.5012331, 0.5183729, 0.5607453, 0.6694533, 0.951694, 1.689557");
        }
        cell_fall ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.2869879, 0.2922809, 0.3033719, 0.3259707, 0.3755885, 0.4988857, 0.8207699", \
                  "0.2916865, 0.2969805, 0.3080732, 0.330664, 0.3802885, 0.5035814, 0.8254674", \
                  "0.3025347, 0.3078328, 0.3189265, 0.3415178, 0.3911399, 0.514463, 0.8363295", \
                  "0.3272948, 0.3325889, 0.343683, 0.3662759, 0.4158989, 0.5392115, 0.8610707", \
                  "0.3715924, 0.3768827, 0.3879729, 0.4105682, 0.460194, 0.5834914, 0.9053616", \
                  "0.4315858, 0.4368828, 0.4479845, 0.4705722, 0.5201977, 0.6434854, 0.9653734", \
                  "0.4991686, 0.5044662, 0.5155661, 0.5381637, 0.5877899, 0.7110813, 1.03295");
        }
        rise_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.02560231, 0.03314177, 0.05385772, 0.1110277, 0.2635568, 0.6642221, 1.715361", \
                  "0.02559422, 0.03315102, 0.0538423, 0.1110187, 0.2635216, 0.6641438, 1.715342", \
                  "0.02556897, 0.03315927, 0.05386388, 0.1109593, 0.2634704, 0.664224, 1.715292", \
                  "0.0255728, 0.03316205, 0.05383873, 0.1109628, 0.2635441, 0.6642315, 1.715143", \
                  "0.02561552, 0.0331727, 0.05386596, 0.1109437, 0.263517, 0.6642315, 1.715169", \
                  "0.02564007, 0.03320363, 0.05389417, 0.1109209, 0.263669, 0.6641787, 1.715175", \
                  "0.02572883, 0.03330157, 0.05394841, 0.1110458, 0.2636276, 0.6641231, 1.715179");
        }
        fall_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.01824866, 0.02195339, 0.03077664, 0.05251544, 0.1103039, 0.2694468, 0.6922597", \
                  "0.01824901, 0.02195489, 0.03075911, 0.05252767, 0.1103466, 0.2694488, 0.6922559", \
                  "0.01825794, 0.02195545, 0.03074434, 0.05251428, 0.1103277, 0.2693862, 0.6921733", \
                  "0.01826081, 0.02195199, 0.03077738, 0.05250703, 0.1103584, 0.2694248, 0.6922597", \
                  "0.01825443, 0.02194725, 0.03077455, 0.05254316, 0.1103308, 0.2694366, 0.6922592", \
                  "0.01825997, 0.02195461, 0.03076098, 0.05253601, 0.1102933, 0.2694495, 0.6922036", \
                  "0.01827486, 0.0219674, 0.0307931, 0.05253059, 0.1103344, 0.2694394, 0.6922409");
        }
      }
    }
  }
}
