library (whetra_asd_typ_1p50V_25C) {
  comment : "Whetra dual-rail ASD standard cells, IHP SG13G2; ngspice NLDM characterisation (asdlib.char)";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.003;
  default_input_pin_cap : 0.003;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.05000;
  default_max_transition : 0.60000;
  default_max_fanout : 8;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.5;
  voltage_map (VDD, 1.5);
  voltage_map (VSS, 0);
  operating_conditions (whetra_asd_typ_1p50V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  default_operating_conditions : whetra_asd_typ_1p50V_25C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
    index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
  }
  cell (asdc_and2_1) {
    area : 16.3296;
    cell_leakage_power : 318.295;
    leakage_power () {
      value : 245.221;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 269.819;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 293.480;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 359.869;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 423.085;
      when : "!A_T&!A_F&!B_T&!B_F";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003293;
      rise_capacitance : 0.003316;
      fall_capacitance : 0.003270;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003440;
      rise_capacitance : 0.003432;
      fall_capacitance : 0.003448;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003531;
      rise_capacitance : 0.003523;
      fall_capacitance : 0.003539;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003680;
      rise_capacitance : 0.003671;
      fall_capacitance : 0.003688;
      max_transition : 0.60000;
    }
    pin (Y_T) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_T & B_T)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03834, 0.04687, 0.06202, 0.09884, 0.15999", \
            "0.04595, 0.05464, 0.06993, 0.10679, 0.16796", \
            "0.05575, 0.06513, 0.08083, 0.11795, 0.17917", \
            "0.06103, 0.07240, 0.08943, 0.12688, 0.18825", \
            "0.04913, 0.06337, 0.08336, 0.12226, 0.18380" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01313, 0.02328, 0.04440, 0.09862, 0.18960", \
            "0.01369, 0.02362, 0.04454, 0.09861, 0.18960", \
            "0.01619, 0.02551, 0.04552, 0.09900, 0.18968", \
            "0.02180, 0.03068, 0.04879, 0.09999, 0.19021", \
            "0.02962, 0.03948, 0.05597, 0.10353, 0.19182" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08928, 0.10297, 0.12466, 0.17217, 0.24848", \
            "0.10052, 0.11416, 0.13586, 0.18339, 0.25974", \
            "0.13004, 0.14358, 0.16518, 0.21277, 0.28916", \
            "0.19354, 0.20838, 0.23085, 0.27888, 0.35532", \
            "0.27259, 0.28900, 0.31315, 0.36216, 0.43879" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02396, 0.03516, 0.05751, 0.11633, 0.21822", \
            "0.02398, 0.03528, 0.05754, 0.11634, 0.21822", \
            "0.02406, 0.03537, 0.05761, 0.11657, 0.21818", \
            "0.02942, 0.04001, 0.06113, 0.11803, 0.21886", \
            "0.03574, 0.04678, 0.06662, 0.12125, 0.22064" \
          );
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03501, 0.04358, 0.05883, 0.09579, 0.15703", \
            "0.04323, 0.05202, 0.06741, 0.10440, 0.16567", \
            "0.05211, 0.06141, 0.07718, 0.11472, 0.17597", \
            "0.05633, 0.06751, 0.08408, 0.12136, 0.18296", \
            "0.04492, 0.05875, 0.07790, 0.11593, 0.17742" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01324, 0.02327, 0.04440, 0.09862, 0.18960", \
            "0.01416, 0.02395, 0.04463, 0.09861, 0.18960", \
            "0.01681, 0.02589, 0.04601, 0.09945, 0.18986", \
            "0.02328, 0.03126, 0.04874, 0.10056, 0.19100", \
            "0.03080, 0.03988, 0.05550, 0.10328, 0.19231" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.07301, 0.08622, 0.10748, 0.15460, 0.23073", \
            "0.08437, 0.09752, 0.11871, 0.16583, 0.24200", \
            "0.11286, 0.12598, 0.14713, 0.19426, 0.27047", \
            "0.16786, 0.18255, 0.20508, 0.25310, 0.32930", \
            "0.23815, 0.25438, 0.27864, 0.32764, 0.40420" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02187, 0.03323, 0.05594, 0.11524, 0.21756", \
            "0.02182, 0.03332, 0.05599, 0.11527, 0.21752", \
            "0.02276, 0.03400, 0.05633, 0.11555, 0.21750", \
            "0.02913, 0.04021, 0.06100, 0.11784, 0.21839", \
            "0.03524, 0.04676, 0.06699, 0.12129, 0.22072" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_F) | (B_F)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02999, 0.03780, 0.05265, 0.08945, 0.15062", \
            "0.03848, 0.04639, 0.06137, 0.09823, 0.15942", \
            "0.04742, 0.05583, 0.07090, 0.10787, 0.16909", \
            "0.05012, 0.06039, 0.07614, 0.11299, 0.17426", \
            "0.03482, 0.04772, 0.06585, 0.10313, 0.16434" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01251, 0.02293, 0.04458, 0.09914, 0.19016", \
            "0.01328, 0.02343, 0.04471, 0.09916, 0.19017", \
            "0.01612, 0.02504, 0.04534, 0.09945, 0.19029", \
            "0.02235, 0.03006, 0.04786, 0.10029, 0.19078", \
            "0.02994, 0.03851, 0.05417, 0.10256, 0.19207" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12766, 0.14409, 0.16970, 0.22158, 0.29962", \
            "0.13490, 0.15123, 0.17676, 0.22865, 0.30667", \
            "0.15418, 0.17051, 0.19599, 0.24783, 0.32590", \
            "0.20475, 0.22177, 0.24815, 0.30079, 0.37904", \
            "0.27738, 0.29531, 0.32287, 0.37712, 0.45664" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03426, 0.04705, 0.07004, 0.12694, 0.22561", \
            "0.03389, 0.04682, 0.07011, 0.12701, 0.22558", \
            "0.03396, 0.04694, 0.07021, 0.12708, 0.22555", \
            "0.03780, 0.05081, 0.07356, 0.12915, 0.22638", \
            "0.04224, 0.05537, 0.07820, 0.13343, 0.23003" \
          );
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02944, 0.03728, 0.05220, 0.08906, 0.15026", \
            "0.03756, 0.04551, 0.06054, 0.09742, 0.15864", \
            "0.04552, 0.05395, 0.06905, 0.10612, 0.16737", \
            "0.04594, 0.05634, 0.07219, 0.10907, 0.17039", \
            "0.02641, 0.03956, 0.05802, 0.09546, 0.15674" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01238, 0.02283, 0.04451, 0.09910, 0.19014", \
            "0.01319, 0.02330, 0.04466, 0.09914, 0.19013", \
            "0.01605, 0.02504, 0.04544, 0.09948, 0.19026", \
            "0.02258, 0.03040, 0.04803, 0.10037, 0.19083", \
            "0.03049, 0.03917, 0.05471, 0.10277, 0.19212" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12343, 0.13979, 0.16538, 0.21730, 0.29543", \
            "0.13212, 0.14845, 0.17398, 0.22592, 0.30402", \
            "0.15879, 0.17514, 0.20064, 0.25251, 0.33066", \
            "0.22398, 0.24096, 0.26713, 0.31937, 0.39755", \
            "0.30880, 0.32691, 0.35449, 0.40851, 0.48799" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03405, 0.04690, 0.06995, 0.12691, 0.22556", \
            "0.03388, 0.04676, 0.06997, 0.12696, 0.22559", \
            "0.03401, 0.04684, 0.07011, 0.12705, 0.22552", \
            "0.03857, 0.05108, 0.07323, 0.12867, 0.22620", \
            "0.04497, 0.05765, 0.07952, 0.13399, 0.23014" \
          );
        }
      }
    }
  }
  cell (asdc_buf_1) {
    area : 12.7008;
    cell_leakage_power : 317.065;
    leakage_power () {
      value : 281.407;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 281.412;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 388.377;
      when : "!A_T&!A_F";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003325;
      rise_capacitance : 0.003320;
      fall_capacitance : 0.003329;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003411;
      rise_capacitance : 0.003406;
      fall_capacitance : 0.003415;
      max_transition : 0.60000;
    }
    pin (Y_T) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_T)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02730, 0.03508, 0.04993, 0.08669, 0.14783", \
            "0.03465, 0.04258, 0.05761, 0.09440, 0.15557", \
            "0.04168, 0.05011, 0.06513, 0.10206, 0.16326", \
            "0.04192, 0.05231, 0.06801, 0.10479, 0.16601", \
            "0.02511, 0.03814, 0.05621, 0.09343, 0.15469" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01131, 0.02181, 0.04352, 0.09810, 0.18910", \
            "0.01223, 0.02222, 0.04368, 0.09813, 0.18910", \
            "0.01498, 0.02388, 0.04423, 0.09841, 0.18923", \
            "0.02117, 0.02901, 0.04687, 0.09923, 0.18975", \
            "0.02868, 0.03728, 0.05288, 0.10161, 0.19119" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.06917, 0.08198, 0.10284, 0.14956, 0.22553", \
            "0.08117, 0.09396, 0.11477, 0.16153, 0.23755", \
            "0.10974, 0.12259, 0.14340, 0.19022, 0.26631", \
            "0.16418, 0.17853, 0.20067, 0.24831, 0.32442", \
            "0.23472, 0.25064, 0.27438, 0.32284, 0.39920" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02119, 0.03266, 0.05546, 0.11500, 0.21745", \
            "0.02134, 0.03273, 0.05546, 0.11499, 0.21742", \
            "0.02252, 0.03350, 0.05587, 0.11530, 0.21743", \
            "0.02848, 0.03949, 0.06037, 0.11752, 0.21831", \
            "0.03474, 0.04598, 0.06586, 0.12062, 0.22022" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_F)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02741, 0.03513, 0.04998, 0.08673, 0.14788", \
            "0.03458, 0.04244, 0.05743, 0.09423, 0.15541", \
            "0.04138, 0.04967, 0.06465, 0.10159, 0.16279", \
            "0.04129, 0.05141, 0.06697, 0.10374, 0.16497", \
            "0.02414, 0.03680, 0.05460, 0.09175, 0.15304" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01185, 0.02241, 0.04413, 0.09871, 0.18976", \
            "0.01264, 0.02295, 0.04430, 0.09875, 0.18977", \
            "0.01550, 0.02442, 0.04489, 0.09905, 0.18990", \
            "0.02164, 0.02938, 0.04739, 0.09976, 0.19040", \
            "0.02931, 0.03757, 0.05324, 0.10213, 0.19182" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.06848, 0.08096, 0.10156, 0.14814, 0.22409", \
            "0.08057, 0.09307, 0.11362, 0.16023, 0.23622", \
            "0.10896, 0.12150, 0.14209, 0.18879, 0.26483", \
            "0.16278, 0.17678, 0.19861, 0.24606, 0.32217", \
            "0.23297, 0.24841, 0.27175, 0.31991, 0.39621" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02155, 0.03295, 0.05582, 0.11555, 0.21818", \
            "0.02185, 0.03305, 0.05582, 0.11555, 0.21814", \
            "0.02327, 0.03397, 0.05623, 0.11586, 0.21811", \
            "0.02914, 0.03988, 0.06062, 0.11807, 0.21898", \
            "0.03520, 0.04617, 0.06607, 0.12096, 0.22087" \
          );
        }
      }
    }
  }
  cell (asdc_buf_2) {
    area : 14.5152;
    cell_leakage_power : 547.485;
    leakage_power () {
      value : 484.355;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 484.356;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 673.745;
      when : "!A_T&!A_F";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003323;
      rise_capacitance : 0.003315;
      fall_capacitance : 0.003331;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003324;
      rise_capacitance : 0.003316;
      fall_capacitance : 0.003331;
      max_transition : 0.60000;
    }
    pin (Y_T) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_T)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02877, 0.03324, 0.04115, 0.05981, 0.09049", \
            "0.03797, 0.04259, 0.05056, 0.06928, 0.09998", \
            "0.04825, 0.05364, 0.06204, 0.08082, 0.11160", \
            "0.05405, 0.06104, 0.07119, 0.09066, 0.12111", \
            "0.04398, 0.05248, 0.06509, 0.08727, 0.11794" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00930, 0.01436, 0.02472, 0.05172, 0.09716", \
            "0.01062, 0.01520, 0.02513, 0.05179, 0.09717", \
            "0.01424, 0.01826, 0.02709, 0.05267, 0.09757", \
            "0.02129, 0.02562, 0.03332, 0.05547, 0.09863", \
            "0.03012, 0.03497, 0.04328, 0.06252, 0.10200" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08506, 0.09381, 0.10766, 0.13520, 0.17536", \
            "0.09656, 0.10526, 0.11909, 0.14662, 0.18679", \
            "0.12619, 0.13484, 0.14854, 0.17598, 0.21615", \
            "0.19003, 0.19933, 0.21398, 0.24241, 0.28286", \
            "0.26957, 0.27963, 0.29571, 0.32615, 0.36770" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02439, 0.03075, 0.04249, 0.07060, 0.11932", \
            "0.02423, 0.03071, 0.04243, 0.07070, 0.11933", \
            "0.02446, 0.03093, 0.04267, 0.07080, 0.11946", \
            "0.03164, 0.03761, 0.04869, 0.07495, 0.12152", \
            "0.04013, 0.04639, 0.05745, 0.08265, 0.12706" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_F)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02874, 0.03320, 0.04112, 0.05978, 0.09046", \
            "0.03793, 0.04254, 0.05052, 0.06924, 0.09994", \
            "0.04819, 0.05357, 0.06197, 0.08076, 0.11154", \
            "0.05395, 0.06094, 0.07109, 0.09056, 0.12101", \
            "0.04385, 0.05235, 0.06495, 0.08712, 0.11779" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00930, 0.01435, 0.02471, 0.05173, 0.09717", \
            "0.01061, 0.01519, 0.02512, 0.05179, 0.09718", \
            "0.01424, 0.01825, 0.02708, 0.05269, 0.09757", \
            "0.02128, 0.02560, 0.03331, 0.05547, 0.09862", \
            "0.03012, 0.03497, 0.04327, 0.06251, 0.10201" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08492, 0.09367, 0.10752, 0.13505, 0.17520", \
            "0.09643, 0.10513, 0.11894, 0.14646, 0.18663", \
            "0.12606, 0.13471, 0.14840, 0.17582, 0.21599", \
            "0.18988, 0.19912, 0.21380, 0.24222, 0.28267", \
            "0.26936, 0.27938, 0.29544, 0.32588, 0.36743" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02437, 0.03072, 0.04246, 0.07058, 0.11932", \
            "0.02420, 0.03069, 0.04240, 0.07067, 0.11933", \
            "0.02443, 0.03089, 0.04264, 0.07078, 0.11946", \
            "0.03157, 0.03765, 0.04857, 0.07491, 0.12156", \
            "0.04047, 0.04631, 0.05743, 0.08262, 0.12702" \
          );
        }
      }
    }
  }
  cell (asdc_or2_1) {
    area : 16.3296;
    cell_leakage_power : 318.292;
    leakage_power () {
      value : 359.865;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 293.475;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 269.822;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 245.217;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 423.080;
      when : "!A_T&!A_F&!B_T&!B_F";
      related_pg_pin : "VDD";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003430;
      rise_capacitance : 0.003423;
      fall_capacitance : 0.003437;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003282;
      rise_capacitance : 0.003307;
      fall_capacitance : 0.003258;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003685;
      rise_capacitance : 0.003678;
      fall_capacitance : 0.003693;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003328;
      rise_capacitance : 0.003321;
      fall_capacitance : 0.003336;
      max_transition : 0.60000;
    }
    pin (Y_T) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_T) | (B_T)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02945, 0.03735, 0.05224, 0.08906, 0.15024", \
            "0.03802, 0.04604, 0.06107, 0.09793, 0.15914", \
            "0.04706, 0.05568, 0.07081, 0.10782, 0.16904", \
            "0.04981, 0.06053, 0.07648, 0.11334, 0.17463", \
            "0.03458, 0.04805, 0.06657, 0.10393, 0.16517" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01145, 0.02188, 0.04347, 0.09805, 0.18906", \
            "0.01241, 0.02240, 0.04363, 0.09806, 0.18906", \
            "0.01516, 0.02403, 0.04434, 0.09838, 0.18922", \
            "0.02146, 0.02933, 0.04709, 0.09921, 0.18972", \
            "0.02921, 0.03782, 0.05352, 0.10142, 0.19067" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12803, 0.14508, 0.17119, 0.22355, 0.30180", \
            "0.13505, 0.15200, 0.17808, 0.23045, 0.30870", \
            "0.15435, 0.17128, 0.19728, 0.24960, 0.32789", \
            "0.20510, 0.22275, 0.24964, 0.30272, 0.38115", \
            "0.27794, 0.29647, 0.32459, 0.37937, 0.45913" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03335, 0.04632, 0.06944, 0.12621, 0.22464", \
            "0.03282, 0.04607, 0.06949, 0.12630, 0.22461", \
            "0.03276, 0.04610, 0.06949, 0.12637, 0.22458", \
            "0.03645, 0.04984, 0.07279, 0.12827, 0.22540", \
            "0.04085, 0.05441, 0.07762, 0.13273, 0.22902" \
          );
        }
      }
      timing () {
        related_pin : "B_T";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02887, 0.03679, 0.05172, 0.08858, 0.14976", \
            "0.03707, 0.04513, 0.06017, 0.09706, 0.15828", \
            "0.04514, 0.05380, 0.06895, 0.10601, 0.16725", \
            "0.04568, 0.05647, 0.07250, 0.10940, 0.17074", \
            "0.02623, 0.03993, 0.05877, 0.09632, 0.15757" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01123, 0.02178, 0.04343, 0.09800, 0.18901", \
            "0.01235, 0.02233, 0.04357, 0.09804, 0.18903", \
            "0.01531, 0.02408, 0.04439, 0.09836, 0.18918", \
            "0.02180, 0.02959, 0.04720, 0.09911, 0.18973", \
            "0.02950, 0.03847, 0.05402, 0.10186, 0.19108" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12355, 0.14057, 0.16666, 0.21905, 0.29737", \
            "0.13229, 0.14924, 0.17530, 0.22769, 0.30599", \
            "0.15887, 0.17584, 0.20184, 0.25418, 0.33253", \
            "0.22443, 0.24200, 0.26866, 0.32134, 0.39968", \
            "0.30972, 0.32843, 0.35657, 0.41112, 0.49084" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03323, 0.04626, 0.06935, 0.12619, 0.22458", \
            "0.03284, 0.04596, 0.06944, 0.12624, 0.22465", \
            "0.03266, 0.04607, 0.06949, 0.12640, 0.22456", \
            "0.03730, 0.05020, 0.07246, 0.12785, 0.22524", \
            "0.04355, 0.05650, 0.07901, 0.13341, 0.22920" \
          );
        }
      }
    }
    pin (Y_F) {
      direction : output;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      function : "(A_F & B_F)";
      max_capacitance : 0.05000;
      max_transition : 0.60000;
      timing () {
        related_pin : "A_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03832, 0.04679, 0.06193, 0.09879, 0.15997", \
            "0.04591, 0.05454, 0.06982, 0.10669, 0.16790", \
            "0.05558, 0.06490, 0.08058, 0.11770, 0.17894", \
            "0.06064, 0.07188, 0.08883, 0.12626, 0.18764", \
            "0.04844, 0.06253, 0.08239, 0.12124, 0.18281" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01337, 0.02353, 0.04469, 0.09897, 0.18998", \
            "0.01401, 0.02387, 0.04485, 0.09895, 0.18998", \
            "0.01643, 0.02569, 0.04582, 0.09935, 0.19009", \
            "0.02220, 0.03093, 0.04900, 0.10051, 0.19067", \
            "0.03010, 0.03972, 0.05622, 0.10387, 0.19226" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08882, 0.10232, 0.12387, 0.17130, 0.24764", \
            "0.10012, 0.11354, 0.13508, 0.18256, 0.25894", \
            "0.12962, 0.14298, 0.16443, 0.21191, 0.28835", \
            "0.19288, 0.20741, 0.22973, 0.27768, 0.35410", \
            "0.27154, 0.28777, 0.31170, 0.36054, 0.43717" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02413, 0.03529, 0.05766, 0.11659, 0.21854", \
            "0.02407, 0.03534, 0.05765, 0.11657, 0.21858", \
            "0.02435, 0.03556, 0.05784, 0.11676, 0.21854", \
            "0.02954, 0.04025, 0.06114, 0.11828, 0.21920", \
            "0.03618, 0.04696, 0.06675, 0.12148, 0.22097" \
          );
        }
      }
      timing () {
        related_pin : "B_F";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03496, 0.04347, 0.05871, 0.09567, 0.15693", \
            "0.04311, 0.05184, 0.06720, 0.10420, 0.16549", \
            "0.05182, 0.06102, 0.07675, 0.11430, 0.17557", \
            "0.05579, 0.06679, 0.08327, 0.12054, 0.18215", \
            "0.04419, 0.05777, 0.07674, 0.11470, 0.17623" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01347, 0.02354, 0.04470, 0.09897, 0.18998", \
            "0.01441, 0.02425, 0.04494, 0.09896, 0.18998", \
            "0.01697, 0.02611, 0.04630, 0.09979, 0.19025", \
            "0.02348, 0.03137, 0.04894, 0.10090, 0.19136", \
            "0.03125, 0.03990, 0.05573, 0.10337, 0.19238" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.07255, 0.08555, 0.10666, 0.15369, 0.22981", \
            "0.08389, 0.09685, 0.11789, 0.16492, 0.24109", \
            "0.11232, 0.12526, 0.14627, 0.19332, 0.26952", \
            "0.16693, 0.18138, 0.20374, 0.25165, 0.32788", \
            "0.23688, 0.25296, 0.27696, 0.32579, 0.40229" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02190, 0.03335, 0.05610, 0.11552, 0.21787", \
            "0.02201, 0.03347, 0.05615, 0.11551, 0.21787", \
            "0.02302, 0.03412, 0.05650, 0.11569, 0.21785", \
            "0.02934, 0.04011, 0.06110, 0.11816, 0.21875", \
            "0.03555, 0.04675, 0.06702, 0.12143, 0.22102" \
          );
        }
      }
    }
  }
}
