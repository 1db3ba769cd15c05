/* llsc__dlxz_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/ss.json, measured by char/characterise.py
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
library ("llsc__dlxz_1__ss") {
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
  cell ("llsc__dlxz_1") {
    area : 25.5744;
    cell_leakage_power : 0.00110506;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.00120194;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.00119932;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.00178966;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.00178824;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.000615926;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.00061612;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.000615928;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.000616085;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.00120508;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.00120366;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.00120508;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.00120366;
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
      capacitance : 0.00209545;
      rise_capacitance : 0.00210424;
      fall_capacitance : 0.00208666;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00176536, -0.00177528, -0.00178207, -0.00178676, -0.00178986");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00187482, 0.00188099, 0.00188484, 0.00188759, 0.00188855");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.283447, 0.34375, 0.419922, 0.496094, 0.562744", \
"0.305664, 0.365967, 0.445312, 0.518311, 0.581787", \
"0.38501, 0.445312, 0.518311, 0.584961, 0.648438", \
"0.467529, 0.521484, 0.591309, 0.657959, 0.715088", \
"0.537354, 0.591309, 0.657959, 0.721436, 0.778564" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.930908, 1.0166, 1.13403, 1.24829, 1.35938", \
"0.842041, 0.927734, 1.04517, 1.15942, 1.27051", \
"0.70874, 0.794434, 0.908691, 1.02295, 1.13403", \
"0.578613, 0.664307, 0.778564, 0.892822, 1.00391", \
"0.435791, 0.537354, 0.661133, 0.775391, 0.886475" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.271973, -0.332275, -0.408447, -0.484619, -0.55127", \
"-0.297363, -0.357666, -0.437012, -0.51001, -0.57666", \
"-0.379883, -0.437012, -0.513184, -0.579834, -0.643311", \
"-0.459229, -0.516357, -0.586182, -0.649658, -0.709961", \
"-0.532227, -0.586182, -0.652832, -0.713135, -0.773438" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.925781, -1.01147, -1.12891, -1.23999, -1.35425", \
"-0.836914, -0.922607, -1.04004, -1.15112, -1.26538", \
"-0.700439, -0.789307, -0.903564, -1.01782, -1.12891", \
"-0.570312, -0.656006, -0.773438, -0.887695, -0.998779", \
"-0.42749, -0.532227, -0.656006, -0.76709, -0.881348" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00595303;
      rise_capacitance : 0.00593679;
      fall_capacitance : 0.00596926;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.0029941, -0.00304846, -0.00313196, -0.00324963, -0.00339124");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0111771, 0.0110189, 0.0108947, 0.0108096, 0.0107515");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00455204;
      rise_capacitance : 0.00453571;
      fall_capacitance : 0.00456837;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00141555, -0.0014861, -0.00158808, -0.00172428, -0.0018584");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00740977, 0.00727091, 0.0071717, 0.00710323, 0.0070474");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.00806494;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.84877, 1.22244, 1.835, 3.05162, 5.47836", \
"0.86922, 1.2428, 1.85541, 3.0721, 5.49888", \
"0.9092, 1.28252, 1.89506, 3.11193, 5.53889", \
"0.98761, 1.36065, 1.97314, 3.19026, 5.61763", \
"1.1288, 1.5015, 2.11387, 3.33123, 5.75914" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.57743, 1.03491, 1.7924, 3.3075, 6.33581", \
"0.57736, 1.03474, 1.793, 3.30749, 6.33505", \
"0.57739, 1.03465, 1.7938, 3.30718, 6.33548", \
"0.57723, 1.03439, 1.793, 3.30792, 6.33567", \
"0.57739, 1.03477, 1.79277, 3.30803, 6.33584" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "1.34195, 1.4248, 1.5356, 1.7123, 2.014", \
"1.36969, 1.45256, 1.5634, 1.74, 2.0417", \
"1.42728, 1.51054, 1.6212, 1.7978, 2.0997", \
"1.54123, 1.62417, 1.7353, 1.9121, 2.214", \
"1.7646, 1.8478, 1.9588, 2.1356, 2.4376" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.14889, 0.2122, 0.3022, 0.4655, 0.7917", \
"0.14893, 0.21213, 0.3021, 0.4655, 0.7919", \
"0.14891, 0.2121, 0.3022, 0.4656, 0.7917", \
"0.1489, 0.2121, 0.3021, 0.4655, 0.7918", \
"0.1488, 0.2122, 0.3022, 0.4655, 0.7915" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.8372, 1.2112, 1.8238, 3.0399, 5.466", \
"0.8593, 1.2331, 1.8459, 3.0622, 5.4884", \
"0.9028, 1.2761, 1.889, 3.106, 5.5327", \
"0.9891, 1.3621, 1.9751, 3.1927, 5.6203", \
"1.1363, 1.5088, 2.1215, 3.3394, 5.7678" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5774, 1.0346, 1.7927, 3.3081, 6.3358", \
"0.5774, 1.0343, 1.7935, 3.3063, 6.3353", \
"0.5774, 1.0346, 1.7933, 3.3081, 6.3357", \
"0.5771, 1.0347, 1.7933, 3.3081, 6.3354", \
"0.5774, 1.0348, 1.7934, 3.3081, 6.3356" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "1.3748, 1.4566, 1.5662, 1.7416, 2.0422", \
"1.3986, 1.4806, 1.5901, 1.7654, 2.0662", \
"1.4389, 1.521, 1.6305, 1.8058, 2.1064", \
"1.5173, 1.5993, 1.7087, 1.8842, 2.1847", \
"1.6469, 1.7289, 1.8384, 2.0138, 2.3144" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1487, 0.2118, 0.302, 0.4652, 0.7915", \
"0.1487, 0.2119, 0.302, 0.4653, 0.7917", \
"0.1487, 0.2118, 0.302, 0.4651, 0.7919", \
"0.1486, 0.2118, 0.302, 0.4653, 0.7916", \
"0.1487, 0.2118, 0.302, 0.4652, 0.7919" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.00353, -0.00098, -0.00355, -0.00801, -0.01577, -0.02339, -0.03823, -0.05332, -0.06805, -0.08245, -0.09735, -0.11263");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.03656, 0.04165, 0.04866, 0.06337, 0.09386, 0.1244, 0.18576, 0.24675, 0.30802, 0.36959, 0.43064, 0.4913");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.32825, 0.33261, 0.33758, 0.34903, 0.37521, 0.40404, 0.46382, 0.52545, 0.58767, 0.65047, 0.71386, 0.77723");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.16418, 0.16422, 0.16411, 0.16392, 0.16342, 0.16338, 0.1625, 0.16167, 0.16048, 0.1752, 0.18322, 0.19278");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5762, 0.9537, 1.5687, 2.787, 5.2146", \
"0.6025, 0.9799, 1.5948, 2.813, 5.2406", \
"0.653, 1.0304, 1.6452, 2.8633, 5.2908", \
"0.7358, 1.1131, 1.7279, 2.946, 5.3734", \
"0.8625, 1.24, 1.8548, 3.073, 5.5004" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5727, 1.0296, 1.788, 3.3038, 6.333", \
"0.5726, 1.0293, 1.788, 3.3036, 6.3328", \
"0.5726, 1.0293, 1.7878, 3.3034, 6.3327", \
"0.5724, 1.0293, 1.7879, 3.3034, 6.3326", \
"0.5616, 1.0292, 1.7879, 3.3033, 6.3326" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0749, 0.1178, 0.1882, 0.3251, 0.5979", \
"0.0981, 0.1408, 0.2114, 0.3483, 0.6212", \
"0.1416, 0.1863, 0.2568, 0.3937, 0.6665", \
"0.2076, 0.2705, 0.3476, 0.4839, 0.7565", \
"0.3047, 0.3967, 0.5076, 0.665, 0.9365" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0594, 0.1173, 0.208, 0.3856, 0.7412", \
"0.0611, 0.1172, 0.2082, 0.3858, 0.7412", \
"0.075, 0.1231, 0.2083, 0.3855, 0.7412", \
"0.1069, 0.1551, 0.2258, 0.3867, 0.7412", \
"0.1589, 0.2233, 0.2976, 0.4284, 0.7465" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0147814, 0.0148333, 0.0148781, 0.0149341, 0.0150059", \
"0.0147546, 0.0148061, 0.0148485, 0.0149082, 0.01498", \
"0.0147155, 0.014769, 0.0148086, 0.0148686, 0.0149427", \
"0.0146462, 0.0146912, 0.0147315, 0.0147954, 0.014871", \
"0.0145459, 0.0145906, 0.0146282, 0.0146918, 0.0147702" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.018991, 0.019061, 0.0191315, 0.019197, 0.0192483", \
"0.0189482, 0.0190186, 0.0190896, 0.0191554, 0.0192062", \
"0.018897, 0.0189754, 0.0190392, 0.019105, 0.019156", \
"0.0188578, 0.0189256, 0.018995, 0.019059, 0.0191082", \
"0.0188235, 0.0188966, 0.0189584, 0.0190221, 0.0190702" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.013069, 0.0131322, 0.0131822, 0.0132392, 0.0133096", \
"0.0129989, 0.0130597, 0.013109, 0.0131683, 0.013241", \
"0.0128488, 0.0129093, 0.012952, 0.0130184, 0.0130941", \
"0.0125995, 0.0126478, 0.0126939, 0.0127638, 0.0128437", \
"0.0123074, 0.0123544, 0.0123922, 0.0124638, 0.0125477" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0141421, 0.0142087, 0.0142775, 0.0143397, 0.0143893", \
"0.014075, 0.0141417, 0.0142093, 0.0142714, 0.0143203", \
"0.0138885, 0.0139618, 0.0140218, 0.014082, 0.014129", \
"0.0136524, 0.0137163, 0.0137796, 0.0138363, 0.0138788", \
"0.0133874, 0.0134566, 0.013514, 0.0135694, 0.0136091" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00275714, 0.00289478, 0.00297664, 0.00303024, 0.00305504", \
"0.0026839, 0.00282192, 0.00290384, 0.00295712, 0.00298208", \
"0.00258125, 0.00271882, 0.0028008, 0.00285408, 0.00287856", \
"0.00245109, 0.00258933, 0.00267136, 0.00272464, 0.00274864", \
"0.00232013, 0.00245782, 0.00253984, 0.00259312, 0.002616" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000200566, -0.000226462, -0.000240043, -0.000246563, -0.000249205", \
"-0.000275014, -0.000300966, -0.000314698, -0.000321578, -0.000324507", \
"-0.000378229, -0.000403672, -0.00041728, -0.000424299, -0.000426776", \
"-0.000509414, -0.000534808, -0.000547621, -0.000555214, -0.000558046", \
"-0.000641275, -0.000667403, -0.000680947, -0.000687445, -0.000690371" );
        }
      }
    }
  }
}
