library (whetra_asd_typ_1p20V_25C) {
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
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (whetra_asd_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : whetra_asd_typ_1p20V_25C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
    index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
  }
  cell (asdc_and2_1) {
    area : 16.3296;
    cell_leakage_power : 142.416;
    leakage_power () {
      value : 100.965;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 121.699;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 131.270;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 172.046;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 186.100;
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
      capacitance : 0.003217;
      rise_capacitance : 0.003244;
      fall_capacitance : 0.003190;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003375;
      rise_capacitance : 0.003362;
      fall_capacitance : 0.003387;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003473;
      rise_capacitance : 0.003463;
      fall_capacitance : 0.003484;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003622;
      rise_capacitance : 0.003608;
      fall_capacitance : 0.003637;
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
            "0.05509, 0.06694, 0.08818, 0.13997, 0.22603", \
            "0.06687, 0.07880, 0.10014, 0.15194, 0.23803", \
            "0.08832, 0.10068, 0.12229, 0.17429, 0.26039", \
            "0.12081, 0.13509, 0.15774, 0.21013, 0.29646", \
            "0.14539, 0.16302, 0.18808, 0.24110, 0.32744" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01804, 0.03194, 0.06105, 0.13553, 0.26022", \
            "0.01823, 0.03225, 0.06107, 0.13558, 0.26024", \
            "0.02003, 0.03330, 0.06160, 0.13562, 0.26024", \
            "0.02582, 0.03771, 0.06421, 0.13681, 0.26067", \
            "0.03461, 0.04624, 0.06978, 0.13852, 0.26153" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.13070, 0.14982, 0.17996, 0.24614, 0.35267", \
            "0.14255, 0.16158, 0.19170, 0.25794, 0.36447", \
            "0.17427, 0.19329, 0.22335, 0.28960, 0.39617", \
            "0.25459, 0.27387, 0.30411, 0.37050, 0.47723", \
            "0.35796, 0.38015, 0.41251, 0.48005, 0.58703" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03356, 0.04917, 0.08053, 0.16335, 0.30603", \
            "0.03300, 0.04921, 0.08067, 0.16348, 0.30602", \
            "0.03346, 0.04926, 0.08066, 0.16346, 0.30604", \
            "0.03574, 0.05091, 0.08167, 0.16400, 0.30619", \
            "0.04535, 0.06010, 0.08844, 0.16737, 0.30790" \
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
            "0.05022, 0.06219, 0.08357, 0.13553, 0.22171", \
            "0.06193, 0.07388, 0.09539, 0.14739, 0.23359", \
            "0.08221, 0.09483, 0.11679, 0.16894, 0.25515", \
            "0.10909, 0.12332, 0.14582, 0.19849, 0.28537", \
            "0.12672, 0.14461, 0.16916, 0.22166, 0.30819" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01808, 0.03193, 0.06109, 0.13551, 0.26022", \
            "0.01838, 0.03215, 0.06107, 0.13553, 0.26024", \
            "0.02091, 0.03399, 0.06223, 0.13569, 0.26021", \
            "0.02763, 0.03899, 0.06487, 0.13786, 0.26144", \
            "0.03844, 0.04831, 0.07065, 0.13904, 0.26265" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10900, 0.12748, 0.15698, 0.22250, 0.32861", \
            "0.12005, 0.13850, 0.16792, 0.23347, 0.33961", \
            "0.15169, 0.17004, 0.19939, 0.26498, 0.37119", \
            "0.22625, 0.24583, 0.27593, 0.34168, 0.44794", \
            "0.31459, 0.33766, 0.37051, 0.43809, 0.54491" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03147, 0.04700, 0.07862, 0.16187, 0.30484", \
            "0.03140, 0.04695, 0.07867, 0.16198, 0.30486", \
            "0.03131, 0.04726, 0.07878, 0.16199, 0.30489", \
            "0.03701, 0.05152, 0.08133, 0.16289, 0.30499", \
            "0.04802, 0.06229, 0.09015, 0.16796, 0.30734" \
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
            "0.04119, 0.05208, 0.07294, 0.12469, 0.21077", \
            "0.05415, 0.06517, 0.08618, 0.13795, 0.22408", \
            "0.07521, 0.08652, 0.10769, 0.15966, 0.24578", \
            "0.10363, 0.11648, 0.13795, 0.18995, 0.27627", \
            "0.12263, 0.13875, 0.16193, 0.21385, 0.29999" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01718, 0.03144, 0.06130, 0.13613, 0.26087", \
            "0.01725, 0.03177, 0.06133, 0.13620, 0.26089", \
            "0.01952, 0.03271, 0.06185, 0.13623, 0.26089", \
            "0.02592, 0.03711, 0.06360, 0.13705, 0.26134", \
            "0.03605, 0.04575, 0.06880, 0.13854, 0.26242" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19729, 0.22150, 0.25778, 0.33010, 0.43877", \
            "0.20645, 0.23057, 0.26670, 0.33899, 0.44764", \
            "0.22873, 0.25287, 0.28898, 0.36121, 0.46990", \
            "0.28914, 0.31339, 0.34939, 0.42163, 0.53044", \
            "0.37477, 0.40136, 0.43982, 0.51452, 0.62405" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05002, 0.06746, 0.09943, 0.17860, 0.31672", \
            "0.05016, 0.06751, 0.09939, 0.17868, 0.31666", \
            "0.04999, 0.06748, 0.09946, 0.17874, 0.31670", \
            "0.05139, 0.06880, 0.09977, 0.17903, 0.31679", \
            "0.05999, 0.07693, 0.10755, 0.18422, 0.31943" \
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
            "0.04052, 0.05154, 0.07242, 0.12422, 0.21033", \
            "0.05319, 0.06423, 0.08527, 0.13713, 0.22330", \
            "0.07331, 0.08467, 0.10591, 0.15789, 0.24406", \
            "0.09958, 0.11251, 0.13402, 0.18611, 0.27251", \
            "0.11543, 0.13191, 0.15535, 0.20727, 0.29347" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01700, 0.03132, 0.06125, 0.13603, 0.26081", \
            "0.01724, 0.03172, 0.06119, 0.13611, 0.26080", \
            "0.01956, 0.03274, 0.06173, 0.13616, 0.26081", \
            "0.02611, 0.03741, 0.06379, 0.13712, 0.26135", \
            "0.03706, 0.04662, 0.06938, 0.13854, 0.26248" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19116, 0.21526, 0.25154, 0.32391, 0.43269", \
            "0.19876, 0.22292, 0.25907, 0.33140, 0.44019", \
            "0.22523, 0.24933, 0.28544, 0.35773, 0.46654", \
            "0.29881, 0.32284, 0.35875, 0.43096, 0.53983", \
            "0.40102, 0.42786, 0.46624, 0.54065, 0.64989" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05015, 0.06768, 0.09945, 0.17869, 0.31665", \
            "0.05005, 0.06746, 0.09938, 0.17873, 0.31668", \
            "0.05001, 0.06740, 0.09942, 0.17876, 0.31667", \
            "0.05124, 0.06856, 0.09960, 0.17895, 0.31680", \
            "0.06225, 0.07841, 0.10819, 0.18407, 0.31897" \
          );
        }
      }
    }
  }
  cell (asdc_buf_1) {
    area : 12.7008;
    cell_leakage_power : 141.941;
    leakage_power () {
      value : 127.072;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 127.073;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 171.677;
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
      capacitance : 0.003263;
      rise_capacitance : 0.003258;
      fall_capacitance : 0.003267;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003348;
      rise_capacitance : 0.003343;
      fall_capacitance : 0.003353;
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
            "0.03761, 0.04855, 0.06932, 0.12099, 0.20703", \
            "0.04982, 0.06085, 0.08182, 0.13355, 0.21962", \
            "0.06832, 0.07966, 0.10082, 0.15272, 0.23881", \
            "0.09193, 0.10495, 0.12636, 0.17828, 0.26452", \
            "0.10550, 0.12211, 0.14531, 0.19703, 0.28307" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01534, 0.02993, 0.05986, 0.13465, 0.25942", \
            "0.01583, 0.03031, 0.05985, 0.13465, 0.25943", \
            "0.01826, 0.03134, 0.06038, 0.13483, 0.25949", \
            "0.02494, 0.03600, 0.06231, 0.13561, 0.25991", \
            "0.03559, 0.04500, 0.06768, 0.13717, 0.26105" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10259, 0.12061, 0.14955, 0.21456, 0.32045", \
            "0.11478, 0.13274, 0.16162, 0.22670, 0.33264", \
            "0.14701, 0.16486, 0.19370, 0.25887, 0.36491", \
            "0.22032, 0.23956, 0.26932, 0.33471, 0.44081", \
            "0.30686, 0.32920, 0.36145, 0.42846, 0.53514" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03050, 0.04612, 0.07787, 0.16157, 0.30477", \
            "0.03058, 0.04611, 0.07805, 0.16164, 0.30477", \
            "0.03063, 0.04637, 0.07807, 0.16159, 0.30481", \
            "0.03689, 0.05145, 0.08093, 0.16259, 0.30491", \
            "0.04743, 0.06157, 0.08911, 0.16729, 0.30738" \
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
            "0.03778, 0.04867, 0.06941, 0.12107, 0.20711", \
            "0.04986, 0.06077, 0.08178, 0.13347, 0.21955", \
            "0.06796, 0.07917, 0.10031, 0.15219, 0.23830", \
            "0.09104, 0.10373, 0.12503, 0.17696, 0.26317", \
            "0.10409, 0.12014, 0.14304, 0.19472, 0.28074" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01615, 0.03077, 0.06065, 0.13553, 0.26031", \
            "0.01659, 0.03107, 0.06072, 0.13550, 0.26033", \
            "0.01880, 0.03209, 0.06117, 0.13570, 0.26034", \
            "0.02535, 0.03663, 0.06313, 0.13644, 0.26081", \
            "0.03589, 0.04534, 0.06823, 0.13805, 0.26194" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10134, 0.11889, 0.14748, 0.21231, 0.31816", \
            "0.11366, 0.13111, 0.15965, 0.22454, 0.33044", \
            "0.14586, 0.16320, 0.19174, 0.25673, 0.36272", \
            "0.21833, 0.23705, 0.26651, 0.33173, 0.43777", \
            "0.30387, 0.32558, 0.35732, 0.42403, 0.53070" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03078, 0.04659, 0.07842, 0.16239, 0.30574", \
            "0.03091, 0.04658, 0.07855, 0.16238, 0.30576", \
            "0.03128, 0.04673, 0.07864, 0.16247, 0.30576", \
            "0.03726, 0.05162, 0.08155, 0.16330, 0.30588", \
            "0.04815, 0.06186, 0.08953, 0.16806, 0.30821" \
          );
        }
      }
    }
  }
  cell (asdc_buf_2) {
    area : 14.5152;
    cell_leakage_power : 234.404;
    leakage_power () {
      value : 209.163;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 209.165;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 284.884;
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
      capacitance : 0.003258;
      rise_capacitance : 0.003245;
      fall_capacitance : 0.003271;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003258;
      rise_capacitance : 0.003245;
      fall_capacitance : 0.003271;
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
            "0.03952, 0.04583, 0.05689, 0.08309, 0.12623", \
            "0.05280, 0.05905, 0.07015, 0.09649, 0.13966", \
            "0.07547, 0.08226, 0.09364, 0.12001, 0.16324", \
            "0.10666, 0.11549, 0.12829, 0.15495, 0.19811", \
            "0.12939, 0.14103, 0.15715, 0.18569, 0.22852" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01259, 0.01959, 0.03401, 0.07116, 0.13344", \
            "0.01281, 0.01975, 0.03416, 0.07115, 0.13349", \
            "0.01630, 0.02222, 0.03544, 0.07161, 0.13355", \
            "0.02509, 0.02999, 0.04095, 0.07399, 0.13493", \
            "0.03681, 0.04235, 0.05169, 0.07988, 0.13717" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12703, 0.13999, 0.15964, 0.19804, 0.25396", \
            "0.13890, 0.15180, 0.17134, 0.20974, 0.26567", \
            "0.17065, 0.18355, 0.20306, 0.24135, 0.29729", \
            "0.25150, 0.26453, 0.28420, 0.32249, 0.37844", \
            "0.35433, 0.36992, 0.39246, 0.43350, 0.49054" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03535, 0.04414, 0.06014, 0.09989, 0.16821", \
            "0.03516, 0.04400, 0.06017, 0.09984, 0.16826", \
            "0.03538, 0.04413, 0.06027, 0.09992, 0.16832", \
            "0.03887, 0.04706, 0.06211, 0.10071, 0.16859", \
            "0.05253, 0.06088, 0.07485, 0.11007, 0.17385" \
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
            "0.03948, 0.04578, 0.05684, 0.08304, 0.12619", \
            "0.05275, 0.05900, 0.07010, 0.09644, 0.13962", \
            "0.07539, 0.08218, 0.09355, 0.11993, 0.16316", \
            "0.10653, 0.11536, 0.12816, 0.15482, 0.19799", \
            "0.12919, 0.14084, 0.15695, 0.18549, 0.22832" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01258, 0.01959, 0.03400, 0.07116, 0.13345", \
            "0.01280, 0.01974, 0.03415, 0.07115, 0.13350", \
            "0.01628, 0.02220, 0.03543, 0.07161, 0.13356", \
            "0.02509, 0.02999, 0.04095, 0.07399, 0.13494", \
            "0.03681, 0.04235, 0.05169, 0.07987, 0.13717" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12682, 0.13977, 0.15940, 0.19779, 0.25372", \
            "0.13870, 0.15158, 0.17111, 0.20950, 0.26541", \
            "0.17041, 0.18333, 0.20284, 0.24111, 0.29702", \
            "0.25128, 0.26433, 0.28394, 0.32223, 0.37816", \
            "0.35391, 0.36957, 0.39215, 0.43315, 0.49018" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03532, 0.04408, 0.06011, 0.09984, 0.16818", \
            "0.03515, 0.04394, 0.06013, 0.09982, 0.16821", \
            "0.03525, 0.04423, 0.06020, 0.09990, 0.16824", \
            "0.03874, 0.04704, 0.06199, 0.10081, 0.16864", \
            "0.05288, 0.06100, 0.07522, 0.11010, 0.17388" \
          );
        }
      }
    }
  }
  cell (asdc_or2_1) {
    area : 16.3296;
    cell_leakage_power : 142.419;
    leakage_power () {
      value : 172.050;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 131.274;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 121.703;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 100.965;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 186.104;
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
      capacitance : 0.003361;
      rise_capacitance : 0.003354;
      fall_capacitance : 0.003368;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003200;
      rise_capacitance : 0.003233;
      fall_capacitance : 0.003166;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003622;
      rise_capacitance : 0.003614;
      fall_capacitance : 0.003631;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003265;
      rise_capacitance : 0.003261;
      fall_capacitance : 0.003269;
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
            "0.04041, 0.05146, 0.07237, 0.12414, 0.21024", \
            "0.05345, 0.06457, 0.08561, 0.13744, 0.22358", \
            "0.07474, 0.08624, 0.10747, 0.15947, 0.24560", \
            "0.10327, 0.11665, 0.13826, 0.19028, 0.27663", \
            "0.12242, 0.13933, 0.16287, 0.21481, 0.30102" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01582, 0.02999, 0.05984, 0.13460, 0.25936", \
            "0.01580, 0.03033, 0.05984, 0.13459, 0.25938", \
            "0.01832, 0.03135, 0.06039, 0.13473, 0.25938", \
            "0.02511, 0.03599, 0.06226, 0.13560, 0.25983", \
            "0.03497, 0.04486, 0.06745, 0.13708, 0.26086" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19777, 0.22313, 0.26021, 0.33321, 0.44217", \
            "0.20695, 0.23212, 0.26908, 0.34206, 0.45101", \
            "0.22916, 0.25437, 0.29133, 0.36425, 0.47321", \
            "0.28965, 0.31507, 0.35187, 0.42475, 0.53380", \
            "0.37584, 0.40352, 0.44278, 0.51817, 0.62794" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04867, 0.06663, 0.09865, 0.17766, 0.31531", \
            "0.04880, 0.06642, 0.09838, 0.17768, 0.31533", \
            "0.04827, 0.06650, 0.09844, 0.17781, 0.31536", \
            "0.04988, 0.06761, 0.09907, 0.17788, 0.31536", \
            "0.05772, 0.07589, 0.10652, 0.18303, 0.31786" \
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
            "0.03972, 0.05083, 0.07175, 0.12355, 0.20964", \
            "0.05248, 0.06361, 0.08471, 0.13655, 0.22271", \
            "0.07281, 0.08434, 0.10561, 0.15757, 0.24375", \
            "0.09925, 0.11274, 0.13440, 0.18647, 0.27288", \
            "0.11522, 0.13252, 0.15633, 0.20834, 0.29447" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01541, 0.02986, 0.05974, 0.13454, 0.25929", \
            "0.01579, 0.03022, 0.05975, 0.13458, 0.25928", \
            "0.01831, 0.03135, 0.06020, 0.13467, 0.25934", \
            "0.02551, 0.03623, 0.06238, 0.13562, 0.25984", \
            "0.03604, 0.04569, 0.06818, 0.13726, 0.26103" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19150, 0.21672, 0.25381, 0.32687, 0.43591", \
            "0.19924, 0.22454, 0.26149, 0.33450, 0.44353", \
            "0.22551, 0.25077, 0.28769, 0.36065, 0.46969", \
            "0.29916, 0.32433, 0.36105, 0.43392, 0.54301", \
            "0.40206, 0.43007, 0.46936, 0.54442, 0.65389" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04849, 0.06642, 0.09865, 0.17761, 0.31529", \
            "0.04837, 0.06652, 0.09859, 0.17761, 0.31531", \
            "0.04813, 0.06651, 0.09845, 0.17772, 0.31531", \
            "0.04974, 0.06731, 0.09901, 0.17780, 0.31542", \
            "0.06034, 0.07691, 0.10737, 0.18278, 0.31747" \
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
            "0.05499, 0.06677, 0.08800, 0.13984, 0.22594", \
            "0.06676, 0.07861, 0.09995, 0.15177, 0.23791", \
            "0.08809, 0.10037, 0.12199, 0.17400, 0.26013", \
            "0.12036, 0.13448, 0.15706, 0.20944, 0.29581", \
            "0.14445, 0.16190, 0.18681, 0.23979, 0.32614" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01831, 0.03227, 0.06145, 0.13599, 0.26072", \
            "0.01860, 0.03256, 0.06154, 0.13604, 0.26075", \
            "0.02018, 0.03358, 0.06208, 0.13608, 0.26074", \
            "0.02618, 0.03804, 0.06456, 0.13737, 0.26120", \
            "0.03490, 0.04651, 0.07005, 0.13913, 0.26231" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12992, 0.14874, 0.17869, 0.24480, 0.35135", \
            "0.14178, 0.16053, 0.19042, 0.25659, 0.36315", \
            "0.17352, 0.19224, 0.22209, 0.28825, 0.39484", \
            "0.25370, 0.27267, 0.30270, 0.36899, 0.47575", \
            "0.35636, 0.37834, 0.41042, 0.47781, 0.58480" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03362, 0.04925, 0.08079, 0.16373, 0.30655", \
            "0.03348, 0.04922, 0.08085, 0.16386, 0.30653", \
            "0.03351, 0.04950, 0.08085, 0.16385, 0.30654", \
            "0.03592, 0.05113, 0.08197, 0.16443, 0.30671", \
            "0.04589, 0.06036, 0.08870, 0.16787, 0.30843" \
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
            "0.05013, 0.06199, 0.08334, 0.13531, 0.22150", \
            "0.06178, 0.07368, 0.09511, 0.14713, 0.23335", \
            "0.08183, 0.09434, 0.11628, 0.16842, 0.25467", \
            "0.10833, 0.12238, 0.14480, 0.19740, 0.28436", \
            "0.12558, 0.14314, 0.16749, 0.21994, 0.30648" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01836, 0.03227, 0.06150, 0.13598, 0.26072", \
            "0.01861, 0.03270, 0.06150, 0.13597, 0.26074", \
            "0.02122, 0.03434, 0.06265, 0.13615, 0.26072", \
            "0.02799, 0.03913, 0.06511, 0.13828, 0.26195", \
            "0.03869, 0.04851, 0.07094, 0.13937, 0.26330" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10797, 0.12617, 0.15547, 0.22088, 0.32699", \
            "0.11924, 0.13740, 0.16660, 0.23204, 0.33819", \
            "0.15089, 0.16894, 0.19810, 0.26358, 0.36978", \
            "0.22502, 0.24432, 0.27424, 0.33986, 0.44613", \
            "0.31279, 0.33540, 0.36797, 0.43535, 0.54219" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03125, 0.04709, 0.07889, 0.16229, 0.30538", \
            "0.03136, 0.04705, 0.07895, 0.16237, 0.30538", \
            "0.03169, 0.04740, 0.07900, 0.16239, 0.30541", \
            "0.03736, 0.05165, 0.08163, 0.16335, 0.30552", \
            "0.04818, 0.06244, 0.09043, 0.16834, 0.30801" \
          );
        }
      }
    }
  }
}
