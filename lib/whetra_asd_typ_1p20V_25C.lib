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
    cell_leakage_power : 142.412;
    leakage_power () {
      value : 100.960;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 121.694;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 131.264;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 172.044;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 186.097;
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
      rise_capacitance : 0.003263;
      fall_capacitance : 0.003184;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003380;
      rise_capacitance : 0.003380;
      fall_capacitance : 0.003381;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003478;
      rise_capacitance : 0.003478;
      fall_capacitance : 0.003478;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003628;
      rise_capacitance : 0.003627;
      fall_capacitance : 0.003628;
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
            "0.05509, 0.06697, 0.08825, 0.14004, 0.22611", \
            "0.06665, 0.07856, 0.09993, 0.15180, 0.23788", \
            "0.08812, 0.10049, 0.12216, 0.17416, 0.26030", \
            "0.12089, 0.13499, 0.15759, 0.21003, 0.29637", \
            "0.14568, 0.16326, 0.18817, 0.24119, 0.32754" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01779, 0.03187, 0.06100, 0.13544, 0.26017", \
            "0.01783, 0.03189, 0.06100, 0.13544, 0.26017", \
            "0.01929, 0.03286, 0.06139, 0.13547, 0.26017", \
            "0.02452, 0.03684, 0.06361, 0.13636, 0.26054", \
            "0.03352, 0.04518, 0.06898, 0.13811, 0.26127" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.13108, 0.15014, 0.18030, 0.24657, 0.35312", \
            "0.14314, 0.16216, 0.19230, 0.25859, 0.36516", \
            "0.17432, 0.19328, 0.22334, 0.28966, 0.39628", \
            "0.25461, 0.27384, 0.30403, 0.37046, 0.47722", \
            "0.35807, 0.38008, 0.41236, 0.47992, 0.58695" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03239, 0.04847, 0.08026, 0.16330, 0.30597", \
            "0.03237, 0.04848, 0.08028, 0.16330, 0.30597", \
            "0.03240, 0.04852, 0.08031, 0.16331, 0.30597", \
            "0.03462, 0.05006, 0.08116, 0.16358, 0.30605", \
            "0.04402, 0.05867, 0.08761, 0.16689, 0.30749" \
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
            "0.05042, 0.06240, 0.08383, 0.13580, 0.22197", \
            "0.06184, 0.07381, 0.09532, 0.14739, 0.23360", \
            "0.08206, 0.09462, 0.11661, 0.16877, 0.25505", \
            "0.10920, 0.12331, 0.14573, 0.19842, 0.28532", \
            "0.12702, 0.14475, 0.16911, 0.22162, 0.30813" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01777, 0.03184, 0.06099, 0.13544, 0.26017", \
            "0.01793, 0.03193, 0.06100, 0.13544, 0.26017", \
            "0.02013, 0.03362, 0.06189, 0.13554, 0.26017", \
            "0.02673, 0.03794, 0.06424, 0.13736, 0.26132", \
            "0.03693, 0.04721, 0.06959, 0.13857, 0.26235" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.10909, 0.12756, 0.15709, 0.22270, 0.32885", \
            "0.12054, 0.13895, 0.16842, 0.23403, 0.34020", \
            "0.15162, 0.16991, 0.19930, 0.26495, 0.37121", \
            "0.22619, 0.24572, 0.27580, 0.34155, 0.44784", \
            "0.31483, 0.33757, 0.37032, 0.43790, 0.54477" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03036, 0.04645, 0.07839, 0.16181, 0.30480", \
            "0.03038, 0.04647, 0.07841, 0.16181, 0.30480", \
            "0.03046, 0.04657, 0.07850, 0.16183, 0.30480", \
            "0.03579, 0.05072, 0.08081, 0.16239, 0.30488", \
            "0.04635, 0.06087, 0.08908, 0.16743, 0.30706" \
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
            "0.04141, 0.05231, 0.07321, 0.12493, 0.21102", \
            "0.05413, 0.06511, 0.08615, 0.13798, 0.22410", \
            "0.07516, 0.08643, 0.10766, 0.15960, 0.24577", \
            "0.10378, 0.11646, 0.13790, 0.18994, 0.27626", \
            "0.12289, 0.13887, 0.16190, 0.21381, 0.29999" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01681, 0.03142, 0.06121, 0.13604, 0.26082", \
            "0.01699, 0.03146, 0.06121, 0.13604, 0.26082", \
            "0.01885, 0.03243, 0.06157, 0.13610, 0.26083", \
            "0.02498, 0.03625, 0.06321, 0.13679, 0.26123", \
            "0.03479, 0.04478, 0.06787, 0.13804, 0.26191" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19805, 0.22219, 0.25838, 0.33072, 0.43944", \
            "0.20652, 0.23059, 0.26672, 0.33903, 0.44775", \
            "0.22890, 0.25294, 0.28900, 0.36127, 0.47002", \
            "0.28908, 0.31309, 0.34910, 0.42140, 0.53024", \
            "0.37481, 0.40115, 0.43953, 0.51424, 0.62379" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04881, 0.06662, 0.09869, 0.17836, 0.31658", \
            "0.04880, 0.06662, 0.09869, 0.17836, 0.31658", \
            "0.04881, 0.06663, 0.09873, 0.17838, 0.31658", \
            "0.04979, 0.06735, 0.09922, 0.17860, 0.31665", \
            "0.05747, 0.07517, 0.10635, 0.18348, 0.31895" \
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
            "0.04068, 0.05164, 0.07261, 0.12439, 0.21051", \
            "0.05322, 0.06422, 0.08531, 0.13721, 0.22336", \
            "0.07327, 0.08458, 0.10588, 0.15785, 0.24406", \
            "0.09972, 0.11251, 0.13399, 0.18609, 0.27249", \
            "0.11573, 0.13204, 0.15528, 0.20721, 0.29340" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01664, 0.03128, 0.06111, 0.13596, 0.26076", \
            "0.01683, 0.03134, 0.06112, 0.13596, 0.26076", \
            "0.01888, 0.03245, 0.06155, 0.13604, 0.26076", \
            "0.02530, 0.03647, 0.06331, 0.13690, 0.26127", \
            "0.03560, 0.04558, 0.06833, 0.13817, 0.26203" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.19170, 0.21581, 0.25198, 0.32438, 0.43322", \
            "0.19965, 0.22371, 0.25983, 0.33219, 0.44103", \
            "0.22562, 0.24966, 0.28572, 0.35803, 0.46689", \
            "0.29856, 0.32250, 0.35847, 0.43075, 0.53966", \
            "0.40124, 0.42774, 0.46602, 0.54041, 0.64966" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04880, 0.06662, 0.09868, 0.17834, 0.31656", \
            "0.04881, 0.06662, 0.09870, 0.17834, 0.31656", \
            "0.04881, 0.06663, 0.09873, 0.17837, 0.31657", \
            "0.04940, 0.06715, 0.09912, 0.17855, 0.31663", \
            "0.05978, 0.07670, 0.10710, 0.18330, 0.31855" \
          );
        }
      }
    }
  }
}
