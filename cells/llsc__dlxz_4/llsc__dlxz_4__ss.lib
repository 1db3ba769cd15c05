/* llsc__dlxz_4 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__dlxz_4/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_4.spice (sha256 of its sorted cards dba7456176517d2b).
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
library ("llsc__dlxz_4__ss") {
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
  nom_voltage : 1.6;
  nom_temperature : -40;
  default_max_transition : 1.5;
  operating_conditions ("ss") {
    process : 1;
    voltage : 1.6;
    temperature : -40;
  }
  default_operating_conditions : "ss";
  voltage_map (VPWR, 1.6);
  voltage_map (VPB, 1.6);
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
  cell ("llsc__dlxz_4") {
    area : 33.5664;
    cell_leakage_power : 0.00115244;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.00124079;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.00124092;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.00184248;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.00184379;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.000654808;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.00065493;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.000654806;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.000654936;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.00126218;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.00125923;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.00126116;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.00125923;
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
      capacitance : 0.00209549;
      rise_capacitance : 0.00210398;
      fall_capacitance : 0.002087;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00176458, -0.0017746, -0.00178157, -0.00178611, -0.00178935");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00187462, 0.00188086, 0.00188506, 0.00188789, 0.00188874");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.365967, 0.42627, 0.502441, 0.581787, 0.657959", \
"0.394531, 0.454834, 0.53418, 0.610352, 0.686523", \
"0.467529, 0.527832, 0.607178, 0.68335, 0.753174", \
"0.553223, 0.613525, 0.689697, 0.762695, 0.829346", \
"0.638916, 0.696045, 0.769043, 0.835693, 0.902344" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "1.46729, 1.55298, 1.67041, 1.78149, 1.89575", \
"1.38159, 1.46729, 1.58472, 1.6958, 1.80688", \
"1.24194, 1.32764, 1.44507, 1.55615, 1.67041", \
"1.10547, 1.19434, 1.30859, 1.42285, 1.53394", \
"0.978516, 1.06421, 1.18164, 1.29272, 1.40698" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.36084, -0.421143, -0.500488, -0.57666, -0.652832", \
"-0.389404, -0.449707, -0.529053, -0.608398, -0.681396", \
"-0.462402, -0.525879, -0.605225, -0.678223, -0.751221", \
"-0.548096, -0.608398, -0.68457, -0.757568, -0.827393", \
"-0.633789, -0.690918, -0.763916, -0.83374, -0.897217" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-1.46216, -1.54785, -1.66528, -1.77954, -1.89062", \
"-1.37646, -1.46216, -1.57959, -1.69067, -1.80493", \
"-1.23682, -1.32251, -1.43994, -1.5542, -1.66528", \
"-1.10034, -1.18921, -1.30347, -1.41772, -1.52881", \
"-0.973389, -1.05908, -1.17651, -1.29077, -1.40186" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00595483;
      rise_capacitance : 0.00593859;
      fall_capacitance : 0.00597106;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00299703, -0.00305079, -0.00313414, -0.00325158, -0.00339391");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0111856, 0.0110282, 0.0109042, 0.0108181, 0.0107584");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00697741;
      rise_capacitance : 0.00696275;
      fall_capacitance : 0.00699206;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("1.15466e-05, -2.94254e-05, -9.73412e-05, -0.00019246, -0.000318282");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00956005, 0.00940611, 0.00927538, 0.00917867, 0.00911142");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0547601;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.60065, 0.7025, 1.49655, 4.42654, 10.2749", \
"0.62114, 0.72299, 1.51704, 4.44705, 10.2955", \
"0.66144, 0.76325, 1.55718, 4.4873, 10.3357", \
"0.74102, 0.84271, 1.63637, 4.56681, 10.4154", \
"0.89355, 0.9951, 1.78844, 4.71939, 10.5683" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.26226, 0.38644, 1.38181, 5.10137, 12.537", \
"0.26225, 0.38644, 1.38197, 5.10134, 12.5371", \
"0.26225, 0.38645, 1.38196, 5.10137, 12.5371", \
"0.26225, 0.38647, 1.38195, 5.10112, 12.5372", \
"0.26242, 0.38657, 1.38179, 5.10091, 12.5371" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "1.8179, 1.8773, 2.1682, 2.8, 3.8689", \
"1.84636, 1.9058, 2.1967, 2.8285, 3.8972", \
"1.90494, 1.9641, 2.2551, 2.8871, 3.9558", \
"2.01857, 2.0782, 2.3694, 3.0013, 4.0703", \
"2.2419, 2.3012, 2.5925, 3.2245, 4.2937" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.17565, 0.2105, 0.4088, 1.0204, 2.3196", \
"0.17566, 0.2104, 0.4087, 1.0205, 2.3199", \
"0.1757, 0.2105, 0.4088, 1.0204, 2.32", \
"0.1756, 0.2104, 0.4087, 1.0205, 2.3209", \
"0.1756, 0.2104, 0.4088, 1.0206, 2.3197" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.5871, 0.6891, 1.4836, 4.4134, 10.2617", \
"0.6094, 0.7115, 1.506, 4.4359, 10.2841", \
"0.6541, 0.7561, 1.5504, 4.4805, 10.3288", \
"0.7433, 0.845, 1.6388, 4.5697, 10.4184", \
"0.9129, 1.0144, 1.8078, 4.7394, 10.5887" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.2623, 0.3866, 1.3815, 5.1013, 12.537", \
"0.2623, 0.3865, 1.3817, 5.1014, 12.5367", \
"0.2623, 0.3865, 1.3817, 5.1014, 12.5371", \
"0.2623, 0.3865, 1.3817, 5.1013, 12.5371", \
"0.2624, 0.3867, 1.3817, 5.1013, 12.5371" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "1.8434, 1.9012, 2.1886, 2.8198, 3.8877", \
"1.8696, 1.9274, 2.2149, 2.8461, 3.914", \
"1.9133, 1.9711, 2.2585, 2.8898, 3.9576", \
"1.9938, 2.0515, 2.3391, 2.9702, 4.0382", \
"2.1248, 2.1825, 2.47, 3.1012, 4.1691" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1752, 0.2103, 0.4085, 1.0206, 2.3209", \
"0.1752, 0.2103, 0.4085, 1.0206, 2.3204", \
"0.1752, 0.2103, 0.4086, 1.0204, 2.3205", \
"0.1752, 0.2103, 0.4085, 1.0206, 2.3204", \
"0.1752, 0.2103, 0.4086, 1.0206, 2.3207" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.00182, -0.00129, -0.0037, -0.00821, -0.01656, -0.02427, -0.03988, -0.05453, -0.06954, -0.0843, -0.09858, -0.11373");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.03397, 0.0404, 0.04753, 0.06213, 0.09202, 0.12255, 0.18334, 0.24501, 0.30625, 0.36769, 0.42958, 0.49058");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.41603, 0.41907, 0.42221, 0.43239, 0.45925, 0.48587, 0.54331, 0.60471, 0.66669, 0.72921, 0.79187, 0.85205");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.22772, 0.22668, 0.22528, 0.22494, 0.22729, 0.2266, 0.22529, 0.22531, 0.22459, 0.22455, 0.23716, 0.24122");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.3229, 0.4286, 1.2248, 4.1547, 10.0032", \
"0.3498, 0.4554, 1.2513, 4.1811, 10.0294", \
"0.4028, 0.5082, 1.3039, 4.2335, 10.0817", \
"0.5001, 0.6054, 1.4009, 4.3304, 10.1786", \
"0.6524, 0.7591, 1.5546, 4.4842, 10.3323" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.2558, 0.3824, 1.3777, 5.098, 12.5358", \
"0.2555, 0.3821, 1.3777, 5.0978, 12.5357", \
"0.2555, 0.382, 1.3776, 5.0977, 12.5356", \
"0.256, 0.3821, 1.3776, 5.0976, 12.5355", \
"0.2474, 0.3758, 1.3776, 5.0977, 12.5355" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0573, 0.0737, 0.2117, 0.728, 1.764", \
"0.08, 0.0968, 0.2352, 0.753, 1.789", \
"0.1158, 0.1398, 0.2814, 0.799, 1.835", \
"0.1699, 0.2052, 0.3734, 0.89, 1.927", \
"0.2495, 0.3022, 0.5434, 1.071, 2.107" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0357, 0.0576, 0.2465, 0.928, 2.285", \
"0.0423, 0.0609, 0.247, 0.928, 2.285", \
"0.0601, 0.0775, 0.2473, 0.928, 2.285", \
"0.0889, 0.1116, 0.2616, 0.928, 2.285", \
"0.1362, 0.1674, 0.3291, 0.928, 2.285" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0277042, 0.0278085, 0.0281347, 0.0285904, 0.0287136", \
"0.0276773, 0.0277827, 0.0280978, 0.0285648, 0.028688", \
"0.0276627, 0.0277552, 0.0280637, 0.0285392, 0.028664", \
"0.0275992, 0.0276925, 0.0279774, 0.02848, 0.0286128", \
"0.0274982, 0.0275696, 0.0278509, 0.0283648, 0.0285232" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0284013, 0.0285442, 0.0289618, 0.0291976, 0.0293069", \
"0.0283661, 0.0285091, 0.028927, 0.0291637, 0.0292733", \
"0.0283382, 0.0284645, 0.0288834, 0.0291195, 0.0292293", \
"0.0282867, 0.0284243, 0.0288339, 0.0290707, 0.0291805", \
"0.0282675, 0.0283875, 0.0287893, 0.0290267, 0.0291373" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0259138, 0.0260365, 0.0264077, 0.0268528, 0.0269728", \
"0.025855, 0.0259766, 0.0263467, 0.0267984, 0.0269168", \
"0.0257646, 0.0258664, 0.0262184, 0.026688, 0.0268112", \
"0.0255368, 0.0256293, 0.025943, 0.0264592, 0.0266032", \
"0.0252301, 0.0252981, 0.025571, 0.0261376, 0.0263168" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0234656, 0.0236042, 0.0240139, 0.0242488, 0.0243592", \
"0.0234224, 0.0235611, 0.023971, 0.0242054, 0.0243157", \
"0.0232875, 0.0234088, 0.0238162, 0.0240499, 0.0241592", \
"0.0230624, 0.0231946, 0.0235907, 0.0238224, 0.0239294", \
"0.0228258, 0.0229414, 0.0233325, 0.0235632, 0.0236674" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0112054, 0.0115706, 0.0123853, 0.0126688, 0.0127648", \
"0.0111483, 0.0115146, 0.0123296, 0.0126128, 0.0127088", \
"0.0110699, 0.0114362, 0.0122515, 0.0125344, 0.0126272", \
"0.0109642, 0.0113293, 0.0121453, 0.0124272, 0.01252", \
"0.0108384, 0.0112066, 0.0120248, 0.0123056, 0.0123936" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.00356373, 0.00354634, 0.00349112, 0.00351616, 0.00356379", \
"0.00350784, 0.0034873, 0.00343259, 0.00345709, 0.00350488", \
"0.00342866, 0.00340747, 0.00335448, 0.00337699, 0.00342582", \
"0.0033259, 0.00330141, 0.00324995, 0.0032729, 0.00331888", \
"0.00319376, 0.00316802, 0.00311779, 0.0031384, 0.00318448" );
        }
      }
    }
  }
}
