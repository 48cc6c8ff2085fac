library (whetra_asd_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (whetra_asd_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : whetra_asd_slow_1p08V_125C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
    index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
  }
  cell (asdc_and2_1) {
    area : 16.3296;
    cell_leakage_power : 823.243;
    leakage_power () {
      value : 541.115;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 736.266;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 714.653;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 985.860;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1138.319;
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
      capacitance : 0.003087;
      rise_capacitance : 0.003124;
      fall_capacitance : 0.003049;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003247;
      rise_capacitance : 0.003246;
      fall_capacitance : 0.003247;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003345;
      rise_capacitance : 0.003344;
      fall_capacitance : 0.003346;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003495;
      rise_capacitance : 0.003494;
      fall_capacitance : 0.003495;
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
            "0.08328, 0.10166, 0.13476, 0.21553, 0.34982", \
            "0.09648, 0.11489, 0.14807, 0.22888, 0.36316", \
            "0.12333, 0.14184, 0.17520, 0.25619, 0.39052", \
            "0.17404, 0.19409, 0.22830, 0.30970, 0.44410", \
            "0.22494, 0.24822, 0.28418, 0.36610, 0.50085" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02752, 0.04931, 0.09424, 0.20894, 0.40104", \
            "0.02754, 0.04931, 0.09423, 0.20894, 0.40104", \
            "0.02795, 0.04947, 0.09428, 0.20894, 0.40104", \
            "0.03273, 0.05285, 0.09605, 0.20941, 0.40106", \
            "0.04202, 0.06037, 0.10031, 0.21101, 0.40194" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.20720, 0.23819, 0.28798, 0.39919, 0.57914", \
            "0.21907, 0.25003, 0.29982, 0.41106, 0.59103", \
            "0.25057, 0.28148, 0.33120, 0.44248, 0.62250", \
            "0.33642, 0.36715, 0.41674, 0.52807, 0.70827", \
            "0.47187, 0.50394, 0.55417, 0.66570, 0.84604" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05244, 0.07923, 0.13285, 0.27312, 0.51320", \
            "0.05245, 0.07924, 0.13285, 0.27312, 0.51320", \
            "0.05245, 0.07926, 0.13287, 0.27312, 0.51320", \
            "0.05263, 0.07947, 0.13302, 0.27316, 0.51321", \
            "0.05897, 0.08401, 0.13553, 0.27395, 0.51344" \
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
            "0.07658, 0.09514, 0.12847, 0.20947, 0.34388", \
            "0.08827, 0.10680, 0.14022, 0.22131, 0.35575", \
            "0.11479, 0.13343, 0.16696, 0.24822, 0.38276", \
            "0.15850, 0.17866, 0.21313, 0.29530, 0.42983", \
            "0.19776, 0.22139, 0.25696, 0.33893, 0.47451" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02748, 0.04927, 0.09421, 0.20894, 0.40104", \
            "0.02756, 0.04930, 0.09422, 0.20894, 0.40104", \
            "0.02861, 0.04974, 0.09434, 0.20894, 0.40104", \
            "0.03497, 0.05423, 0.09745, 0.21034, 0.40123", \
            "0.04688, 0.06305, 0.10152, 0.21248, 0.40352" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.17399, 0.20408, 0.25291, 0.36304, 0.54225", \
            "0.18465, 0.21467, 0.26344, 0.37357, 0.55280", \
            "0.21563, 0.24554, 0.29419, 0.40434, 0.58363", \
            "0.30098, 0.33071, 0.37925, 0.48947, 0.66895", \
            "0.42318, 0.45595, 0.50648, 0.61701, 0.79636" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04947, 0.07617, 0.12994, 0.27063, 0.51105", \
            "0.04947, 0.07618, 0.12995, 0.27063, 0.51105", \
            "0.04950, 0.07625, 0.13000, 0.27064, 0.51106", \
            "0.05024, 0.07680, 0.13029, 0.27070, 0.51106", \
            "0.06186, 0.08615, 0.13601, 0.27239, 0.51125" \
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
            "0.06095, 0.07783, 0.11033, 0.19098, 0.32529", \
            "0.07461, 0.09163, 0.12430, 0.20504, 0.33935", \
            "0.10303, 0.12020, 0.15304, 0.23398, 0.36836", \
            "0.14911, 0.16725, 0.20035, 0.28154, 0.41594", \
            "0.19128, 0.21246, 0.24637, 0.32743, 0.46201" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02597, 0.04861, 0.09453, 0.20978, 0.40196", \
            "0.02603, 0.04861, 0.09453, 0.20978, 0.40196", \
            "0.02705, 0.04897, 0.09457, 0.20978, 0.40196", \
            "0.03260, 0.05208, 0.09596, 0.21029, 0.40209", \
            "0.04366, 0.05993, 0.09955, 0.21152, 0.40295" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.32155, 0.36086, 0.42006, 0.53991, 0.72240", \
            "0.32968, 0.36887, 0.42801, 0.54783, 0.73033", \
            "0.35363, 0.39278, 0.45183, 0.57161, 0.75412", \
            "0.41854, 0.45761, 0.51651, 0.63623, 0.81883", \
            "0.52647, 0.56603, 0.62518, 0.74504, 0.92776" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.07970, 0.10865, 0.16175, 0.29557, 0.52870", \
            "0.07969, 0.10865, 0.16176, 0.29557, 0.52870", \
            "0.07969, 0.10865, 0.16178, 0.29558, 0.52870", \
            "0.07973, 0.10874, 0.16190, 0.29564, 0.52871", \
            "0.08374, 0.11148, 0.16346, 0.29626, 0.52889" \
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
            "0.05978, 0.07676, 0.10936, 0.19007, 0.32439", \
            "0.07341, 0.09048, 0.12324, 0.20405, 0.33840", \
            "0.10113, 0.11834, 0.15121, 0.23221, 0.36665", \
            "0.14485, 0.16308, 0.19625, 0.27756, 0.41197", \
            "0.18368, 0.20517, 0.23919, 0.32028, 0.45497" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02577, 0.04842, 0.09438, 0.20965, 0.40184", \
            "0.02583, 0.04843, 0.09438, 0.20965, 0.40184", \
            "0.02701, 0.04886, 0.09442, 0.20965, 0.40184", \
            "0.03288, 0.05224, 0.09608, 0.21029, 0.40199", \
            "0.04453, 0.06059, 0.09987, 0.21169, 0.40306" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.31271, 0.35198, 0.41115, 0.53110, 0.71379", \
            "0.31820, 0.35738, 0.41649, 0.53639, 0.71908", \
            "0.34260, 0.38175, 0.44079, 0.56064, 0.74333", \
            "0.41621, 0.45528, 0.51418, 0.63393, 0.81667", \
            "0.54234, 0.58161, 0.64061, 0.76041, 0.94320" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.07969, 0.10865, 0.16175, 0.29553, 0.52867", \
            "0.07969, 0.10865, 0.16176, 0.29554, 0.52867", \
            "0.07970, 0.10865, 0.16178, 0.29556, 0.52868", \
            "0.07972, 0.10873, 0.16190, 0.29563, 0.52870", \
            "0.08318, 0.11097, 0.16324, 0.29618, 0.52886" \
          );
        }
      }
    }
  }
}
