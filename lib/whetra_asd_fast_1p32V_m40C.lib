library (whetra_asd_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (whetra_asd_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : whetra_asd_fast_1p32V_m40C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
    index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
  }
  cell (asdc_and2_1) {
    area : 16.3296;
    cell_leakage_power : 190.978;
    leakage_power () {
      value : 168.247;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 165.976;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 183.599;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 206.914;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 230.155;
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
      capacitance : 0.003360;
      rise_capacitance : 0.003392;
      fall_capacitance : 0.003328;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003515;
      rise_capacitance : 0.003510;
      fall_capacitance : 0.003519;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003609;
      rise_capacitance : 0.003605;
      fall_capacitance : 0.003613;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003757;
      rise_capacitance : 0.003753;
      fall_capacitance : 0.003762;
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
            "0.03947, 0.04737, 0.06113, 0.09420, 0.14904", \
            "0.04869, 0.05671, 0.07059, 0.10371, 0.15857", \
            "0.06239, 0.07115, 0.08551, 0.11895, 0.17386", \
            "0.07655, 0.08734, 0.10310, 0.13698, 0.19204", \
            "0.07713, 0.09101, 0.10980, 0.14532, 0.20052" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01237, 0.02124, 0.03969, 0.08735, 0.16759", \
            "0.01276, 0.02159, 0.03980, 0.08736, 0.16759", \
            "0.01510, 0.02332, 0.04091, 0.08783, 0.16767", \
            "0.02076, 0.02850, 0.04417, 0.08915, 0.16838", \
            "0.02897, 0.03716, 0.05171, 0.09266, 0.16990" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08500, 0.09765, 0.11757, 0.16128, 0.23163", \
            "0.09695, 0.10951, 0.12940, 0.17315, 0.24353", \
            "0.12740, 0.13988, 0.15970, 0.20348, 0.27395", \
            "0.19183, 0.20571, 0.22651, 0.27082, 0.34131", \
            "0.26839, 0.28430, 0.30701, 0.35240, 0.42311" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02224, 0.03295, 0.05408, 0.11009, 0.20682", \
            "0.02223, 0.03288, 0.05409, 0.11010, 0.20682", \
            "0.02235, 0.03304, 0.05425, 0.11035, 0.20677", \
            "0.02794, 0.03784, 0.05763, 0.11184, 0.20755", \
            "0.03512, 0.04504, 0.06385, 0.11529, 0.20947" \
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
            "0.03599, 0.04398, 0.05784, 0.09104, 0.14596", \
            "0.04584, 0.05398, 0.06796, 0.10120, 0.15615", \
            "0.05844, 0.06721, 0.08167, 0.11552, 0.17046", \
            "0.07045, 0.08120, 0.09660, 0.13029, 0.18561", \
            "0.07040, 0.08403, 0.10212, 0.13673, 0.19182" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01231, 0.02122, 0.03969, 0.08735, 0.16762", \
            "0.01321, 0.02175, 0.03991, 0.08736, 0.16758", \
            "0.01601, 0.02400, 0.04149, 0.08844, 0.16782", \
            "0.02232, 0.02937, 0.04444, 0.08955, 0.16925", \
            "0.03077, 0.03821, 0.05149, 0.09243, 0.17031" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.07061, 0.08274, 0.10227, 0.14562, 0.21577", \
            "0.08245, 0.09458, 0.11400, 0.15735, 0.22754", \
            "0.11176, 0.12387, 0.14329, 0.18667, 0.25693", \
            "0.16711, 0.18114, 0.20209, 0.24639, 0.31669", \
            "0.23370, 0.24985, 0.27284, 0.31828, 0.38892" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02038, 0.03115, 0.05277, 0.10914, 0.20605", \
            "0.02074, 0.03132, 0.05276, 0.10913, 0.20610", \
            "0.02141, 0.03188, 0.05307, 0.10929, 0.20606", \
            "0.02839, 0.03839, 0.05803, 0.11168, 0.20707", \
            "0.03556, 0.04615, 0.06443, 0.11560, 0.20940" \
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
            "0.02994, 0.03699, 0.05038, 0.08337, 0.13823", \
            "0.04028, 0.04752, 0.06099, 0.09404, 0.14892", \
            "0.05319, 0.06098, 0.07465, 0.10787, 0.16278", \
            "0.06484, 0.07452, 0.08902, 0.12218, 0.17715", \
            "0.06245, 0.07494, 0.09193, 0.12570, 0.18056" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01132, 0.02052, 0.03954, 0.08763, 0.16799", \
            "0.01206, 0.02097, 0.03969, 0.08765, 0.16794", \
            "0.01482, 0.02260, 0.04045, 0.08816, 0.16806", \
            "0.02120, 0.02780, 0.04323, 0.08892, 0.16875", \
            "0.02932, 0.03646, 0.04976, 0.09124, 0.16975" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12366, 0.13929, 0.16299, 0.21061, 0.28240", \
            "0.13170, 0.14724, 0.17086, 0.21852, 0.29031", \
            "0.15214, 0.16766, 0.19126, 0.23885, 0.31068", \
            "0.20299, 0.21945, 0.24406, 0.29257, 0.36459", \
            "0.27211, 0.28990, 0.31611, 0.36645, 0.43979" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03270, 0.04440, 0.06590, 0.11975, 0.21349", \
            "0.03242, 0.04419, 0.06597, 0.11983, 0.21357", \
            "0.03249, 0.04446, 0.06612, 0.11995, 0.21349", \
            "0.03656, 0.04864, 0.06961, 0.12201, 0.21436", \
            "0.04171, 0.05403, 0.07507, 0.12685, 0.21835" \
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
            "0.02937, 0.03649, 0.04989, 0.08292, 0.13779", \
            "0.03933, 0.04659, 0.06008, 0.09318, 0.14808", \
            "0.05126, 0.05908, 0.07278, 0.10606, 0.16101", \
            "0.06073, 0.07057, 0.08515, 0.11834, 0.17333", \
            "0.05479, 0.06754, 0.08487, 0.11880, 0.17367" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01121, 0.02039, 0.03945, 0.08758, 0.16796", \
            "0.01197, 0.02090, 0.03957, 0.08758, 0.16791", \
            "0.01481, 0.02254, 0.04051, 0.08803, 0.16804", \
            "0.02133, 0.02807, 0.04335, 0.08902, 0.16882", \
            "0.03020, 0.03714, 0.05045, 0.09176, 0.17004" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.11955, 0.13510, 0.15878, 0.20645, 0.27831", \
            "0.12856, 0.14406, 0.16768, 0.21537, 0.28722", \
            "0.15537, 0.17090, 0.19446, 0.24208, 0.31397", \
            "0.21964, 0.23604, 0.26052, 0.30866, 0.38062", \
            "0.29898, 0.31712, 0.34342, 0.39354, 0.46684" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03241, 0.04440, 0.06574, 0.11978, 0.21344", \
            "0.03238, 0.04417, 0.06595, 0.11975, 0.21353", \
            "0.03227, 0.04438, 0.06597, 0.11998, 0.21349", \
            "0.03714, 0.04889, 0.06963, 0.12165, 0.21420", \
            "0.04474, 0.05654, 0.07656, 0.12731, 0.21843" \
          );
        }
      }
    }
  }
  cell (asdc_buf_1) {
    area : 12.7008;
    cell_leakage_power : 180.372;
    leakage_power () {
      value : 170.706;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 170.710;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 199.699;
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
      capacitance : 0.003406;
      rise_capacitance : 0.003402;
      fall_capacitance : 0.003410;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003492;
      rise_capacitance : 0.003488;
      fall_capacitance : 0.003496;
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
            "0.02740, 0.03445, 0.04780, 0.08075, 0.13556", \
            "0.03657, 0.04383, 0.05730, 0.09032, 0.14516", \
            "0.04738, 0.05523, 0.06884, 0.10202, 0.15691", \
            "0.05580, 0.06566, 0.08009, 0.11314, 0.16806", \
            "0.05080, 0.06348, 0.08045, 0.11407, 0.16893" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01025, 0.01948, 0.03854, 0.08670, 0.16702", \
            "0.01106, 0.02004, 0.03880, 0.08671, 0.16700", \
            "0.01399, 0.02160, 0.03952, 0.08717, 0.16713", \
            "0.02036, 0.02682, 0.04228, 0.08792, 0.16785", \
            "0.02852, 0.03562, 0.04876, 0.09038, 0.16885" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.06689, 0.07866, 0.09782, 0.14082, 0.21083", \
            "0.07934, 0.09114, 0.11022, 0.15327, 0.22331", \
            "0.10867, 0.12053, 0.13966, 0.18278, 0.25291", \
            "0.16309, 0.17680, 0.19738, 0.24135, 0.31157", \
            "0.22937, 0.24521, 0.26767, 0.31261, 0.38305" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01983, 0.03070, 0.05225, 0.10893, 0.20603", \
            "0.02027, 0.03076, 0.05229, 0.10893, 0.20605", \
            "0.02129, 0.03153, 0.05268, 0.10909, 0.20601", \
            "0.02801, 0.03779, 0.05745, 0.11154, 0.20702", \
            "0.03517, 0.04517, 0.06362, 0.11495, 0.20908" \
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
            "0.02749, 0.03449, 0.04782, 0.08077, 0.13558", \
            "0.03650, 0.04368, 0.05714, 0.09015, 0.14499", \
            "0.04703, 0.05470, 0.06829, 0.10145, 0.15636", \
            "0.05511, 0.06468, 0.07897, 0.11198, 0.16692", \
            "0.04975, 0.06205, 0.07871, 0.11225, 0.16710" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01070, 0.02002, 0.03909, 0.08724, 0.16761", \
            "0.01154, 0.02056, 0.03929, 0.08726, 0.16759", \
            "0.01431, 0.02205, 0.04000, 0.08773, 0.16773", \
            "0.02073, 0.02714, 0.04270, 0.08847, 0.16843", \
            "0.02901, 0.03571, 0.04901, 0.09106, 0.16970" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.06626, 0.07771, 0.09664, 0.13953, 0.20950", \
            "0.07874, 0.09022, 0.10908, 0.15200, 0.22203", \
            "0.10791, 0.11947, 0.13840, 0.18139, 0.25151", \
            "0.16173, 0.17503, 0.19530, 0.23911, 0.30932", \
            "0.22750, 0.24276, 0.26480, 0.30946, 0.37984" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02022, 0.03106, 0.05268, 0.10948, 0.20674", \
            "0.02062, 0.03103, 0.05268, 0.10949, 0.20670", \
            "0.02180, 0.03190, 0.05314, 0.10980, 0.20668", \
            "0.02835, 0.03817, 0.05784, 0.11197, 0.20767", \
            "0.03550, 0.04551, 0.06369, 0.11534, 0.20972" \
          );
        }
      }
    }
  }
  cell (asdc_buf_2) {
    area : 14.5152;
    cell_leakage_power : 321.575;
    leakage_power () {
      value : 305.202;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 305.200;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 354.323;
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
      capacitance : 0.003408;
      rise_capacitance : 0.003398;
      fall_capacitance : 0.003417;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003409;
      rise_capacitance : 0.003399;
      fall_capacitance : 0.003418;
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
            "0.02905, 0.03324, 0.04044, 0.05724, 0.08475", \
            "0.04001, 0.04432, 0.05162, 0.06848, 0.09602", \
            "0.05435, 0.05942, 0.06721, 0.08425, 0.11189", \
            "0.06889, 0.07571, 0.08536, 0.10328, 0.13071", \
            "0.07130, 0.07983, 0.09219, 0.11299, 0.14081" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00863, 0.01309, 0.02232, 0.04601, 0.08608", \
            "0.00982, 0.01390, 0.02262, 0.04613, 0.08607", \
            "0.01343, 0.01702, 0.02473, 0.04714, 0.08650", \
            "0.02112, 0.02468, 0.03120, 0.05031, 0.08794", \
            "0.03038, 0.03466, 0.04166, 0.05784, 0.09165" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08228, 0.09067, 0.10358, 0.12893, 0.16590", \
            "0.09443, 0.10278, 0.11563, 0.14095, 0.17793", \
            "0.12495, 0.13322, 0.14596, 0.17119, 0.20818", \
            "0.18967, 0.19892, 0.21293, 0.23928, 0.27660", \
            "0.26664, 0.27706, 0.29301, 0.32181, 0.36036" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02304, 0.02918, 0.04004, 0.06674, 0.11312", \
            "0.02296, 0.02913, 0.04002, 0.06680, 0.11316", \
            "0.02317, 0.02915, 0.04023, 0.06691, 0.11325", \
            "0.03080, 0.03655, 0.04652, 0.07113, 0.11538", \
            "0.04057, 0.04655, 0.05674, 0.07988, 0.12150" \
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
            "0.02902, 0.03321, 0.04042, 0.05722, 0.08473", \
            "0.03997, 0.04428, 0.05158, 0.06844, 0.09599", \
            "0.05428, 0.05935, 0.06715, 0.08419, 0.11184", \
            "0.06879, 0.07561, 0.08525, 0.10318, 0.13060", \
            "0.07116, 0.07969, 0.09204, 0.11284, 0.14067" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00863, 0.01310, 0.02232, 0.04602, 0.08609", \
            "0.00982, 0.01390, 0.02262, 0.04613, 0.08608", \
            "0.01343, 0.01701, 0.02473, 0.04714, 0.08650", \
            "0.02112, 0.02469, 0.03120, 0.05028, 0.08790", \
            "0.03036, 0.03464, 0.04166, 0.05784, 0.09164" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08213, 0.09056, 0.10345, 0.12879, 0.16575", \
            "0.09429, 0.10265, 0.11550, 0.14081, 0.17778", \
            "0.12484, 0.13309, 0.14583, 0.17106, 0.20803", \
            "0.18951, 0.19876, 0.21276, 0.23910, 0.27641", \
            "0.26641, 0.27681, 0.29275, 0.32155, 0.36009" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02309, 0.02909, 0.04007, 0.06674, 0.11314", \
            "0.02291, 0.02907, 0.03999, 0.06679, 0.11318", \
            "0.02314, 0.02918, 0.04021, 0.06694, 0.11326", \
            "0.03069, 0.03648, 0.04650, 0.07111, 0.11540", \
            "0.04058, 0.04650, 0.05670, 0.07985, 0.12149" \
          );
        }
      }
    }
  }
  cell (asdc_or2_1) {
    area : 16.3296;
    cell_leakage_power : 190.977;
    leakage_power () {
      value : 206.908;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 183.602;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 165.976;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 168.250;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 230.151;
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
      capacitance : 0.003506;
      rise_capacitance : 0.003502;
      fall_capacitance : 0.003511;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003349;
      rise_capacitance : 0.003382;
      fall_capacitance : 0.003317;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003764;
      rise_capacitance : 0.003760;
      fall_capacitance : 0.003768;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003408;
      rise_capacitance : 0.003404;
      fall_capacitance : 0.003412;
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
            "0.02944, 0.03661, 0.05003, 0.08305, 0.13790", \
            "0.03986, 0.04721, 0.06073, 0.09380, 0.14868", \
            "0.05289, 0.06088, 0.07461, 0.10788, 0.16277", \
            "0.06460, 0.07471, 0.08941, 0.12260, 0.17756", \
            "0.06222, 0.07534, 0.09274, 0.12664, 0.18151" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01048, 0.01959, 0.03858, 0.08667, 0.16699", \
            "0.01121, 0.02005, 0.03880, 0.08669, 0.16697", \
            "0.01403, 0.02187, 0.03954, 0.08721, 0.16707", \
            "0.02052, 0.02720, 0.04243, 0.08803, 0.16782", \
            "0.02867, 0.03599, 0.04921, 0.09035, 0.16876" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.12388, 0.14009, 0.16431, 0.21238, 0.28435", \
            "0.13185, 0.14803, 0.17217, 0.22026, 0.29222", \
            "0.15224, 0.16844, 0.19253, 0.24057, 0.31256", \
            "0.20321, 0.22038, 0.24556, 0.29446, 0.36666", \
            "0.27263, 0.29115, 0.31795, 0.36880, 0.44238" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03123, 0.04376, 0.06526, 0.11905, 0.21254", \
            "0.03133, 0.04336, 0.06532, 0.11910, 0.21257", \
            "0.03125, 0.04362, 0.06548, 0.11911, 0.21250", \
            "0.03531, 0.04773, 0.06885, 0.12119, 0.21336", \
            "0.04048, 0.05329, 0.07430, 0.12613, 0.21743" \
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
            "0.02887, 0.03606, 0.04948, 0.08250, 0.13737", \
            "0.03890, 0.04627, 0.05981, 0.09289, 0.14778", \
            "0.05096, 0.05898, 0.07273, 0.10603, 0.16095", \
            "0.06050, 0.07079, 0.08557, 0.11878, 0.17378", \
            "0.05461, 0.06801, 0.08574, 0.11982, 0.17469" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01025, 0.01949, 0.03848, 0.08663, 0.16696", \
            "0.01119, 0.01990, 0.03872, 0.08662, 0.16692", \
            "0.01404, 0.02186, 0.03957, 0.08718, 0.16704", \
            "0.02068, 0.02732, 0.04262, 0.08801, 0.16785", \
            "0.02924, 0.03678, 0.04992, 0.09067, 0.16889" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.11963, 0.13588, 0.16005, 0.20814, 0.28017", \
            "0.12865, 0.14483, 0.16898, 0.21709, 0.28910", \
            "0.15537, 0.17159, 0.19568, 0.24372, 0.31577", \
            "0.21985, 0.23703, 0.26202, 0.31057, 0.38269", \
            "0.29989, 0.31875, 0.34565, 0.39627, 0.46977" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.03147, 0.04362, 0.06524, 0.11904, 0.21260", \
            "0.03125, 0.04344, 0.06535, 0.11908, 0.21257", \
            "0.03119, 0.04369, 0.06544, 0.11912, 0.21253", \
            "0.03622, 0.04800, 0.06886, 0.12079, 0.21320", \
            "0.04332, 0.05550, 0.07609, 0.12679, 0.21757" \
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
            "0.03937, 0.04724, 0.06098, 0.09408, 0.14895", \
            "0.04864, 0.05659, 0.07045, 0.10358, 0.15847", \
            "0.06224, 0.07090, 0.08523, 0.11867, 0.17361", \
            "0.07614, 0.08680, 0.10248, 0.13635, 0.19143", \
            "0.07642, 0.09012, 0.10879, 0.14425, 0.19948" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01257, 0.02142, 0.03995, 0.08765, 0.16798", \
            "0.01294, 0.02182, 0.04005, 0.08769, 0.16795", \
            "0.01537, 0.02357, 0.04118, 0.08810, 0.16801", \
            "0.02105, 0.02868, 0.04441, 0.08947, 0.16876", \
            "0.02939, 0.03750, 0.05192, 0.09275, 0.17006" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08459, 0.09703, 0.11682, 0.16048, 0.23085", \
            "0.09651, 0.10891, 0.12867, 0.17236, 0.24277", \
            "0.12694, 0.13923, 0.15892, 0.20264, 0.27314", \
            "0.19114, 0.20475, 0.22540, 0.26963, 0.34016", \
            "0.26729, 0.28301, 0.30547, 0.35070, 0.42143" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02246, 0.03304, 0.05429, 0.11035, 0.20718", \
            "0.02248, 0.03306, 0.05428, 0.11037, 0.20718", \
            "0.02246, 0.03311, 0.05437, 0.11064, 0.20711", \
            "0.02814, 0.03795, 0.05773, 0.11205, 0.20788", \
            "0.03535, 0.04533, 0.06385, 0.11549, 0.20982" \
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
            "0.03596, 0.04387, 0.05770, 0.09090, 0.14583", \
            "0.04571, 0.05378, 0.06774, 0.10097, 0.15593", \
            "0.05808, 0.06674, 0.08116, 0.11501, 0.16998", \
            "0.06988, 0.08045, 0.09575, 0.12942, 0.18476", \
            "0.06958, 0.08297, 0.10087, 0.13539, 0.19051" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01256, 0.02146, 0.03995, 0.08766, 0.16798", \
            "0.01338, 0.02196, 0.04021, 0.08767, 0.16793", \
            "0.01614, 0.02411, 0.04174, 0.08874, 0.16817", \
            "0.02252, 0.02954, 0.04469, 0.08983, 0.16960", \
            "0.03104, 0.03834, 0.05158, 0.09251, 0.17053" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.07005, 0.08200, 0.10139, 0.14466, 0.21481", \
            "0.08198, 0.09392, 0.11322, 0.15649, 0.22668", \
            "0.11124, 0.12319, 0.14248, 0.18577, 0.25606", \
            "0.16625, 0.18003, 0.20080, 0.24502, 0.31532", \
            "0.23248, 0.24829, 0.27104, 0.31632, 0.38690" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02062, 0.03130, 0.05290, 0.10942, 0.20650", \
            "0.02091, 0.03139, 0.05292, 0.10942, 0.20646", \
            "0.02166, 0.03219, 0.05331, 0.10972, 0.20642", \
            "0.02862, 0.03868, 0.05819, 0.11207, 0.20741", \
            "0.03570, 0.04616, 0.06464, 0.11568, 0.20973" \
          );
        }
      }
    }
  }
}
