library (whetra_asd_fast_1p65V_m40C) {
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
  nom_voltage : 1.65;
  voltage_map (VDD, 1.65);
  voltage_map (VSS, 0);
  operating_conditions (whetra_asd_fast_1p65V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.65;
  }
  default_operating_conditions : whetra_asd_fast_1p65V_m40C;
  lu_table_template (delay_template_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
    index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
  }
  cell (asdc_and2_1) {
    area : 16.3296;
    cell_leakage_power : 660.254;
    leakage_power () {
      value : 585.725;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 557.386;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 612.260;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 664.590;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 881.307;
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
      capacitance : 0.003428;
      rise_capacitance : 0.003451;
      fall_capacitance : 0.003406;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003573;
      rise_capacitance : 0.003570;
      fall_capacitance : 0.003576;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003661;
      rise_capacitance : 0.003657;
      fall_capacitance : 0.003665;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003809;
      rise_capacitance : 0.003807;
      fall_capacitance : 0.003811;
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
            "0.02831, 0.03425, 0.04455, 0.06914, 0.10987", \
            "0.03318, 0.03942, 0.04996, 0.07462, 0.11536", \
            "0.03689, 0.04382, 0.05482, 0.07974, 0.12065", \
            "0.03065, 0.03932, 0.05197, 0.07775, 0.11878", \
            "0.00647, 0.01705, 0.03228, 0.06030, 0.10211" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00946, 0.01621, 0.03018, 0.06635, 0.12733", \
            "0.01042, 0.01685, 0.03063, 0.06642, 0.12749", \
            "0.01279, 0.01895, 0.03178, 0.06701, 0.12761", \
            "0.01809, 0.02446, 0.03614, 0.06909, 0.12871", \
            "0.02468, 0.03172, 0.04368, 0.07402, 0.13167" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.06151, 0.07082, 0.08585, 0.11889, 0.17203", \
            "0.07317, 0.08250, 0.09750, 0.13056, 0.18371", \
            "0.10031, 0.10967, 0.12471, 0.15775, 0.21092", \
            "0.15297, 0.16333, 0.17930, 0.21285, 0.26614", \
            "0.22398, 0.23536, 0.25250, 0.28693, 0.34018" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01672, 0.02500, 0.04097, 0.08333, 0.15667", \
            "0.01682, 0.02506, 0.04105, 0.08331, 0.15674", \
            "0.01814, 0.02605, 0.04166, 0.08363, 0.15678", \
            "0.02260, 0.03034, 0.04525, 0.08551, 0.15772", \
            "0.02750, 0.03546, 0.04992, 0.08840, 0.15914" \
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
            "0.02631, 0.03228, 0.04267, 0.06735, 0.10814", \
            "0.03185, 0.03813, 0.04885, 0.07363, 0.11441", \
            "0.03591, 0.04276, 0.05363, 0.07870, 0.11987", \
            "0.03166, 0.04010, 0.05228, 0.07762, 0.11869", \
            "0.01095, 0.02114, 0.03571, 0.06268, 0.10420" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00953, 0.01626, 0.03019, 0.06634, 0.12733", \
            "0.01086, 0.01735, 0.03093, 0.06651, 0.12735", \
            "0.01346, 0.01930, 0.03208, 0.06763, 0.12801", \
            "0.01882, 0.02474, 0.03599, 0.06900, 0.12906", \
            "0.02564, 0.03210, 0.04313, 0.07333, 0.13155" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05065, 0.05963, 0.07431, 0.10710, 0.16016", \
            "0.06220, 0.07112, 0.08575, 0.11854, 0.17162", \
            "0.08662, 0.09591, 0.11084, 0.14365, 0.19668", \
            "0.13268, 0.14287, 0.15877, 0.19226, 0.24556", \
            "0.19663, 0.20786, 0.22517, 0.25992, 0.31325" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01524, 0.02340, 0.03974, 0.08256, 0.15619", \
            "0.01528, 0.02344, 0.03982, 0.08255, 0.15630", \
            "0.01761, 0.02542, 0.04113, 0.08296, 0.15631", \
            "0.02180, 0.02985, 0.04482, 0.08539, 0.15759", \
            "0.02704, 0.03532, 0.05032, 0.08883, 0.15929" \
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
            "0.02237, 0.02768, 0.03765, 0.06216, 0.10291", \
            "0.02771, 0.03324, 0.04332, 0.06791, 0.10865", \
            "0.03067, 0.03687, 0.04712, 0.07173, 0.11257", \
            "0.02216, 0.03004, 0.04155, 0.06630, 0.10712", \
            "-0.00662, 0.00302, 0.01692, 0.04302, 0.08403" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00884, 0.01569, 0.03003, 0.06658, 0.12767", \
            "0.01001, 0.01632, 0.03040, 0.06669, 0.12773", \
            "0.01286, 0.01838, 0.03123, 0.06710, 0.12793", \
            "0.01823, 0.02385, 0.03501, 0.06834, 0.12869", \
            "0.02499, 0.03127, 0.04210, 0.07220, 0.13068" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08499, 0.09585, 0.11322, 0.14903, 0.20325", \
            "0.09188, 0.10268, 0.12004, 0.15585, 0.21008", \
            "0.11185, 0.12263, 0.13993, 0.17571, 0.22997", \
            "0.15856, 0.16988, 0.18798, 0.22479, 0.27970", \
            "0.22931, 0.24131, 0.26029, 0.29814, 0.35345" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02317, 0.03243, 0.04914, 0.09028, 0.16148", \
            "0.02320, 0.03234, 0.04917, 0.09025, 0.16155", \
            "0.02411, 0.03296, 0.04954, 0.09050, 0.16157", \
            "0.02719, 0.03622, 0.05283, 0.09325, 0.16333", \
            "0.03097, 0.04013, 0.05683, 0.09638, 0.16543" \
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
            "0.02192, 0.02725, 0.03724, 0.06179, 0.10255", \
            "0.02679, 0.03233, 0.04245, 0.06707, 0.10783", \
            "0.02876, 0.03499, 0.04526, 0.06992, 0.11082", \
            "0.01747, 0.02539, 0.03700, 0.06183, 0.10271", \
            "-0.01686, -0.00713, 0.00696, 0.03328, 0.07435" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00867, 0.01559, 0.02994, 0.06655, 0.12767", \
            "0.00997, 0.01628, 0.03034, 0.06665, 0.12768", \
            "0.01280, 0.01834, 0.03121, 0.06713, 0.12793", \
            "0.01842, 0.02393, 0.03508, 0.06851, 0.12870", \
            "0.02525, 0.03163, 0.04252, 0.07247, 0.13090" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08269, 0.09353, 0.11090, 0.14673, 0.20101", \
            "0.09274, 0.10354, 0.12091, 0.15675, 0.21104", \
            "0.11975, 0.13047, 0.14770, 0.18346, 0.23775", \
            "0.17698, 0.18832, 0.20635, 0.24309, 0.29783", \
            "0.25827, 0.27033, 0.28914, 0.32654, 0.38157" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02329, 0.03240, 0.04910, 0.09027, 0.16148", \
            "0.02322, 0.03241, 0.04914, 0.09026, 0.16154", \
            "0.02358, 0.03273, 0.04940, 0.09051, 0.16156", \
            "0.02827, 0.03710, 0.05332, 0.09348, 0.16328", \
            "0.03295, 0.04172, 0.05754, 0.09635, 0.16556" \
          );
        }
      }
    }
  }
  cell (asdc_buf_1) {
    area : 12.7008;
    cell_leakage_power : 647.870;
    leakage_power () {
      value : 576.306;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 576.306;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 790.998;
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
      capacitance : 0.003463;
      rise_capacitance : 0.003455;
      fall_capacitance : 0.003470;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003549;
      rise_capacitance : 0.003541;
      fall_capacitance : 0.003557;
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
            "0.02026, 0.02558, 0.03552, 0.06000, 0.10072", \
            "0.02461, 0.03012, 0.04017, 0.06476, 0.10547", \
            "0.02640, 0.03259, 0.04279, 0.06735, 0.10818", \
            "0.01715, 0.02503, 0.03643, 0.06118, 0.10203", \
            "-0.01086, -0.00128, 0.01241, 0.03839, 0.07959" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00801, 0.01490, 0.02927, 0.06586, 0.12698", \
            "0.00930, 0.01562, 0.02962, 0.06597, 0.12694", \
            "0.01195, 0.01755, 0.03042, 0.06632, 0.12720", \
            "0.01716, 0.02284, 0.03403, 0.06769, 0.12803", \
            "0.02356, 0.02999, 0.04069, 0.07131, 0.13021" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04810, 0.05690, 0.07131, 0.10384, 0.15678", \
            "0.06026, 0.06895, 0.08331, 0.11587, 0.16883", \
            "0.08456, 0.09369, 0.10842, 0.14103, 0.19396", \
            "0.13137, 0.14132, 0.15690, 0.19007, 0.24322", \
            "0.19769, 0.20863, 0.22553, 0.25982, 0.31298" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01485, 0.02293, 0.03936, 0.08239, 0.15616", \
            "0.01484, 0.02309, 0.03947, 0.08237, 0.15625", \
            "0.01724, 0.02520, 0.04085, 0.08280, 0.15625", \
            "0.02139, 0.02918, 0.04421, 0.08490, 0.15735", \
            "0.02625, 0.03447, 0.04928, 0.08806, 0.15892" \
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
            "0.02030, 0.02557, 0.03549, 0.05998, 0.10070", \
            "0.02449, 0.02994, 0.03998, 0.06454, 0.10526", \
            "0.02614, 0.03220, 0.04236, 0.06692, 0.10773", \
            "0.01667, 0.02434, 0.03560, 0.06031, 0.10118", \
            "-0.01160, -0.00224, 0.01123, 0.03707, 0.07830" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00834, 0.01531, 0.02969, 0.06629, 0.12743", \
            "0.00957, 0.01594, 0.03005, 0.06641, 0.12741", \
            "0.01222, 0.01784, 0.03083, 0.06674, 0.12765", \
            "0.01746, 0.02305, 0.03431, 0.06802, 0.12843", \
            "0.02398, 0.03014, 0.04091, 0.07176, 0.13087" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.04774, 0.05634, 0.07057, 0.10301, 0.15593", \
            "0.05988, 0.06835, 0.08257, 0.11503, 0.16798", \
            "0.08394, 0.09286, 0.10744, 0.13996, 0.19289", \
            "0.13044, 0.14013, 0.15549, 0.18851, 0.24165", \
            "0.19645, 0.20715, 0.22380, 0.25787, 0.31099" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01512, 0.02320, 0.03965, 0.08280, 0.15666", \
            "0.01526, 0.02337, 0.03978, 0.08278, 0.15675", \
            "0.01762, 0.02543, 0.04112, 0.08323, 0.15674", \
            "0.02174, 0.02946, 0.04439, 0.08515, 0.15785", \
            "0.02682, 0.03475, 0.04941, 0.08836, 0.15934" \
          );
        }
      }
    }
  }
  cell (asdc_buf_2) {
    area : 14.5152;
    cell_leakage_power : 1195.565;
    leakage_power () {
      value : 1064.317;
      when : "!A_T&A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1064.320;
      when : "A_T&!A_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 1458.057;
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
      capacitance : 0.003458;
      rise_capacitance : 0.003456;
      fall_capacitance : 0.003460;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003459;
      rise_capacitance : 0.003457;
      fall_capacitance : 0.003461;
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
            "0.02181, 0.02494, 0.03033, 0.04284, 0.06328", \
            "0.02789, 0.03131, 0.03688, 0.04951, 0.06994", \
            "0.03242, 0.03648, 0.04264, 0.05539, 0.07583", \
            "0.02798, 0.03299, 0.04067, 0.05476, 0.07519", \
            "0.00557, 0.01143, 0.02065, 0.03740, 0.05890" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00686, 0.01015, 0.01700, 0.03495, 0.06538", \
            "0.00854, 0.01150, 0.01789, 0.03528, 0.06546", \
            "0.01175, 0.01461, 0.02020, 0.03634, 0.06613", \
            "0.01792, 0.02101, 0.02646, 0.04033, 0.06784", \
            "0.02578, 0.02903, 0.03502, 0.04827, 0.07262" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05907, 0.06477, 0.07412, 0.09317, 0.12110", \
            "0.07084, 0.07655, 0.08591, 0.10490, 0.13283", \
            "0.09841, 0.10408, 0.11337, 0.13229, 0.16017", \
            "0.15164, 0.15777, 0.16786, 0.18789, 0.21628", \
            "0.22408, 0.23067, 0.24149, 0.26282, 0.29200" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01690, 0.02141, 0.02980, 0.05013, 0.08528", \
            "0.01686, 0.02137, 0.02982, 0.05014, 0.08527", \
            "0.01852, 0.02280, 0.03083, 0.05073, 0.08558", \
            "0.02467, 0.02862, 0.03656, 0.05547, 0.08864", \
            "0.03136, 0.03530, 0.04312, 0.06136, 0.09287" \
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
            "0.02179, 0.02492, 0.03030, 0.04282, 0.06326", \
            "0.02786, 0.03128, 0.03685, 0.04947, 0.06991", \
            "0.03238, 0.03644, 0.04259, 0.05534, 0.07578", \
            "0.02790, 0.03291, 0.04059, 0.05468, 0.07511", \
            "0.00547, 0.01134, 0.02055, 0.03729, 0.05879" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00686, 0.01015, 0.01700, 0.03496, 0.06539", \
            "0.00854, 0.01149, 0.01789, 0.03528, 0.06547", \
            "0.01176, 0.01461, 0.02020, 0.03634, 0.06615", \
            "0.01793, 0.02101, 0.02646, 0.04032, 0.06785", \
            "0.02580, 0.02903, 0.03502, 0.04826, 0.07262" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05900, 0.06469, 0.07404, 0.09308, 0.12100", \
            "0.07075, 0.07647, 0.08582, 0.10480, 0.13274", \
            "0.09831, 0.10399, 0.11327, 0.13219, 0.16007", \
            "0.15154, 0.15769, 0.16776, 0.18778, 0.21615", \
            "0.22392, 0.23050, 0.24132, 0.26263, 0.29181" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01692, 0.02139, 0.02976, 0.05012, 0.08529", \
            "0.01686, 0.02135, 0.02980, 0.05013, 0.08528", \
            "0.01852, 0.02279, 0.03082, 0.05071, 0.08559", \
            "0.02471, 0.02880, 0.03668, 0.05549, 0.08865", \
            "0.03134, 0.03527, 0.04307, 0.06137, 0.09283" \
          );
        }
      }
    }
  }
  cell (asdc_or2_1) {
    area : 16.3296;
    cell_leakage_power : 660.254;
    leakage_power () {
      value : 664.590;
      when : "!A_T&A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 612.260;
      when : "!A_T&A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 557.389;
      when : "A_T&!A_F&!B_T&B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 585.729;
      when : "A_T&!A_F&B_T&!B_F";
      related_pg_pin : "VDD";
    }
    leakage_power () {
      value : 881.301;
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
      capacitance : 0.003565;
      rise_capacitance : 0.003563;
      fall_capacitance : 0.003568;
      max_transition : 0.60000;
    }
    pin (A_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003418;
      rise_capacitance : 0.003441;
      fall_capacitance : 0.003395;
      max_transition : 0.60000;
    }
    pin (B_T) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003816;
      rise_capacitance : 0.003814;
      fall_capacitance : 0.003818;
      max_transition : 0.60000;
    }
    pin (B_F) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      capacitance : 0.003460;
      rise_capacitance : 0.003456;
      fall_capacitance : 0.003464;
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
            "0.02201, 0.02741, 0.03740, 0.06193, 0.10267", \
            "0.02742, 0.03308, 0.04321, 0.06781, 0.10855", \
            "0.03042, 0.03681, 0.04715, 0.07177, 0.11266", \
            "0.02195, 0.03014, 0.04185, 0.06666, 0.10749", \
            "-0.00674, 0.00326, 0.01746, 0.04373, 0.08474" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00818, 0.01500, 0.02930, 0.06584, 0.12692", \
            "0.00957, 0.01571, 0.02970, 0.06594, 0.12707", \
            "0.01222, 0.01785, 0.03057, 0.06635, 0.12720", \
            "0.01769, 0.02342, 0.03443, 0.06774, 0.12797", \
            "0.02425, 0.03074, 0.04167, 0.07163, 0.13001" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08518, 0.09636, 0.11404, 0.15015, 0.20451", \
            "0.09197, 0.10313, 0.12080, 0.15690, 0.21128", \
            "0.11196, 0.12309, 0.14069, 0.17677, 0.23115", \
            "0.15872, 0.17045, 0.18886, 0.22600, 0.28105", \
            "0.22958, 0.24201, 0.26132, 0.29952, 0.35500" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02240, 0.03175, 0.04862, 0.08971, 0.16075", \
            "0.02249, 0.03172, 0.04863, 0.08968, 0.16080", \
            "0.02315, 0.03222, 0.04895, 0.08999, 0.16084", \
            "0.02623, 0.03557, 0.05226, 0.09267, 0.16262", \
            "0.03024, 0.03959, 0.05618, 0.09583, 0.16483" \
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
            "0.02152, 0.02693, 0.03695, 0.06149, 0.10224", \
            "0.02649, 0.03214, 0.04229, 0.06691, 0.10767", \
            "0.02850, 0.03494, 0.04529, 0.06995, 0.11084", \
            "0.01730, 0.02553, 0.03735, 0.06222, 0.10309", \
            "-0.01694, -0.00683, 0.00756, 0.03406, 0.07511" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00804, 0.01490, 0.02922, 0.06581, 0.12692", \
            "0.00940, 0.01568, 0.02959, 0.06592, 0.12693", \
            "0.01226, 0.01780, 0.03060, 0.06639, 0.12718", \
            "0.01772, 0.02346, 0.03454, 0.06768, 0.12794", \
            "0.02457, 0.03097, 0.04207, 0.07184, 0.13009" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.08282, 0.09398, 0.11166, 0.14778, 0.20218", \
            "0.09278, 0.10394, 0.12161, 0.15774, 0.21215", \
            "0.11982, 0.13088, 0.14841, 0.18447, 0.23887", \
            "0.17734, 0.18907, 0.20742, 0.24447, 0.29933", \
            "0.25893, 0.27130, 0.29045, 0.32821, 0.38340" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.02249, 0.03172, 0.04861, 0.08971, 0.16074", \
            "0.02247, 0.03173, 0.04860, 0.08967, 0.16082", \
            "0.02279, 0.03198, 0.04881, 0.08994, 0.16084", \
            "0.02743, 0.03646, 0.05283, 0.09289, 0.16254", \
            "0.03210, 0.04099, 0.05707, 0.09594, 0.16491" \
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
            "0.02829, 0.03418, 0.04448, 0.06908, 0.10984", \
            "0.03316, 0.03932, 0.04984, 0.07452, 0.11528", \
            "0.03674, 0.04360, 0.05456, 0.07950, 0.12042", \
            "0.03035, 0.03892, 0.05149, 0.07724, 0.11831", \
            "0.00599, 0.01645, 0.03158, 0.05952, 0.10137" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00963, 0.01635, 0.03036, 0.06659, 0.12760", \
            "0.01058, 0.01716, 0.03082, 0.06667, 0.12774", \
            "0.01295, 0.01903, 0.03202, 0.06727, 0.12789", \
            "0.01827, 0.02462, 0.03629, 0.06931, 0.12902", \
            "0.02493, 0.03194, 0.04383, 0.07425, 0.13201" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.06141, 0.07059, 0.08552, 0.11851, 0.17167", \
            "0.07292, 0.08211, 0.09702, 0.13004, 0.18321", \
            "0.10005, 0.10926, 0.12420, 0.15721, 0.21039", \
            "0.15242, 0.16270, 0.17853, 0.21200, 0.26531", \
            "0.22331, 0.23452, 0.25151, 0.28581, 0.33905" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01691, 0.02507, 0.04109, 0.08356, 0.15694", \
            "0.01699, 0.02514, 0.04120, 0.08351, 0.15692", \
            "0.01820, 0.02615, 0.04179, 0.08379, 0.15703", \
            "0.02283, 0.03049, 0.04537, 0.08570, 0.15803", \
            "0.02766, 0.03554, 0.04992, 0.08852, 0.15938" \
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
            "0.02628, 0.03220, 0.04256, 0.06724, 0.10805", \
            "0.03171, 0.03794, 0.04863, 0.07340, 0.11421", \
            "0.03566, 0.04240, 0.05323, 0.07829, 0.11949", \
            "0.03124, 0.03956, 0.05165, 0.07695, 0.11804", \
            "0.01035, 0.02040, 0.03483, 0.06170, 0.10323" \
          );
        }
        rise_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.00968, 0.01643, 0.03039, 0.06657, 0.12761", \
            "0.01101, 0.01751, 0.03111, 0.06675, 0.12762", \
            "0.01346, 0.01938, 0.03223, 0.06787, 0.12829", \
            "0.01897, 0.02484, 0.03609, 0.06924, 0.12940", \
            "0.02587, 0.03225, 0.04329, 0.07353, 0.13189" \
          );
        }
        cell_fall (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.05037, 0.05926, 0.07382, 0.10656, 0.15961", \
            "0.06192, 0.07072, 0.08526, 0.11800, 0.17108", \
            "0.08617, 0.09538, 0.11021, 0.14298, 0.19603", \
            "0.13211, 0.14213, 0.15789, 0.19128, 0.24458", \
            "0.19576, 0.20689, 0.22405, 0.25867, 0.31197" \
          );
        }
        fall_transition (delay_template_5x5) {
          index_1 ("0.02000, 0.05000, 0.12000, 0.30000, 0.60000");
          index_2 ("0.00100, 0.00400, 0.01000, 0.02500, 0.05000");
          values ( \
            "0.01541, 0.02346, 0.03981, 0.08277, 0.15648", \
            "0.01541, 0.02363, 0.03991, 0.08275, 0.15650", \
            "0.01779, 0.02560, 0.04125, 0.08326, 0.15659", \
            "0.02192, 0.02994, 0.04497, 0.08545, 0.15781", \
            "0.02740, 0.03549, 0.05038, 0.08897, 0.15952" \
          );
        }
      }
    }
  }
}
