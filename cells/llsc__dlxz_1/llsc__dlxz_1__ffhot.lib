/* llsc__dlxz_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 of its sorted cards 13d65129747a2a66).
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
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.05, 0.2, 0.8");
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
    cell_leakage_power : 0.242733;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.249703;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.157336;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.231397;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.226194;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.270128;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.178413;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.347147;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.177844;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.251819;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.247274;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.328836;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.2467;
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
      capacitance : 0.00252958;
      rise_capacitance : 0.00253378;
      fall_capacitance : 0.00252538;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00329823, -0.00331431, -0.00332769, -0.00333825, -0.00334652");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00357981, 0.0035934, 0.00358615, 0.00357856, 0.00357389");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.197754, 0.223145, 0.258057", \
"0.213623, 0.23584, 0.26123", \
"0.299316, 0.308838, 0.305664" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.359619, 0.404053, 0.584961", \
"0.308838, 0.350098, 0.53418", \
"0.102539, 0.146973, 0.327881" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.195801, -0.218018, -0.256104", \
"-0.208496, -0.233887, -0.256104", \
"-0.294189, -0.303711, -0.303711" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.357666, -0.4021, -0.583008", \
"-0.303711, -0.348145, -0.529053", \
"-0.0974121, -0.141846, -0.325928" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00700136;
      rise_capacitance : 0.00699395;
      fall_capacitance : 0.00700877;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00526585, -0.00537789, -0.00555928, -0.0056642, -0.00537423");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0190665, 0.0186692, 0.0183921, 0.0183486, 0.0187766");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00559664;
      rise_capacitance : 0.00558554;
      fall_capacitance : 0.00560774;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00296304, -0.00301641, -0.0031878, -0.00317732, -0.00271996");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0127591, 0.0124225, 0.0121989, 0.01217, 0.0126015");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0232314;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.38912, 0.5198, 0.73387, 1.15558, 1.99491", \
"0.39767, 0.52829, 0.74236, 1.16409, 2.00346", \
"0.41319, 0.54371, 0.75776, 1.17959, 2.0191", \
"0.43293, 0.56329, 0.77732, 1.19932, 2.03908", \
"0.4417, 0.57218, 0.78641, 1.20855, 2.04864" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.25658, 0.43268, 0.72562, 1.31024, 2.48132", \
"0.25654, 0.43266, 0.7256, 1.31025, 2.48132", \
"0.25663, 0.43269, 0.72562, 1.31024, 2.48132", \
"0.25744, 0.43302, 0.7257, 1.31027, 2.48133", \
"0.25941, 0.43437, 0.72638, 1.31058, 2.48134" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.51489, 0.56782, 0.6395, 0.7613, 0.9745", \
"0.52967, 0.58263, 0.6544, 0.7761, 0.9893", \
"0.55617, 0.60936, 0.6809, 0.8027, 1.0161", \
"0.61278, 0.66566, 0.7374, 0.8591, 1.0722", \
"0.73693, 0.7901, 0.8619, 0.9835, 1.1967" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12373, 0.16504, 0.2327, 0.3637, 0.6283", \
"0.12379, 0.1651, 0.2327, 0.3637, 0.6283", \
"0.12364, 0.16508, 0.2328, 0.3637, 0.6283", \
"0.12358, 0.16505, 0.2327, 0.3637, 0.6283", \
"0.12642, 0.1669, 0.234, 0.3644, 0.6286" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3766, 0.5073, 0.7216, 1.1432, 1.9824", \
"0.3906, 0.5212, 0.7355, 1.1572, 1.9964", \
"0.4156, 0.546, 0.7602, 1.1822, 2.0217", \
"0.4444, 0.5745, 0.7887, 1.2109, 2.0508", \
"0.4603, 0.5905, 0.8052, 1.2274, 2.0677" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2564, 0.4325, 0.7256, 1.3103, 2.4813", \
"0.2564, 0.4325, 0.7256, 1.3103, 2.4813", \
"0.2566, 0.4325, 0.7255, 1.3103, 2.4813", \
"0.2577, 0.433, 0.7256, 1.3103, 2.4813", \
"0.26, 0.435, 0.7268, 1.3109, 2.4813" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5503, 0.6027, 0.6738, 0.7951, 1.0078", \
"0.5646, 0.6173, 0.6883, 0.8095, 1.0223", \
"0.5835, 0.6362, 0.7073, 0.8284, 1.0411", \
"0.6017, 0.6543, 0.7253, 0.8466, 1.0592", \
"0.6114, 0.6628, 0.7329, 0.8535, 1.0659" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1237, 0.1651, 0.2328, 0.3637, 0.6284", \
"0.1237, 0.1651, 0.2328, 0.3637, 0.6284", \
"0.1238, 0.1652, 0.2327, 0.3637, 0.6284", \
"0.1237, 0.1651, 0.2328, 0.3637, 0.6284", \
"0.1201, 0.1615, 0.23, 0.3622, 0.6278" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.03359, 0.02464, 0.02441, 0.02719, 0.03419, 0.04172, 0.05703, 0.07255, 0.0878, 0.10379, 0.1199, 0.13608");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.0609, 0.0608, 0.06946, 0.09008, 0.13264, 0.17555, 0.26129, 0.34712, 0.43264, 0.51888, 0.60526, 0.69171");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.17438, 0.17695, 0.18132, 0.18962, 0.20943, 0.2311, 0.27712, 0.30999, 0.34702, 0.38138, 0.41366, 0.44481");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.0802, 0.07971, 0.08026, 0.07971, 0.07973, 0.09876, 0.12446, 0.13975, 0.16067, 0.17962, 0.19667, 0.21255");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2249, 0.3596, 0.575, 0.9979, 1.838", \
"0.241, 0.3758, 0.5911, 1.014, 1.8541", \
"0.2605, 0.3952, 0.6106, 1.0335, 1.8736", \
"0.2777, 0.4091, 0.6246, 1.0476, 1.8877", \
"0.273, 0.4098, 0.6204, 1.042, 1.8822" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2499, 0.4282, 0.7223, 1.3089, 2.4812", \
"0.2501, 0.4282, 0.7223, 1.3088, 2.4812", \
"0.2486, 0.428, 0.7221, 1.3088, 2.4812", \
"0.2363, 0.4189, 0.7203, 1.3088, 2.4811", \
"0.2224, 0.4041, 0.7058, 1.3001, 2.4811" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0547, 0.0858, 0.136, 0.2353, 0.4327", \
"0.0675, 0.1006, 0.1507, 0.2499, 0.4473", \
"0.0779, 0.1243, 0.1794, 0.2783, 0.4756", \
"0.0752, 0.1427, 0.2202, 0.3348, 0.532", \
"0.0329, 0.1323, 0.2453, 0.408, 0.6438" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0503, 0.0957, 0.1691, 0.3138, 0.5983", \
"0.0596, 0.0993, 0.1687, 0.3136, 0.5983", \
"0.0784, 0.1199, 0.1807, 0.315, 0.5981", \
"0.1088, 0.1613, 0.2261, 0.3455, 0.6024", \
"0.1593, 0.2292, 0.3085, 0.443, 0.6669" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.026362, 0.0265214, 0.0266824, 0.0268353, 0.0269646", \
"0.0263254, 0.026483, 0.0266438, 0.0267979, 0.0269289", \
"0.0262507, 0.0264159, 0.0265664, 0.0267265, 0.0268648", \
"0.0262971, 0.0264373, 0.0265931, 0.0267573, 0.0269036", \
"0.0269077, 0.0270434, 0.0271799, 0.0273472, 0.0275049" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0360108, 0.0359943, 0.0360136, 0.0360463, 0.0360957", \
"0.035934, 0.0359172, 0.0359373, 0.0359707, 0.0360198", \
"0.0357977, 0.0357961, 0.0358016, 0.0358355, 0.0358845", \
"0.0358036, 0.0357782, 0.0357921, 0.0358219, 0.0358667", \
"0.0366099, 0.036565, 0.0365412, 0.0365492, 0.0365746" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.022691, 0.0228657, 0.0230314, 0.0231793, 0.0233004", \
"0.0225371, 0.022706, 0.0228717, 0.0230236, 0.0231485", \
"0.0222429, 0.0224114, 0.0225666, 0.0227302, 0.0228686", \
"0.0221586, 0.0222959, 0.0224541, 0.0226257, 0.0227787", \
"0.023095, 0.0232264, 0.0233637, 0.0235363, 0.0237024" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0272612, 0.0272319, 0.0272333, 0.027246, 0.0272741", \
"0.0270073, 0.0269765, 0.0269781, 0.0269909, 0.0270192", \
"0.0264882, 0.0264791, 0.0264617, 0.0264753, 0.0265036", \
"0.0260473, 0.0260167, 0.0260126, 0.0260229, 0.0260454", \
"0.0259122, 0.0259038, 0.0259003, 0.0259206, 0.0259487" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00368794, 0.00407121, 0.00432705, 0.00450431, 0.00460863", \
"0.00358837, 0.00397293, 0.00423053, 0.00440856, 0.00451328", \
"0.00340673, 0.00379178, 0.00404996, 0.00422818, 0.00433329", \
"0.0033604, 0.00374615, 0.00400452, 0.00418295, 0.00428805", \
"0.0037346, 0.00411996, 0.00437814, 0.00455696, 0.00466206" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00128373, -0.00132791, -0.00135654, -0.00137335, -0.00138452", \
"-0.00135324, -0.0014034, -0.00142447, -0.00144713, -0.00145634", \
"-0.00152391, -0.00158434, -0.00161675, -0.00163678, -0.00164561", \
"-0.00157014, -0.0016301, -0.0016623, -0.00168354, -0.00168964", \
"-0.00118318, -0.00124631, -0.00128142, -0.00130132, -0.00131505" );
        }
      }
    }
  }
}
