/* ----------------------------------------------------------------------------
   sneakpulse_dfxtp_4_tt_025C_1v80
   Generated file: written by flow/write_liberty.tcl with the sneakpulse
   Liberty writer. It must not be edited by hand.
   Tables from ngspice runs on the extracted netlist; conventions from the
   kit Liberty header sky130_fd_sc_hd__tt_025C_1v80.
   ---------------------------------------------------------------------------- */
library ("sneakpulse_dfxtp_4_tt_025C_1v80") {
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
  lu_table_template ("sneakpulse_pulse_10") {
    variable_1 : related_pin_transition;
  }

  cell ("sky130_fd_sc_hd__dfxtp_4") {
    area : 23.7728;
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
      capacitance : 0.00203722;
      rise_capacitance : 0.00203716;
      fall_capacitance : 0.00203728;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("sneakpulse_pulse_10") {
          index_1 ("0.01, 0.07125, 0.101875, 0.1161827763, 0.1325, 0.1838137644, 0.255, 0.5, 1, 1.5");
          values ("0.1756299, 0.1794246, 0.1846552, 0.193638, 0.2208333, 0.3063563, 0.425, 0.8333333, 1.666667, 2.5");
        }
        fall_constraint ("sneakpulse_pulse_10") {
          index_1 ("0.01, 0.07125, 0.101875, 0.1161827763, 0.1325, 0.1838137644, 0.255, 0.5, 1, 1.5");
          values ("0.2248996, 0.235634, 0.2468239, 0.2535631, 0.2625866, 0.3063563, 0.425, 0.8333333, 1.666667, 2.5");
        }
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0016944;
      rise_capacitance : 0.00169434;
      fall_capacitance : 0.00169445;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("sneakpulse_constraint_10x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.19375, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          values ("0.07261122, 0.09405654, 0.1123768, 0.1419862, 0.1608514, 0.1827675, 0.2065284, 0.2301351, 0.2430632, 0.2543778", \
                  "0.04856825, 0.07027236, 0.0888124, 0.118744, 0.1375084, 0.1581581, 0.1820263, 0.2053695, 0.218122, 0.2292216", \
                  "0.03265029, 0.05445693, 0.07282607, 0.1014393, 0.1194779, 0.1394862, 0.1615866, 0.1843539, 0.196642, 0.2073466", \
                  "0.02259169, 0.04432509, 0.06246474, 0.09022841, 0.1076778, 0.1269862, 0.1480433, 0.1697445, 0.1815331, 0.1917997", \
                  "0.01550185, 0.037162, 0.05507216, 0.08245497, 0.09947146, 0.1182362, 0.1388749, 0.1591976, 0.1707132, 0.1804716", \
                  "0.007240893, 0.02867321, 0.04635553, 0.07333473, 0.08989069, 0.1081981, 0.1281379, 0.1477729, 0.1581394, 0.1673738", \
                  "-0.0002012764, 0.020912, 0.03827529, 0.06487685, 0.0811317, 0.09901747, 0.1183539, 0.1374008, 0.1474607, 0.1557841", \
                  "-0.006448287, 0.01434139, 0.03138107, 0.0575809, 0.07364655, 0.09107987, 0.109917, 0.1282903, 0.1379607, 0.1459806", \
                  "-0.00943597, 0.01081794, 0.02747809, 0.0532984, 0.06922128, 0.08626715, 0.104587, 0.1223848, 0.1316213, 0.1392837", \
                  "-0.005780039, 0.0141223, 0.03027465, 0.05554809, 0.07124312, 0.08796996, 0.1056291, 0.1226814, 0.1314965, 0.1386428");
        }
        fall_constraint ("sneakpulse_constraint_11x10") {
          index_1 ("0.01, 0.03640054945, 0.1325, 0.1838137644, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.25, 1.5");
          index_2 ("0.01, 0.05049752469, 0.255, 0.3570714214, 0.5, 0.6123724357, 0.75, 1, 1.224744871, 1.5");
          values ("0.1097688, 0.1268673, 0.2221906, 0.2693273, 0.3310188, 0.3757253, 0.4264819, 0.5105388, 0.5793809, 0.6570902", \
                  "0.09969645, 0.1167977, 0.2122914, 0.2594133, 0.3208965, 0.3655118, 0.4161564, 0.5002384, 0.5690161, 0.6467387", \
                  "0.07137032, 0.08824737, 0.1838703, 0.2303365, 0.2909016, 0.3350112, 0.3850366, 0.4682342, 0.5365688, 0.6140042", \
                  "0.05890851, 0.07578556, 0.1710303, 0.2171906, 0.2774432, 0.3214247, 0.3714265, 0.4543896, 0.5227243, 0.6001597", \
                  "0.04453438, 0.06137333, 0.1563313, 0.2020227, 0.2618781, 0.3056989, 0.3555444, 0.4384295, 0.506686, 0.5841996", \
                  "0.02780433, 0.0447834, 0.1393473, 0.1846672, 0.2440024, 0.287592, 0.3371544, 0.4198116, 0.4880163, 0.5656403", \
                  "0.00906563, 0.02635719, 0.1206281, 0.1653497, 0.2242219, 0.2675783, 0.3170288, 0.399367, 0.4673619, 0.5449027", \
                  "-0.01176104, 0.00587926, 0.1002355, 0.1444368, 0.2027212, 0.2457376, 0.2947894, 0.3768821, 0.4447315, 0.5220942", \
                  "-0.03253832, -0.01467017, 0.07988355, 0.1237263, 0.1813679, 0.2240141, 0.2727686, 0.3543255, 0.4218912, 0.49908", \
                  "-0.04455124, -0.02664402, 0.06787064, 0.1114009, 0.16873, 0.2111418, 0.259701, 0.3409064, 0.4082398, 0.4852311", \
                  "-0.05281415, -0.03486787, 0.05945147, 0.1026692, 0.1596858, 0.2019414, 0.2503053, 0.3312372, 0.3983384, 0.4751323");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("sneakpulse_constraint_9x10") {
          index_1 ("0.01, 0.07125, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.5");
          index_2 ("0.01, 0.07125, 0.1325, 0.255, 0.3775, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          values ("-0.03233634, -0.05389884, -0.07186759, -0.09733634, -0.1153051, -0.1288988, -0.145466, -0.1600309, -0.1664882, -0.1702254", \
                  "-0.01510977, -0.03700919, -0.0545336, -0.07911368, -0.09658438, -0.1098363, -0.1261784, -0.1405973, -0.147073, -0.1510066", \
                  "-0.004133212, -0.02586173, -0.04321524, -0.06745352, -0.08454337, -0.09749259, -0.1134532, -0.1277262, -0.1340799, -0.1380379", \
                  "0.009226163, -0.01192618, -0.02901602, -0.05319571, -0.07003165, -0.08280509, -0.09844492, -0.1124527, -0.1188592, -0.1228816", \
                  "0.01632556, -0.004514285, -0.02136975, -0.04554944, -0.06230725, -0.07500257, -0.0905927, -0.1045433, -0.1108391, -0.1148941", \
                  "0.02289804, 0.002370694, -0.0142504, -0.03843009, -0.05522696, -0.06780509, -0.08334784, -0.09721835, -0.1035467, -0.1076472", \
                  "0.02788656, 0.007806712, -0.008523137, -0.03270282, -0.04953206, -0.06214255, -0.07762613, -0.09141297, -0.09780548, -0.1019847", \
                  "0.0294717, 0.00964748, -0.006270489, -0.03045018, -0.04732518, -0.05998143, -0.07538133, -0.08923844, -0.09563698, -0.09982358", \
                  "0.02323286, 0.003779734, -0.01176714, -0.03567339, -0.05266558, -0.06543902, -0.08098176, -0.09485228, -0.1012078, -0.1055155");
        }
        fall_constraint ("sneakpulse_constraint_10x9") {
          index_1 ("0.01, 0.03640054945, 0.1325, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          index_2 ("0.01, 0.05049752469, 0.255, 0.3570714214, 0.5, 0.7071067812, 1, 1.224744871, 1.5");
          values ("-0.03573193, -0.05277998, -0.1455757, -0.1867952, -0.2377632, -0.3023708, -0.3812916, -0.4351532, -0.4952106", \
                  "-0.02703622, -0.04392801, -0.136645, -0.1780218, -0.2292206, -0.2941287, -0.3736497, -0.4279801, -0.4885946", \
                  "-0.0006538089, -0.01738935, -0.108896, -0.1506427, -0.2027241, -0.2693303, -0.3516431, -0.4082983, -0.4721246", \
                  "0.02551807, 0.007818256, -0.08377881, -0.1254669, -0.1778413, -0.2452163, -0.3291822, -0.3873746, -0.4532574", \
                  "0.04201378, 0.02392335, -0.06797963, -0.1097264, -0.1622765, -0.2300262, -0.3145678, -0.3733071, -0.4399712", \
                  "0.06004932, 0.04172451, -0.05073193, -0.09218569, -0.1447944, -0.2128032, -0.2978541, -0.3570921, -0.4244293", \
                  "0.0791908, 0.06089515, -0.03188399, -0.07320525, -0.1256284, -0.1936853, -0.2794425, -0.3390097, -0.4069239", \
                  "0.09739625, 0.07923939, -0.01315062, -0.05436351, -0.1068225, -0.1745701, -0.2601946, -0.3205722, -0.3889574", \
                  "0.1064558, 0.08853327, -0.003310659, -0.04429239, -0.09667438, -0.1642619, -0.2496602, -0.3097016, -0.3789462", \
                  "0.1137276, 0.0958832, 0.004743194, -0.03595542, -0.08806931, -0.155539, -0.2405821, -0.3003855, -0.3691104");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.54658;
      max_transition : 1.446955;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.30242, 0.306129, 0.3161225, 0.3414126, 0.411257, 0.6284815, 1.321542", \
                  "0.3071537, 0.3108588, 0.3208554, 0.3461424, 0.4159994, 0.6332022, 1.326249", \
                  "0.3181074, 0.3218176, 0.3318138, 0.3571027, 0.4269523, 0.6441663, 1.337201", \
                  "0.3430571, 0.3467676, 0.3567636, 0.3820558, 0.4518862, 0.6690796, 1.362157", \
                  "0.3874184, 0.3911258, 0.4011226, 0.4264169, 0.496265, 0.7134726, 1.406477", \
                  "0.4474627, 0.4511802, 0.4611828, 0.4864695, 0.5563148, 0.7735286, 1.466512", \
                  "0.5156042, 0.5193218, 0.5293358, 0.5546467, 0.6244903, 0.841687, 1.534647");
        }
        cell_fall ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.3246402, 0.32821, 0.337523, 0.3581883, 0.4013087, 0.5038981, 0.8071995", \
                  "0.3293306, 0.3329012, 0.3422113, 0.3628521, 0.4059999, 0.5085803, 0.8118847", \
                  "0.3401926, 0.3437632, 0.3530718, 0.3737242, 0.416851, 0.5194363, 0.8227487", \
                  "0.3649852, 0.3685563, 0.3778649, 0.3985116, 0.4416441, 0.5442349, 0.8475418", \
                  "0.40837, 0.4119426, 0.4212558, 0.4419145, 0.4850304, 0.5876207, 0.8909244", \
                  "0.4661193, 0.4696908, 0.4789997, 0.4996656, 0.5427924, 0.6453785, 0.9486547", \
                  "0.5292652, 0.5328345, 0.5421515, 0.562799, 0.6059458, 0.7085338, 1.011825");
        }
        rise_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.02514259, 0.02785854, 0.03612996, 0.062626, 0.1542911, 0.4604717, 1.446955", \
                  "0.02514716, 0.02787266, 0.03613666, 0.06263563, 0.1542195, 0.4604415, 1.446879", \
                  "0.02519534, 0.02787436, 0.03612617, 0.06259734, 0.1542436, 0.4604802, 1.446748", \
                  "0.02519682, 0.02787694, 0.03613476, 0.06261595, 0.1542994, 0.4603408, 1.44678", \
                  "0.02514813, 0.02784795, 0.03613302, 0.06263395, 0.1542903, 0.4604752, 1.446788", \
                  "0.02521137, 0.02789673, 0.03616095, 0.06266435, 0.1543005, 0.4604644, 1.446777", \
                  "0.02523467, 0.02799309, 0.03621153, 0.06270173, 0.1543058, 0.46048, 1.446779");
        }
        fall_transition ("sneakpulse_delay_7x7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00160479, 0.00515068, 0.0165315, 0.053059, 0.170297, 0.54658");
          values ("0.02702401, 0.02906431, 0.03442453, 0.04761627, 0.08352953, 0.1979799, 0.5890108", \
                  "0.02703778, 0.02908309, 0.03442662, 0.04761251, 0.08353553, 0.1979306, 0.5889868", \
                  "0.02703997, 0.02904868, 0.0344178, 0.04760288, 0.08358799, 0.1979411, 0.5890127", \
                  "0.02703967, 0.02906744, 0.03442128, 0.04760358, 0.08357371, 0.1979004, 0.5890118", \
                  "0.0270397, 0.02905368, 0.03443504, 0.04761348, 0.08358332, 0.1979506, 0.5890308", \
                  "0.02701569, 0.02908287, 0.03442696, 0.04762516, 0.08356132, 0.1979489, 0.5890426", \
                  "0.02701987, 0.02907485, 0.03443502, 0.04762499, 0.0835724, 0.1979628, 0.5890104");
        }
      }
    }
  }
}
