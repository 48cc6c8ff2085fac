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
    cell_leakage_power : 823.244;
    leakage_power () {
      value : 541.117;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 736.267;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 714.653;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 985.863;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1138.318;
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
      capacitance : 0.003071;
      rise_capacitance : 0.003103;
      fall_capacitance : 0.003040;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003234;
      rise_capacitance : 0.003229;
      fall_capacitance : 0.003239;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003330;
      rise_capacitance : 0.003323;
      fall_capacitance : 0.003337;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003483;
      rise_capacitance : 0.003477;
      fall_capacitance : 0.003489;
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
            "0.08316, 0.10158, 0.13463, 0.21534, 0.34963", \
            "0.09674, 0.11517, 0.14823, 0.22902, 0.36327", \
            "0.12359, 0.14212, 0.17534, 0.25629, 0.39055", \
            "0.17418, 0.19439, 0.22856, 0.30987, 0.44422", \
            "0.22462, 0.24830, 0.28442, 0.36626, 0.50094" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02790, 0.04956, 0.09435, 0.20920, 0.40114", \
            "0.02815, 0.04976, 0.09439, 0.20905, 0.40125", \
            "0.02866, 0.05022, 0.09461, 0.20907, 0.40113", \
            "0.03425, 0.05396, 0.09647, 0.20967, 0.40125", \
            "0.04428, 0.06180, 0.10139, 0.21137, 0.40216" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.20605, 0.23725, 0.28705, 0.39808, 0.57797", \
            "0.21836, 0.24937, 0.29911, 0.41017, 0.59008", \
            "0.24988, 0.28090, 0.33061, 0.44170, 0.62166", \
            "0.33667, 0.36752, 0.41700, 0.52821, 0.70834", \
            "0.47177, 0.50436, 0.55455, 0.66598, 0.84626" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05417, 0.08051, 0.13347, 0.27317, 0.51337", \
            "0.05362, 0.08031, 0.13337, 0.27327, 0.51333", \
            "0.05412, 0.08062, 0.13336, 0.27326, 0.51328", \
            "0.05469, 0.08055, 0.13360, 0.27338, 0.51334", \
            "0.06194, 0.08597, 0.13663, 0.27447, 0.51367" \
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
            "0.07622, 0.09480, 0.12806, 0.20903, 0.34345", \
            "0.08861, 0.10713, 0.14042, 0.22146, 0.35589", \
            "0.11479, 0.13354, 0.16701, 0.24816, 0.38267", \
            "0.15855, 0.17895, 0.21347, 0.29560, 0.43000", \
            "0.19751, 0.22146, 0.25726, 0.33922, 0.47473" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02802, 0.04946, 0.09438, 0.20914, 0.40119", \
            "0.02828, 0.04970, 0.09432, 0.20906, 0.40118", \
            "0.02948, 0.05053, 0.09473, 0.20908, 0.40117", \
            "0.03680, 0.05573, 0.09797, 0.21062, 0.40142", \
            "0.04897, 0.06506, 0.10294, 0.21314, 0.40385" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.17361, 0.20367, 0.25252, 0.36255, 0.54173", \
            "0.18358, 0.21380, 0.26258, 0.37257, 0.55176", \
            "0.21537, 0.24537, 0.29397, 0.40394, 0.58321", \
            "0.30113, 0.33094, 0.37945, 0.48949, 0.66893", \
            "0.42321, 0.45636, 0.50694, 0.61742, 0.79667" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05042, 0.07713, 0.13039, 0.27080, 0.51117", \
            "0.05058, 0.07725, 0.13054, 0.27069, 0.51121", \
            "0.05083, 0.07758, 0.13064, 0.27072, 0.51119", \
            "0.05205, 0.07823, 0.13093, 0.27089, 0.51121", \
            "0.06463, 0.08843, 0.13702, 0.27283, 0.51149" \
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
            "0.06070, 0.07744, 0.10997, 0.19060, 0.32493", \
            "0.07479, 0.09174, 0.12439, 0.20510, 0.33938", \
            "0.10310, 0.12026, 0.15306, 0.23400, 0.36828", \
            "0.14908, 0.16736, 0.20048, 0.28159, 0.41592", \
            "0.19102, 0.21247, 0.24657, 0.32754, 0.46209" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02619, 0.04876, 0.09464, 0.20998, 0.40205", \
            "0.02658, 0.04911, 0.09467, 0.20991, 0.40210", \
            "0.02792, 0.04965, 0.09509, 0.20994, 0.40207", \
            "0.03398, 0.05313, 0.09634, 0.21052, 0.40227", \
            "0.04548, 0.06139, 0.10041, 0.21214, 0.40325" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.32106, 0.36057, 0.41990, 0.53962, 0.72203", \
            "0.32934, 0.36869, 0.42791, 0.54766, 0.73007", \
            "0.35295, 0.39219, 0.45125, 0.57108, 0.75348", \
            "0.41838, 0.45763, 0.51668, 0.63630, 0.81877", \
            "0.52627, 0.56611, 0.62545, 0.74526, 0.92789" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08270, 0.11060, 0.16284, 0.29608, 0.52884", \
            "0.08249, 0.11055, 0.16276, 0.29606, 0.52893", \
            "0.08200, 0.10997, 0.16306, 0.29614, 0.52887", \
            "0.08229, 0.11078, 0.16331, 0.29616, 0.52883", \
            "0.08628, 0.11313, 0.16504, 0.29682, 0.52907" \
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
            "0.05959, 0.07645, 0.10906, 0.18976, 0.32411", \
            "0.07354, 0.09068, 0.12330, 0.20410, 0.33842", \
            "0.10128, 0.11850, 0.15128, 0.23228, 0.36664", \
            "0.14483, 0.16324, 0.19641, 0.27764, 0.41197", \
            "0.18339, 0.20517, 0.23938, 0.32040, 0.45506" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02595, 0.04845, 0.09448, 0.20985, 0.40202", \
            "0.02645, 0.04881, 0.09453, 0.20979, 0.40194", \
            "0.02789, 0.04952, 0.09487, 0.20980, 0.40192", \
            "0.03436, 0.05307, 0.09646, 0.21054, 0.40207", \
            "0.04640, 0.06216, 0.10087, 0.21228, 0.40339" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.31223, 0.35165, 0.41090, 0.53072, 0.71333", \
            "0.31699, 0.35634, 0.41551, 0.53534, 0.71794", \
            "0.34143, 0.38069, 0.43973, 0.55960, 0.74220", \
            "0.41600, 0.45523, 0.51419, 0.63387, 0.81649", \
            "0.54205, 0.58169, 0.64089, 0.76059, 0.94328" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08207, 0.11065, 0.16259, 0.29587, 0.52878", \
            "0.08238, 0.11046, 0.16269, 0.29606, 0.52887", \
            "0.08165, 0.11013, 0.16301, 0.29614, 0.52884", \
            "0.08198, 0.11058, 0.16305, 0.29612, 0.52889", \
            "0.08577, 0.11317, 0.16465, 0.29679, 0.52909" \
          );
        }
      }
    }
  }
  cell (asdc_buf_1) {
    area : 12.7008;
    cell_leakage_power : 840.818;
    leakage_power () {
      value : 713.400;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 713.399;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1095.657;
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
      capacitance : 0.003128;
      rise_capacitance : 0.003122;
      fall_capacitance : 0.003134;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003213;
      rise_capacitance : 0.003207;
      fall_capacitance : 0.003219;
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
            "0.05488, 0.07168, 0.10411, 0.18463, 0.31886", \
            "0.06866, 0.08562, 0.11820, 0.19881, 0.33304", \
            "0.09480, 0.11200, 0.14482, 0.22561, 0.35987", \
            "0.13483, 0.15332, 0.18636, 0.26740, 0.40164", \
            "0.16922, 0.19125, 0.22527, 0.30603, 0.44048" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02367, 0.04637, 0.09240, 0.20763, 0.39984", \
            "0.02436, 0.04652, 0.09231, 0.20768, 0.39982", \
            "0.02565, 0.04723, 0.09282, 0.20765, 0.39980", \
            "0.03252, 0.05096, 0.09447, 0.20838, 0.40009", \
            "0.04460, 0.06016, 0.09851, 0.20993, 0.40111" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.16322, 0.19266, 0.24068, 0.34997, 0.52880", \
            "0.17439, 0.20380, 0.25175, 0.36105, 0.53990", \
            "0.20721, 0.23648, 0.28430, 0.39367, 0.57260", \
            "0.29311, 0.32222, 0.37002, 0.47960, 0.65878", \
            "0.41231, 0.44492, 0.49491, 0.60496, 0.78402" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04906, 0.07562, 0.12916, 0.27038, 0.51109", \
            "0.04943, 0.07570, 0.12949, 0.27036, 0.51113", \
            "0.05016, 0.07585, 0.12956, 0.27030, 0.51109", \
            "0.05077, 0.07681, 0.12989, 0.27059, 0.51116", \
            "0.06400, 0.08784, 0.13647, 0.27273, 0.51136" \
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
            "0.05512, 0.07179, 0.10419, 0.18467, 0.31891", \
            "0.06872, 0.08571, 0.11818, 0.19876, 0.33299", \
            "0.09451, 0.11160, 0.14437, 0.22512, 0.35937", \
            "0.13382, 0.15201, 0.18492, 0.26597, 0.40020", \
            "0.16728, 0.18868, 0.22247, 0.30317, 0.43761" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02489, 0.04760, 0.09371, 0.20906, 0.40119", \
            "0.02519, 0.04791, 0.09368, 0.20900, 0.40117", \
            "0.02673, 0.04855, 0.09406, 0.20901, 0.40114", \
            "0.03331, 0.05260, 0.09567, 0.20969, 0.40145", \
            "0.04532, 0.06080, 0.09960, 0.21117, 0.40250" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.16126, 0.18990, 0.23734, 0.34640, 0.52516", \
            "0.17234, 0.20094, 0.24839, 0.35746, 0.53623", \
            "0.20532, 0.23374, 0.28103, 0.39017, 0.56905", \
            "0.29089, 0.31925, 0.36657, 0.47595, 0.65509", \
            "0.40877, 0.44033, 0.48975, 0.59965, 0.77861" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04990, 0.07640, 0.13040, 0.27180, 0.51278", \
            "0.05016, 0.07652, 0.13063, 0.27181, 0.51271", \
            "0.05076, 0.07709, 0.13056, 0.27177, 0.51274", \
            "0.05173, 0.07761, 0.13095, 0.27190, 0.51273", \
            "0.06474, 0.08831, 0.13762, 0.27406, 0.51307" \
          );
        }
      }
    }
  }
  cell (asdc_buf_2) {
    area : 14.5152;
    cell_leakage_power : 1388.605;
    leakage_power () {
      value : 1153.863;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1153.861;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1858.091;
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
      capacitance : 0.003130;
      rise_capacitance : 0.003117;
      fall_capacitance : 0.003143;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003131;
      rise_capacitance : 0.003118;
      fall_capacitance : 0.003144;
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
            "0.05799, 0.06766, 0.08480, 0.12560, 0.19285", \
            "0.07216, 0.08184, 0.09906, 0.13994, 0.20725", \
            "0.10185, 0.11160, 0.12884, 0.16988, 0.23734", \
            "0.15099, 0.16275, 0.18106, 0.22227, 0.28966", \
            "0.19659, 0.21201, 0.23340, 0.27555, 0.34262" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01926, 0.03011, 0.05242, 0.10968, 0.20573", \
            "0.01948, 0.03038, 0.05255, 0.10969, 0.20565", \
            "0.02136, 0.03119, 0.05301, 0.10984, 0.20567", \
            "0.03070, 0.03889, 0.05769, 0.11165, 0.20642", \
            "0.04540, 0.05285, 0.06808, 0.11662, 0.20892" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.20047, 0.22149, 0.25351, 0.31671, 0.41009", \
            "0.21214, 0.23305, 0.26486, 0.32801, 0.42141", \
            "0.24379, 0.26470, 0.29651, 0.35958, 0.45296", \
            "0.33079, 0.35157, 0.38314, 0.44599, 0.53942", \
            "0.46622, 0.48849, 0.52115, 0.58445, 0.67782" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05682, 0.07112, 0.09792, 0.16413, 0.27968", \
            "0.05675, 0.07109, 0.09770, 0.16418, 0.27964", \
            "0.05631, 0.07118, 0.09788, 0.16422, 0.27959", \
            "0.05674, 0.07157, 0.09781, 0.16446, 0.27982", \
            "0.06733, 0.07999, 0.10398, 0.16717, 0.28077" \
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
            "0.05792, 0.06759, 0.08472, 0.12551, 0.19277", \
            "0.07208, 0.08176, 0.09897, 0.13985, 0.20716", \
            "0.10175, 0.11150, 0.12873, 0.16977, 0.23724", \
            "0.15082, 0.16263, 0.18094, 0.22216, 0.28955", \
            "0.19633, 0.21177, 0.23315, 0.27529, 0.34238" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01924, 0.03009, 0.05242, 0.10968, 0.20573", \
            "0.01946, 0.03036, 0.05254, 0.10968, 0.20568", \
            "0.02133, 0.03118, 0.05300, 0.10985, 0.20568", \
            "0.03078, 0.03887, 0.05761, 0.11167, 0.20643", \
            "0.04542, 0.05287, 0.06814, 0.11664, 0.20897" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.20011, 0.22111, 0.25311, 0.31628, 0.40965", \
            "0.21178, 0.23268, 0.26447, 0.32760, 0.42098", \
            "0.24343, 0.26433, 0.29611, 0.35915, 0.45252", \
            "0.33042, 0.35125, 0.38279, 0.44560, 0.53902", \
            "0.46579, 0.48806, 0.52074, 0.58401, 0.67736" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05677, 0.07104, 0.09783, 0.16408, 0.27967", \
            "0.05667, 0.07101, 0.09763, 0.16412, 0.27961", \
            "0.05621, 0.07111, 0.09781, 0.16417, 0.27959", \
            "0.05716, 0.07164, 0.09796, 0.16432, 0.27974", \
            "0.06748, 0.08002, 0.10416, 0.16713, 0.28073" \
          );
        }
      }
    }
  }
  cell (asdc_or2_1) {
    area : 16.3296;
    cell_leakage_power : 823.243;
    leakage_power () {
      value : 985.861;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 714.653;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 736.267;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 541.117;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1138.318;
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
      capacitance : 0.003223;
      rise_capacitance : 0.003221;
      fall_capacitance : 0.003225;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003058;
      rise_capacitance : 0.003092;
      fall_capacitance : 0.003023;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003486;
      rise_capacitance : 0.003483;
      fall_capacitance : 0.003489;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003126;
      rise_capacitance : 0.003122;
      fall_capacitance : 0.003129;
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
            "0.05953, 0.07652, 0.10912, 0.18982, 0.32416", \
            "0.07369, 0.09083, 0.12355, 0.20432, 0.33863", \
            "0.10227, 0.11960, 0.15250, 0.23341, 0.36778", \
            "0.14857, 0.16737, 0.20058, 0.28172, 0.41612", \
            "0.19060, 0.21307, 0.24744, 0.32854, 0.46314" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02395, 0.04642, 0.09236, 0.20776, 0.39981", \
            "0.02460, 0.04677, 0.09240, 0.20761, 0.39978", \
            "0.02576, 0.04738, 0.09263, 0.20765, 0.39977", \
            "0.03241, 0.05104, 0.09416, 0.20828, 0.39993", \
            "0.04420, 0.05994, 0.09861, 0.20989, 0.40087" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.32181, 0.36317, 0.42380, 0.54460, 0.72743", \
            "0.33018, 0.37135, 0.43189, 0.55272, 0.73553", \
            "0.35388, 0.39502, 0.45540, 0.57625, 0.75906", \
            "0.41912, 0.46025, 0.52062, 0.64128, 0.82416", \
            "0.52740, 0.56910, 0.62967, 0.75049, 0.93346" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08065, 0.10888, 0.16137, 0.29406, 0.52640", \
            "0.08032, 0.10889, 0.16137, 0.29423, 0.52654", \
            "0.07971, 0.10866, 0.16156, 0.29427, 0.52646", \
            "0.08024, 0.10888, 0.16181, 0.29420, 0.52647", \
            "0.08383, 0.11132, 0.16333, 0.29504, 0.52668" \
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
            "0.05836, 0.07541, 0.10804, 0.18875, 0.32308", \
            "0.07239, 0.08965, 0.12233, 0.20313, 0.33744", \
            "0.10030, 0.11768, 0.15053, 0.23148, 0.36587", \
            "0.14434, 0.16323, 0.19647, 0.27775, 0.41206", \
            "0.18304, 0.20580, 0.24033, 0.32137, 0.45604" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02378, 0.04631, 0.09224, 0.20762, 0.39968", \
            "0.02409, 0.04668, 0.09224, 0.20750, 0.39968", \
            "0.02557, 0.04726, 0.09240, 0.20753, 0.39965", \
            "0.03256, 0.05147, 0.09429, 0.20825, 0.39979", \
            "0.04483, 0.06059, 0.09880, 0.20989, 0.40107" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.31309, 0.35435, 0.41496, 0.53579, 0.71874", \
            "0.31780, 0.35903, 0.41952, 0.54034, 0.72330", \
            "0.34223, 0.38333, 0.44367, 0.56455, 0.74751", \
            "0.41672, 0.45778, 0.51804, 0.63871, 0.82168", \
            "0.54298, 0.58446, 0.64492, 0.76564, 0.94865" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.07987, 0.10928, 0.16130, 0.29412, 0.52641", \
            "0.08013, 0.10870, 0.16124, 0.29421, 0.52641", \
            "0.07910, 0.10838, 0.16149, 0.29417, 0.52648", \
            "0.07957, 0.10891, 0.16156, 0.29432, 0.52648", \
            "0.08330, 0.11114, 0.16319, 0.29489, 0.52664" \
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
            "0.08293, 0.10123, 0.13427, 0.21506, 0.34941", \
            "0.09650, 0.11482, 0.14787, 0.22871, 0.36302", \
            "0.12336, 0.14175, 0.17498, 0.25596, 0.39025", \
            "0.17366, 0.19372, 0.22779, 0.30914, 0.44353", \
            "0.22356, 0.24690, 0.28289, 0.36473, 0.49947" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02832, 0.05009, 0.09498, 0.20987, 0.40190", \
            "0.02878, 0.05027, 0.09503, 0.20976, 0.40200", \
            "0.02916, 0.05073, 0.09532, 0.20976, 0.40190", \
            "0.03492, 0.05478, 0.09718, 0.21038, 0.40199", \
            "0.04463, 0.06236, 0.10197, 0.21220, 0.40299" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.20468, 0.23539, 0.28490, 0.39586, 0.57580", \
            "0.21691, 0.24746, 0.29689, 0.40788, 0.58783", \
            "0.24862, 0.27915, 0.32850, 0.43951, 0.61952", \
            "0.33534, 0.36569, 0.41488, 0.52598, 0.70613", \
            "0.47004, 0.50211, 0.55198, 0.66330, 0.84357" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05417, 0.08078, 0.13408, 0.27389, 0.51425", \
            "0.05406, 0.08066, 0.13385, 0.27395, 0.51416", \
            "0.05455, 0.08096, 0.13380, 0.27396, 0.51413", \
            "0.05508, 0.08089, 0.13395, 0.27403, 0.51423", \
            "0.06199, 0.08623, 0.13704, 0.27519, 0.51448" \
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
            "0.07595, 0.09436, 0.12760, 0.20857, 0.34300", \
            "0.08828, 0.10667, 0.13992, 0.22098, 0.35542", \
            "0.11445, 0.13307, 0.16646, 0.24764, 0.38216", \
            "0.15760, 0.17773, 0.21217, 0.29433, 0.42873", \
            "0.19590, 0.21947, 0.25506, 0.33698, 0.47252" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02847, 0.05002, 0.09502, 0.20983, 0.40190", \
            "0.02874, 0.05024, 0.09498, 0.20977, 0.40193", \
            "0.02995, 0.05114, 0.09536, 0.20973, 0.40187", \
            "0.03712, 0.05599, 0.09865, 0.21131, 0.40214", \
            "0.04914, 0.06508, 0.10330, 0.21383, 0.40463" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.17212, 0.20172, 0.25025, 0.36016, 0.53932", \
            "0.18217, 0.21186, 0.26031, 0.37020, 0.54936", \
            "0.21389, 0.24348, 0.29176, 0.40160, 0.58086", \
            "0.29961, 0.32900, 0.37718, 0.48709, 0.66651", \
            "0.42082, 0.45351, 0.50379, 0.61411, 0.79336" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05069, 0.07728, 0.13088, 0.27149, 0.51206", \
            "0.05094, 0.07736, 0.13087, 0.27143, 0.51210", \
            "0.05180, 0.07748, 0.13084, 0.27139, 0.51206", \
            "0.05225, 0.07839, 0.13138, 0.27165, 0.51211", \
            "0.06515, 0.08897, 0.13761, 0.27362, 0.51237" \
          );
        }
      }
    }
  }
}
