/* llsc__o21ai_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__o21ai_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__o21ai_1.spice (sha256 of its sorted cards 7abc003c7f08b69d).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__o21ai_1__ffhot") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.95;
  nom_temperature : 125;
  default_max_transition : 1.5;
  operating_conditions ("ffhot") {
    process : 1;
    voltage : 1.95;
    temperature : 125;
  }
  default_operating_conditions : "ffhot";
  voltage_map (VPWR, 1.95);
  voltage_map (VPB, 1.95);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
  }
  lu_table_template (delay_12) {
    variable_1 : input_net_transition;
    index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
  }
  lu_table_template (constraint_5x5) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
    index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
    index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
  }
  power_lut_template (energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
  }
  cell ("llsc__o21ai_1") {
    area : 7.992;
    cell_leakage_power : 0.0492741;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 0.0273269;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.078196;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.0370603;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.0654625;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.0370603;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.0565182;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.0370603;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.0555083;
      related_pg_pin : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00310168;
      rise_capacitance : 0.00310626;
      fall_capacitance : 0.0030971;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00321363;
      rise_capacitance : 0.00321829;
      fall_capacitance : 0.00320897;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0032915;
      rise_capacitance : 0.00329227;
      fall_capacitance : 0.00329072;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 | A2) & B1)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.14588, 0.20326, 0.29736, 0.48391, 0.85557", \
"0.16255, 0.21997, 0.31429, 0.50118, 0.87312", \
"0.19966, 0.25632, 0.35022, 0.53704, 0.90913", \
"0.27244, 0.334, 0.42617, 0.61152, 0.9828", \
"0.38456, 0.46505, 0.57824, 0.7667, 1.13438" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.16123, 0.23963, 0.36984, 0.63083, 1.15174", \
"0.16095, 0.23959, 0.3698, 0.63091, 1.15174", \
"0.16673, 0.24016, 0.37012, 0.63085, 1.15177", \
"0.20009, 0.26413, 0.37902, 0.63077, 1.15182", \
"0.25477, 0.33327, 0.44032, 0.66094, 1.15205" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08278, 0.11311, 0.16229, 0.25941, 0.45264", \
"0.09072, 0.12142, 0.17104, 0.26858, 0.46216", \
"0.10163, 0.13646, 0.18796, 0.286, 0.48", \
"0.11066, 0.15434, 0.2153, 0.32093, 0.51564", \
"0.10482, 0.16442, 0.24379, 0.37159, 0.58602" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06481, 0.10577, 0.17399, 0.31074, 0.58383", \
"0.06703, 0.10636, 0.17394, 0.31041, 0.5832", \
"0.07962, 0.11542, 0.17844, 0.31125, 0.58331", \
"0.1065, 0.1437, 0.20351, 0.32496, 0.58662", \
"0.15623, 0.19811, 0.26145, 0.38079, 0.61953" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.17428, 0.23131, 0.32512, 0.51146, 0.883", \
"0.19071, 0.24788, 0.34193, 0.52856, 0.90027", \
"0.22012, 0.27728, 0.37142, 0.55835, 0.93043", \
"0.27133, 0.3346, 0.4292, 0.61589, 0.98813", \
"0.35553, 0.42959, 0.5399, 0.7347, 1.1055" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.16127, 0.23957, 0.3698, 0.63088, 1.15178", \
"0.16131, 0.23954, 0.36984, 0.63096, 1.15127", \
"0.1656, 0.24033, 0.37001, 0.63085, 1.15186", \
"0.19041, 0.25865, 0.3789, 0.6311, 1.15176", \
"0.24055, 0.31222, 0.42439, 0.65805, 1.15564" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09944, 0.12858, 0.17579, 0.26868, 0.45298", \
"0.1085, 0.13783, 0.18524, 0.27831, 0.46275", \
"0.12442, 0.15596, 0.20399, 0.29733, 0.48198", \
"0.1428, 0.18104, 0.23683, 0.3357, 0.52073", \
"0.15275, 0.20381, 0.27525, 0.39426, 0.59738" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08175, 0.12026, 0.18468, 0.31374, 0.57186", \
"0.08285, 0.12048, 0.18461, 0.31374, 0.57214", \
"0.09333, 0.12784, 0.1884, 0.31421, 0.5722", \
"0.12054, 0.15562, 0.21178, 0.32747, 0.57509", \
"0.17168, 0.21108, 0.27106, 0.38381, 0.60907" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07662, 0.10626, 0.15453, 0.24972, 0.43902", \
"0.09689, 0.12629, 0.17459, 0.27003, 0.45959", \
"0.13403, 0.16819, 0.21605, 0.31135, 0.501", \
"0.18768, 0.2358, 0.29818, 0.39586, 0.58495", \
"0.27012, 0.33526, 0.42229, 0.55588, 0.75553" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09186, 0.13417, 0.20297, 0.33908, 0.61057", \
"0.09591, 0.13451, 0.20301, 0.33911, 0.61038", \
"0.11706, 0.14842, 0.20748, 0.33912, 0.61113", \
"0.16309, 0.1936, 0.24163, 0.35379, 0.61105", \
"0.22749, 0.26941, 0.32901, 0.42787, 0.64632" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09233, 0.12197, 0.16966, 0.26298, 0.44759", \
"0.1059, 0.13552, 0.18331, 0.27684, 0.46169", \
"0.13243, 0.16439, 0.21177, 0.30526, 0.49018", \
"0.16135, 0.20502, 0.26561, 0.36394, 0.54837", \
"0.18475, 0.24327, 0.32575, 0.45972, 0.66772" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0817, 0.12026, 0.1847, 0.31365, 0.57222", \
"0.08256, 0.11992, 0.18465, 0.31374, 0.57219", \
"0.09976, 0.13183, 0.18923, 0.31356, 0.57195", \
"0.13488, 0.17288, 0.22654, 0.33424, 0.57436", \
"0.18922, 0.23822, 0.30653, 0.42038, 0.6289" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0166481, 0.0167367, 0.016794, 0.0168121, 0.016787", \
"0.0164892, 0.0165791, 0.0166663, 0.0167255, 0.0167257", \
"0.0165344, 0.0165526, 0.0165953, 0.0166423, 0.0166657", \
"0.0171352, 0.0169866, 0.0168599, 0.0167649, 0.0167019", \
"0.0189599, 0.0185601, 0.0181145, 0.0176379, 0.0172086" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.000329181, 0.000592695, 0.000777572, 0.000914603, 0.000998899", \
"-1.83903e-05, 0.00031917, 0.000598488, 0.00082679, 0.000979089", \
"-0.000303361, 1.02771e-05, 0.000332106, 0.000644054, 0.000880425", \
"-0.000164888, -1.03369e-05, 0.000217811, 0.00050996, 0.00078163", \
"0.00115314, 0.000977845, 0.000885674, 0.000898164, 0.000993894" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0213188, 0.0213687, 0.021397, 0.0213944, 0.0213525", \
"0.0211729, 0.02124, 0.0212938, 0.021325, 0.0212983", \
"0.0210214, 0.0210885, 0.021155, 0.0212119, 0.0212306", \
"0.0210707, 0.0210898, 0.0211179, 0.0211491, 0.0211704", \
"0.0222501, 0.022035, 0.0218201, 0.0216232, 0.0214365" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00218732, 0.00222895, 0.00226013, 0.00228347, 0.00229757", \
"0.0019362, 0.00202147, 0.0020935, 0.00215399, 0.00219527", \
"0.0017171, 0.00182148, 0.00192563, 0.00202601, 0.002103", \
"0.00182612, 0.00186621, 0.00192839, 0.00200832, 0.00208096", \
"0.00306308, 0.0028783, 0.00270857, 0.00255577, 0.00243992" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0170516, 0.0172965, 0.0174786, 0.0175833, 0.0175773", \
"0.0168772, 0.0170781, 0.0172758, 0.0174365, 0.0174894", \
"0.0170079, 0.0170477, 0.0171543, 0.0172901, 0.0173628", \
"0.0178207, 0.0176165, 0.0174802, 0.0174022, 0.017356", \
"0.020032, 0.0195216, 0.0190092, 0.0184398, 0.0179591" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00231301, 0.00246264, 0.00259672, 0.00271343, 0.00279433", \
"0.00208424, 0.00224552, 0.0024118, 0.00257991, 0.00271087", \
"0.00197297, 0.00209024, 0.00224455, 0.00243134, 0.00260419", \
"0.00237738, 0.00235086, 0.00236843, 0.00245413, 0.00258153", \
"0.00411302, 0.00381925, 0.00352225, 0.00324209, 0.00305179" );
        }
      }
    }
  }
}
