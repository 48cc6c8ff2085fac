library (whetra_asd_slow_1p35V_125C) {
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
  nom_voltage : 1.35;
  voltage_map (VDD, 1.35);
  voltage_map (VSS, 0);
  operating_conditions (whetra_asd_slow_1p35V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.35;
  }
  default_operating_conditions : whetra_asd_slow_1p35V_125C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
    index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
  }
  cell (asdc_and2_1) {
    area : 16.3296;
    cell_leakage_power : 1266.932;
    leakage_power () {
      value : 838.060;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1135.446;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1103.878;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1507.684;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1749.595;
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
      capacitance : 0.003157;
      rise_capacitance : 0.003181;
      fall_capacitance : 0.003134;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003308;
      rise_capacitance : 0.003303;
      fall_capacitance : 0.003313;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003400;
      rise_capacitance : 0.003397;
      fall_capacitance : 0.003404;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003549;
      rise_capacitance : 0.003543;
      fall_capacitance : 0.003555;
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
            "0.05548, 0.06795, 0.09036, 0.14492, 0.23563", \
            "0.06537, 0.07792, 0.10040, 0.15499, 0.24573", \
            "0.08170, 0.09486, 0.11772, 0.17249, 0.26322", \
            "0.10072, 0.11595, 0.13994, 0.19515, 0.28610", \
            "0.10503, 0.12384, 0.15064, 0.20672, 0.29768" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01929, 0.03412, 0.06522, 0.14463, 0.27780", \
            "0.01936, 0.03443, 0.06518, 0.14469, 0.27780", \
            "0.02173, 0.03586, 0.06581, 0.14470, 0.27792", \
            "0.02824, 0.04111, 0.06870, 0.14574, 0.27827", \
            "0.03743, 0.05030, 0.07523, 0.14823, 0.27930" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.13338, 0.15470, 0.18884, 0.26465, 0.38721", \
            "0.14436, 0.16559, 0.19973, 0.27557, 0.39813", \
            "0.17445, 0.19563, 0.22968, 0.30557, 0.42815", \
            "0.25063, 0.27202, 0.30624, 0.38217, 0.50488", \
            "0.34808, 0.37217, 0.40834, 0.48526, 0.60815" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03680, 0.05446, 0.09006, 0.18396, 0.34614", \
            "0.03629, 0.05432, 0.09001, 0.18405, 0.34618", \
            "0.03666, 0.05438, 0.09010, 0.18400, 0.34616", \
            "0.03943, 0.05690, 0.09118, 0.18454, 0.34626", \
            "0.04873, 0.06556, 0.09793, 0.18794, 0.34791" \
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
            "0.05030, 0.06288, 0.08542, 0.14019, 0.23101", \
            "0.06036, 0.07296, 0.09559, 0.15040, 0.24125", \
            "0.07571, 0.08902, 0.11224, 0.16722, 0.25805", \
            "0.09095, 0.10612, 0.12985, 0.18525, 0.27681", \
            "0.09207, 0.11066, 0.13665, 0.19213, 0.28327" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01938, 0.03409, 0.06512, 0.14463, 0.27779", \
            "0.01972, 0.03452, 0.06517, 0.14470, 0.27783", \
            "0.02268, 0.03664, 0.06652, 0.14482, 0.27781", \
            "0.02979, 0.04149, 0.06926, 0.14678, 0.27908", \
            "0.03974, 0.05143, 0.07527, 0.14852, 0.28031" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.11013, 0.13069, 0.16413, 0.23928, 0.36146", \
            "0.12036, 0.14091, 0.17429, 0.24947, 0.37169", \
            "0.15035, 0.17079, 0.20410, 0.27932, 0.40161", \
            "0.21988, 0.24157, 0.27568, 0.35097, 0.47325", \
            "0.30408, 0.32852, 0.36494, 0.44182, 0.56453" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03390, 0.05172, 0.08776, 0.18237, 0.34500", \
            "0.03389, 0.05174, 0.08771, 0.18245, 0.34503", \
            "0.03407, 0.05184, 0.08790, 0.18246, 0.34513", \
            "0.03997, 0.05703, 0.09079, 0.18332, 0.34511", \
            "0.04960, 0.06640, 0.09863, 0.18799, 0.34729" \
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
            "0.04229, 0.05373, 0.07573, 0.13026, 0.22100", \
            "0.05329, 0.06485, 0.08701, 0.14157, 0.23232", \
            "0.06933, 0.08124, 0.10353, 0.15828, 0.24901", \
            "0.08494, 0.09862, 0.12125, 0.17600, 0.26689", \
            "0.08464, 0.10171, 0.12633, 0.18107, 0.27183" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01815, 0.03358, 0.06552, 0.14537, 0.27862", \
            "0.01867, 0.03389, 0.06543, 0.14545, 0.27865", \
            "0.02129, 0.03508, 0.06606, 0.14549, 0.27863", \
            "0.02824, 0.04024, 0.06818, 0.14622, 0.27911", \
            "0.03840, 0.04922, 0.07374, 0.14802, 0.27997" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19630, 0.22231, 0.26261, 0.34459, 0.46913", \
            "0.20393, 0.22981, 0.26992, 0.35183, 0.47636", \
            "0.22367, 0.24957, 0.28965, 0.37153, 0.49609", \
            "0.27937, 0.30545, 0.34548, 0.42738, 0.55205", \
            "0.36153, 0.38937, 0.43156, 0.51584, 0.64121" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05324, 0.07272, 0.10931, 0.19933, 0.35650", \
            "0.05263, 0.07272, 0.10909, 0.19935, 0.35648", \
            "0.05248, 0.07285, 0.10917, 0.19939, 0.35656", \
            "0.05459, 0.07423, 0.11000, 0.19991, 0.35658", \
            "0.06178, 0.08213, 0.11741, 0.20504, 0.35923" \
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
            "0.04147, 0.05299, 0.07507, 0.12967, 0.22042", \
            "0.05232, 0.06392, 0.08607, 0.14072, 0.23153", \
            "0.06724, 0.07923, 0.10157, 0.15632, 0.24713", \
            "0.08058, 0.09437, 0.11706, 0.17186, 0.26286", \
            "0.07662, 0.09403, 0.11894, 0.17375, 0.26457" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01798, 0.03346, 0.06533, 0.14525, 0.27854", \
            "0.01845, 0.03388, 0.06532, 0.14533, 0.27860", \
            "0.02123, 0.03524, 0.06600, 0.14540, 0.27857", \
            "0.02833, 0.04038, 0.06817, 0.14634, 0.27916", \
            "0.03893, 0.05021, 0.07422, 0.14818, 0.28018" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.18959, 0.21543, 0.25567, 0.33773, 0.46243", \
            "0.19650, 0.22239, 0.26256, 0.34455, 0.46922", \
            "0.22217, 0.24801, 0.28812, 0.37007, 0.49476", \
            "0.29393, 0.31981, 0.35970, 0.44154, 0.56626", \
            "0.39391, 0.42191, 0.46400, 0.54788, 0.67287" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05292, 0.07291, 0.10913, 0.19925, 0.35646", \
            "0.05265, 0.07284, 0.10910, 0.19938, 0.35650", \
            "0.05260, 0.07286, 0.10904, 0.19931, 0.35648", \
            "0.05425, 0.07379, 0.10970, 0.19977, 0.35656", \
            "0.06434, 0.08346, 0.11781, 0.20474, 0.35874" \
          );
        }
      }
    }
  }
  cell (asdc_buf_1) {
    area : 12.7008;
    cell_leakage_power : 1296.508;
    leakage_power () {
      value : 1100.180;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1100.182;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1689.161;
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
      capacitance : 0.003204;
      rise_capacitance : 0.003193;
      fall_capacitance : 0.003214;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003290;
      rise_capacitance : 0.003279;
      fall_capacitance : 0.003300;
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
            "0.03833, 0.04976, 0.07172, 0.12618, 0.21687", \
            "0.04863, 0.06021, 0.08228, 0.13682, 0.22754", \
            "0.06196, 0.07393, 0.09618, 0.15088, 0.24155", \
            "0.07350, 0.08735, 0.10989, 0.16456, 0.25540", \
            "0.06948, 0.08683, 0.11141, 0.16601, 0.25673" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01644, 0.03195, 0.06393, 0.14383, 0.27707", \
            "0.01692, 0.03241, 0.06386, 0.14391, 0.27705", \
            "0.01969, 0.03367, 0.06459, 0.14395, 0.27705", \
            "0.02710, 0.03877, 0.06659, 0.14477, 0.27757", \
            "0.03709, 0.04789, 0.07223, 0.14640, 0.27866" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10365, 0.12379, 0.15662, 0.23122, 0.35318", \
            "0.11499, 0.13504, 0.16785, 0.24254, 0.36453", \
            "0.14582, 0.16567, 0.19845, 0.27324, 0.39530", \
            "0.21423, 0.23555, 0.26925, 0.34417, 0.46626", \
            "0.29747, 0.32125, 0.35704, 0.43335, 0.55589" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03306, 0.05079, 0.08688, 0.18210, 0.34494", \
            "0.03303, 0.05073, 0.08702, 0.18215, 0.34494", \
            "0.03313, 0.05113, 0.08703, 0.18221, 0.34497", \
            "0.03984, 0.05668, 0.09026, 0.18327, 0.34504", \
            "0.04874, 0.06549, 0.09740, 0.18734, 0.34701" \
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
            "0.03848, 0.04984, 0.07176, 0.12621, 0.21690", \
            "0.04861, 0.06008, 0.08222, 0.13670, 0.22743", \
            "0.06161, 0.07344, 0.09565, 0.15033, 0.24104", \
            "0.07264, 0.08617, 0.10862, 0.16322, 0.25406", \
            "0.06810, 0.08498, 0.10928, 0.16384, 0.25454" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01724, 0.03284, 0.06481, 0.14475, 0.27799", \
            "0.01787, 0.03314, 0.06477, 0.14474, 0.27806", \
            "0.02046, 0.03452, 0.06547, 0.14490, 0.27801", \
            "0.02758, 0.03921, 0.06742, 0.14557, 0.27854", \
            "0.03781, 0.04848, 0.07295, 0.14748, 0.27944" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10258, 0.12219, 0.15466, 0.22904, 0.35096", \
            "0.11397, 0.13351, 0.16594, 0.24042, 0.36238", \
            "0.14482, 0.16415, 0.19656, 0.27115, 0.39320", \
            "0.21236, 0.23314, 0.26652, 0.34128, 0.46333", \
            "0.29485, 0.31797, 0.35323, 0.42921, 0.55173" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03363, 0.05132, 0.08760, 0.18305, 0.34602", \
            "0.03377, 0.05132, 0.08762, 0.18307, 0.34606", \
            "0.03367, 0.05156, 0.08780, 0.18312, 0.34615", \
            "0.04040, 0.05706, 0.09094, 0.18399, 0.34614", \
            "0.04956, 0.06596, 0.09795, 0.18823, 0.34812" \
          );
        }
      }
    }
  }
  cell (asdc_buf_2) {
    area : 14.5152;
    cell_leakage_power : 2157.655;
    leakage_power () {
      value : 1792.214;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1792.215;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 2888.536;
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
      capacitance : 0.003194;
      rise_capacitance : 0.003189;
      fall_capacitance : 0.003199;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003195;
      rise_capacitance : 0.003190;
      fall_capacitance : 0.003200;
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
            "0.04030, 0.04692, 0.05855, 0.08617, 0.13164", \
            "0.05183, 0.05836, 0.07005, 0.09774, 0.14326", \
            "0.06931, 0.07658, 0.08855, 0.11634, 0.16185", \
            "0.08759, 0.09700, 0.11064, 0.13872, 0.18414", \
            "0.09167, 0.10354, 0.12047, 0.15076, 0.19589" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01347, 0.02081, 0.03613, 0.07575, 0.14233", \
            "0.01397, 0.02116, 0.03631, 0.07577, 0.14239", \
            "0.01792, 0.02408, 0.03789, 0.07632, 0.14242", \
            "0.02662, 0.03245, 0.04383, 0.07886, 0.14365", \
            "0.03782, 0.04434, 0.05513, 0.08517, 0.14621" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12654, 0.14040, 0.16208, 0.20536, 0.26921", \
            "0.13755, 0.15128, 0.17284, 0.21611, 0.27996", \
            "0.16768, 0.18148, 0.20302, 0.24619, 0.31004", \
            "0.24414, 0.25819, 0.27982, 0.32294, 0.38672", \
            "0.34112, 0.35677, 0.38092, 0.42662, 0.49141" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03729, 0.04712, 0.06521, 0.10999, 0.18769", \
            "0.03695, 0.04696, 0.06519, 0.11002, 0.18775", \
            "0.03682, 0.04697, 0.06534, 0.11001, 0.18780", \
            "0.04121, 0.05065, 0.06797, 0.11136, 0.18830", \
            "0.05333, 0.06315, 0.07974, 0.12036, 0.19343" \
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
            "0.04025, 0.04687, 0.05850, 0.08611, 0.13159", \
            "0.05177, 0.05830, 0.06999, 0.09768, 0.14320", \
            "0.06922, 0.07649, 0.08846, 0.11625, 0.16176", \
            "0.08745, 0.09687, 0.11051, 0.13858, 0.18400", \
            "0.09148, 0.10335, 0.12027, 0.15056, 0.19569" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01346, 0.02080, 0.03613, 0.07575, 0.14234", \
            "0.01396, 0.02115, 0.03630, 0.07577, 0.14240", \
            "0.01791, 0.02406, 0.03789, 0.07632, 0.14243", \
            "0.02662, 0.03244, 0.04382, 0.07885, 0.14366", \
            "0.03780, 0.04432, 0.05513, 0.08517, 0.14622" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12640, 0.14017, 0.16184, 0.20510, 0.26894", \
            "0.13729, 0.15103, 0.17259, 0.21585, 0.27968", \
            "0.16748, 0.18126, 0.20279, 0.24593, 0.30977", \
            "0.24389, 0.25791, 0.27955, 0.32266, 0.38642", \
            "0.34082, 0.35639, 0.38051, 0.42620, 0.49098" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03683, 0.04698, 0.06512, 0.10993, 0.18770", \
            "0.03680, 0.04677, 0.06512, 0.10997, 0.18780", \
            "0.03681, 0.04697, 0.06529, 0.11008, 0.18780", \
            "0.04122, 0.05072, 0.06789, 0.11133, 0.18826", \
            "0.05357, 0.06318, 0.07990, 0.12030, 0.19345" \
          );
        }
      }
    }
  }
  cell (asdc_or2_1) {
    area : 16.3296;
    cell_leakage_power : 1266.933;
    leakage_power () {
      value : 1507.687;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1103.883;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1135.444;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 838.058;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1749.595;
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
      capacitance : 0.003301;
      rise_capacitance : 0.003295;
      fall_capacitance : 0.003306;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003147;
      rise_capacitance : 0.003169;
      fall_capacitance : 0.003124;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003557;
      rise_capacitance : 0.003550;
      fall_capacitance : 0.003563;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003199;
      rise_capacitance : 0.003195;
      fall_capacitance : 0.003203;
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
            "0.04151, 0.05309, 0.07515, 0.12973, 0.22047", \
            "0.05259, 0.06425, 0.08647, 0.14107, 0.23184", \
            "0.06878, 0.08093, 0.10327, 0.15804, 0.24879", \
            "0.08451, 0.09871, 0.12153, 0.17629, 0.26722", \
            "0.08427, 0.10213, 0.12718, 0.18199, 0.27280" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01687, 0.03207, 0.06391, 0.14377, 0.27701", \
            "0.01724, 0.03228, 0.06385, 0.14385, 0.27704", \
            "0.02001, 0.03371, 0.06449, 0.14390, 0.27703", \
            "0.02714, 0.03892, 0.06675, 0.14470, 0.27752", \
            "0.03716, 0.04810, 0.07249, 0.14647, 0.27849" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19668, 0.22371, 0.26480, 0.34751, 0.47236", \
            "0.20424, 0.23111, 0.27207, 0.35471, 0.47955", \
            "0.22401, 0.25084, 0.29179, 0.37438, 0.49925", \
            "0.27981, 0.30673, 0.34759, 0.43019, 0.55513", \
            "0.36223, 0.39109, 0.43415, 0.51916, 0.64478" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05088, 0.07164, 0.10817, 0.19813, 0.35490", \
            "0.05088, 0.07157, 0.10803, 0.19808, 0.35486", \
            "0.05104, 0.07143, 0.10814, 0.19811, 0.35502", \
            "0.05242, 0.07286, 0.10878, 0.19866, 0.35500", \
            "0.05975, 0.08057, 0.11618, 0.20353, 0.35760" \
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
            "0.04066, 0.05228, 0.07439, 0.12899, 0.21974", \
            "0.05157, 0.06327, 0.08546, 0.14011, 0.23090", \
            "0.06671, 0.07890, 0.10128, 0.15609, 0.24685", \
            "0.08015, 0.09449, 0.11736, 0.17215, 0.26315", \
            "0.07630, 0.09454, 0.11985, 0.17470, 0.26555" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01657, 0.03191, 0.06379, 0.14368, 0.27696", \
            "0.01693, 0.03233, 0.06378, 0.14374, 0.27698", \
            "0.02000, 0.03379, 0.06454, 0.14381, 0.27696", \
            "0.02749, 0.03906, 0.06684, 0.14477, 0.27753", \
            "0.03790, 0.04909, 0.07307, 0.14647, 0.27868" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.18994, 0.21681, 0.25790, 0.34065, 0.46561", \
            "0.19669, 0.22364, 0.26458, 0.34727, 0.47221", \
            "0.22232, 0.24920, 0.29014, 0.37278, 0.49774", \
            "0.29415, 0.32103, 0.36173, 0.44426, 0.56924", \
            "0.39481, 0.42382, 0.46676, 0.55132, 0.67656" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05089, 0.07156, 0.10813, 0.19810, 0.35490", \
            "0.05093, 0.07136, 0.10811, 0.19818, 0.35486", \
            "0.05075, 0.07156, 0.10799, 0.19809, 0.35493", \
            "0.05238, 0.07241, 0.10872, 0.19861, 0.35497", \
            "0.06211, 0.08192, 0.11667, 0.20342, 0.35706" \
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
            "0.05540, 0.06779, 0.09019, 0.14480, 0.23555", \
            "0.06528, 0.07774, 0.10018, 0.15483, 0.24561", \
            "0.08151, 0.09458, 0.11742, 0.17221, 0.26296", \
            "0.10026, 0.11533, 0.13926, 0.19447, 0.28545", \
            "0.10423, 0.12277, 0.14942, 0.20545, 0.29645" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01961, 0.03451, 0.06562, 0.14513, 0.27836", \
            "0.01972, 0.03486, 0.06560, 0.14519, 0.27839", \
            "0.02216, 0.03621, 0.06631, 0.14521, 0.27844", \
            "0.02856, 0.04141, 0.06923, 0.14629, 0.27884", \
            "0.03781, 0.05060, 0.07557, 0.14875, 0.27987" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.13269, 0.15369, 0.18762, 0.26336, 0.38594", \
            "0.14366, 0.16458, 0.19852, 0.27426, 0.39686", \
            "0.17369, 0.19461, 0.22845, 0.30421, 0.42686", \
            "0.24975, 0.27083, 0.30487, 0.38068, 0.50342", \
            "0.34669, 0.37046, 0.40635, 0.48313, 0.60601" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03708, 0.05464, 0.09029, 0.18441, 0.34669", \
            "0.03655, 0.05476, 0.09017, 0.18444, 0.34675", \
            "0.03694, 0.05473, 0.09038, 0.18445, 0.34681", \
            "0.03982, 0.05714, 0.09157, 0.18503, 0.34684", \
            "0.04913, 0.06570, 0.09812, 0.18818, 0.34842" \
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
            "0.05017, 0.06267, 0.08517, 0.13994, 0.23077", \
            "0.06022, 0.07273, 0.09535, 0.15013, 0.24099", \
            "0.07535, 0.08855, 0.11172, 0.16670, 0.25754", \
            "0.09025, 0.10521, 0.12883, 0.18419, 0.27582", \
            "0.09105, 0.10931, 0.13509, 0.19050, 0.28168" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01970, 0.03447, 0.06552, 0.14513, 0.27833", \
            "0.02013, 0.03483, 0.06562, 0.14519, 0.27840", \
            "0.02304, 0.03697, 0.06699, 0.14532, 0.27835", \
            "0.03014, 0.04191, 0.06959, 0.14724, 0.27964", \
            "0.04017, 0.05157, 0.07559, 0.14879, 0.28098" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10927, 0.12958, 0.16279, 0.23782, 0.36001", \
            "0.11961, 0.13983, 0.17300, 0.24807, 0.37029", \
            "0.14963, 0.16976, 0.20285, 0.27796, 0.40024", \
            "0.21868, 0.24014, 0.27404, 0.34923, 0.47146", \
            "0.30250, 0.32645, 0.36259, 0.43929, 0.56199" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03439, 0.05194, 0.08795, 0.18289, 0.34557", \
            "0.03429, 0.05198, 0.08801, 0.18292, 0.34565", \
            "0.03436, 0.05208, 0.08813, 0.18296, 0.34561", \
            "0.04067, 0.05752, 0.09119, 0.18400, 0.34570", \
            "0.04991, 0.06674, 0.09867, 0.18847, 0.34783" \
          );
        }
      }
    }
  }
}
