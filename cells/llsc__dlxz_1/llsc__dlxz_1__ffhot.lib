/* llsc__dlxz_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 of its sorted cards 4f98687af53a17c6).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
   three_state_disable: output held at VDD/2, time for its current to fall to 10% of its enabled
   value (transition: from 90% to 10%), timed from TE's 50% point. A negative delay is what this
   convention gives when that current is down to 10% before TE's falling ramp reaches VDD/2: in
   the 0-to-Z case (cell_rise) TE itself is the gate of the pull-down transistor that turns off,
   and its current is down to 10% once TE is a little above that transistor's threshold voltage;
   where that level lies above VDD/2 (at ss, 1.6 V and -40 C) the delay is negative and grows in
   size with the ramp's length. (1-to-Z goes through the TE inverter first and stays positive.)
   Disable tables take their slews from the spec's characterisation.disable_slews_ns.
   Setup/hold: bisection, Z beyond the spec's swing fraction.
*/
library ("llsc__dlxz_1__ffhot") {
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
  cell ("llsc__dlxz_1") {
    area : 25.5744;
    cell_leakage_power : 0.137936;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.140732;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.114287;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.145256;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.140227;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.141282;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.115406;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.155375;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.114836;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.145806;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.141347;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.159902;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.140773;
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
    latch ("IQ", "IQN") {
      enable : "GATE";
      data_in : "D";
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00238485;
      rise_capacitance : 0.00238916;
      fall_capacitance : 0.00238055;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00327753, -0.00330563, -0.00332737, -0.00334258, -0.00335364");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00357553, 0.0035619, 0.00355228, 0.0035471, 0.00354484");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.178711, 0.204102, 0.229492, 0.242188, 0.248535", \
"0.200928, 0.226318, 0.245361, 0.251709, 0.254883", \
"0.242188, 0.26123, 0.273926, 0.2771, 0.2771", \
"0.267578, 0.280273, 0.292969, 0.292969, 0.292969", \
"0.283447, 0.296143, 0.30249, 0.305664, 0.30249" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.34375, 0.38501, 0.442139, 0.502441, 0.565918", \
"0.289795, 0.331055, 0.388184, 0.448486, 0.511963", \
"0.210449, 0.254883, 0.312012, 0.375488, 0.438965", \
"0.146973, 0.188232, 0.248535, 0.308838, 0.372314", \
"0.0961914, 0.137451, 0.19458, 0.254883, 0.315186" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.173584, -0.202148, -0.227539, -0.240234, -0.246582", \
"-0.195801, -0.221191, -0.240234, -0.249756, -0.249756", \
"-0.240234, -0.256104, -0.268799, -0.271973, -0.271973", \
"-0.265625, -0.27832, -0.287842, -0.291016, -0.287842", \
"-0.281494, -0.291016, -0.300537, -0.303711, -0.300537" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.341797, -0.383057, -0.440186, -0.497314, -0.560791", \
"-0.284668, -0.329102, -0.383057, -0.443359, -0.506836", \
"-0.205322, -0.249756, -0.310059, -0.370361, -0.433838", \
"-0.141846, -0.186279, -0.243408, -0.306885, -0.367188", \
"-0.0910645, -0.135498, -0.192627, -0.25293, -0.313232" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00669167;
      rise_capacitance : 0.00668287;
      fall_capacitance : 0.00670046;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00521061, -0.0053512, -0.0055609, -0.00567076, -0.00541304");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0184772, 0.0181385, 0.0178972, 0.0178503, 0.0182301");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0051809;
      rise_capacitance : 0.00517174;
      fall_capacitance : 0.00519005;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00283885, -0.00297078, -0.00315012, -0.00315529, -0.00274599");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0124973, 0.012201, 0.0119987, 0.0119549, 0.0123263");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0233345;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3637, 0.49388, 0.70736, 1.12864, 1.9681", \
"0.37317, 0.50328, 0.71674, 1.13805, 1.97758", \
"0.39061, 0.52061, 0.73404, 1.15544, 1.99509", \
"0.41334, 0.54322, 0.7566, 1.17817, 2.01803", \
"0.42729, 0.55729, 0.77085, 1.19258, 2.03269" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.24908, 0.4256, 0.71901, 1.30393, 2.47639", \
"0.24903, 0.4256, 0.71901, 1.30391, 2.47611", \
"0.24913, 0.42561, 0.71899, 1.30404, 2.4764", \
"0.24973, 0.42581, 0.71864, 1.30411, 2.47645", \
"0.25133, 0.42695, 0.71921, 1.30419, 2.47659" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.49842, 0.54893, 0.6167, 0.7298, 0.9282", \
"0.51325, 0.56381, 0.6316, 0.7447, 0.9431", \
"0.54022, 0.59095, 0.6587, 0.7717, 0.9703", \
"0.59663, 0.64711, 0.7149, 0.8279, 1.0263", \
"0.71781, 0.7687, 0.8368, 0.9497, 1.1482" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11397, 0.15217, 0.2133, 0.3318, 0.5737", \
"0.11397, 0.15211, 0.2133, 0.3318, 0.5732", \
"0.11398, 0.15216, 0.2133, 0.3317, 0.5736", \
"0.11392, 0.15213, 0.2132, 0.3317, 0.5731", \
"0.11723, 0.1544, 0.2147, 0.3325, 0.5738" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.353, 0.4832, 0.6968, 1.118, 1.9573", \
"0.3671, 0.4972, 0.7108, 1.1321, 1.9715", \
"0.3923, 0.5222, 0.7358, 1.1573, 1.9972", \
"0.4208, 0.5504, 0.764, 1.1858, 2.0258", \
"0.4374, 0.5673, 0.7812, 1.2031, 2.0434" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2489, 0.4253, 0.7189, 1.304, 2.4764", \
"0.2489, 0.4253, 0.719, 1.3041, 2.4764", \
"0.249, 0.4252, 0.7189, 1.3042, 2.4756", \
"0.2499, 0.4259, 0.719, 1.3036, 2.4765", \
"0.2519, 0.4275, 0.72, 1.3046, 2.4766" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5261, 0.5762, 0.6435, 0.7561, 0.9541", \
"0.5402, 0.5905, 0.6576, 0.7702, 0.9683", \
"0.559, 0.6093, 0.6766, 0.789, 0.987", \
"0.5783, 0.6285, 0.6957, 0.8083, 1.0062", \
"0.5907, 0.6397, 0.706, 0.8181, 1.0159" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1141, 0.1522, 0.2132, 0.3316, 0.5737", \
"0.1141, 0.1522, 0.2133, 0.3318, 0.5738", \
"0.1141, 0.1521, 0.2132, 0.3316, 0.5737", \
"0.1141, 0.1522, 0.2132, 0.3317, 0.5737", \
"0.1107, 0.1489, 0.2109, 0.3303, 0.5734" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.01848, 0.01817, 0.01914, 0.02198, 0.02841, 0.03489, 0.04788, 0.06087, 0.07365, 0.08678, 0.10009, 0.11354");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.04835, 0.05709, 0.06708, 0.08798, 0.13042, 0.17283, 0.25755, 0.3422, 0.4266, 0.51132, 0.59622, 0.68123");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.16946, 0.17305, 0.17717, 0.1863, 0.20672, 0.22863, 0.27449, 0.30603, 0.34231, 0.37562, 0.40694, 0.43689");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.07972, 0.07962, 0.07955, 0.07937, 0.09082, 0.10118, 0.12829, 0.14387, 0.16541, 0.18448, 0.20153, 0.21729");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2206, 0.3536, 0.5682, 0.9906, 1.8303", \
"0.2367, 0.3696, 0.5842, 1.0066, 1.8463", \
"0.2562, 0.3892, 0.6037, 1.0261, 1.8658", \
"0.2749, 0.405, 0.6197, 1.0421, 1.8819", \
"0.2741, 0.4091, 0.6208, 1.0419, 1.8818" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2435, 0.4218, 0.7161, 1.3024, 2.4744", \
"0.2437, 0.4217, 0.716, 1.3023, 2.4744", \
"0.2419, 0.4217, 0.7157, 1.3022, 2.4743", \
"0.2315, 0.4136, 0.714, 1.3023, 2.4743", \
"0.2196, 0.4017, 0.702, 1.2949, 2.4742" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0524, 0.0817, 0.1285, 0.2213, 0.4057", \
"0.0651, 0.0966, 0.1433, 0.236, 0.4204", \
"0.0761, 0.1207, 0.1729, 0.2651, 0.4495", \
"0.0753, 0.1403, 0.2145, 0.3237, 0.5078", \
"0.0378, 0.1339, 0.2428, 0.3989, 0.6238" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0452, 0.0864, 0.1537, 0.2867, 0.5472", \
"0.0545, 0.0905, 0.1537, 0.2864, 0.5472", \
"0.0736, 0.1118, 0.1665, 0.2886, 0.5471", \
"0.1052, 0.1538, 0.2129, 0.3208, 0.553", \
"0.158, 0.2232, 0.2963, 0.4199, 0.6214" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0252197, 0.0253362, 0.0254309, 0.0254927, 0.0256002", \
"0.0251419, 0.0252556, 0.0253502, 0.0254134, 0.0255259", \
"0.0250466, 0.0251647, 0.0252488, 0.025317, 0.0254331", \
"0.0250749, 0.0251726, 0.0252624, 0.0253369, 0.0254582", \
"0.0256287, 0.0257193, 0.0257971, 0.025874, 0.026006" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0338479, 0.0338555, 0.0338967, 0.0339368, 0.0339817", \
"0.0337469, 0.0337551, 0.0337956, 0.033836, 0.0338805", \
"0.033625, 0.0336447, 0.0336736, 0.0337136, 0.0337586", \
"0.0336135, 0.0336137, 0.033648, 0.0336839, 0.0337223", \
"0.0343085, 0.0342863, 0.0342863, 0.0343015, 0.0343202" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0216128, 0.0217431, 0.021841, 0.0218966, 0.0219987", \
"0.0213993, 0.0215231, 0.0216214, 0.0216819, 0.0217874", \
"0.021045, 0.0211671, 0.0212569, 0.0213316, 0.0214516", \
"0.0209477, 0.0210462, 0.0211403, 0.0212207, 0.0213504", \
"0.0218388, 0.0219279, 0.0220095, 0.0220937, 0.0222362" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0251519, 0.0251462, 0.0251694, 0.0251905, 0.0252143", \
"0.0248719, 0.0248662, 0.0248908, 0.0249116, 0.0249352", \
"0.0243703, 0.0243764, 0.024392, 0.0244126, 0.0244368", \
"0.0239737, 0.0239678, 0.0239905, 0.0240086, 0.0240285", \
"0.0238887, 0.0239025, 0.0239242, 0.0239519, 0.0239753" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00365976, 0.00395324, 0.00418802, 0.00435961, 0.00445341", \
"0.003517, 0.00381089, 0.00404586, 0.0042161, 0.00431009", \
"0.00332259, 0.00361667, 0.00385242, 0.00402285, 0.00411684", \
"0.00326239, 0.00355407, 0.00378983, 0.00396104, 0.00405483", \
"0.00359473, 0.00389454, 0.0041184, 0.00428922, 0.00438419" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00120099, -0.00125261, -0.00127753, -0.00129089, -0.00129695", \
"-0.00132989, -0.00138589, -0.00141354, -0.00142881, -0.00143567", \
"-0.00152018, -0.00157479, -0.00160549, -0.00162296, -0.00163197", \
"-0.00157627, -0.00163486, -0.00166492, -0.0016838, -0.00169185", \
"-0.00123444, -0.00129663, -0.00132998, -0.00134892, -0.00135925" );
        }
      }
    }
  }
}
