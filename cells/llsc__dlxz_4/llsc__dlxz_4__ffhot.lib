/* llsc__dlxz_4 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__dlxz_4/ffhot.json, measured by char/characterise.py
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
library ("llsc__dlxz_4__ffhot") {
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
  cell ("llsc__dlxz_4") {
    area : 33.5664;
    cell_leakage_power : 0.240496;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.201776;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.14392;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.385226;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.219818;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.202328;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.145038;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.216425;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.144468;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.385778;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.220935;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.399875;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.220366;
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
      capacitance : 0.00238489;
      rise_capacitance : 0.00238919;
      fall_capacitance : 0.00238059;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00327254, -0.0033004, -0.00332221, -0.00333818, -0.00334922");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00357999, 0.00356651, 0.00355639, 0.00355145, 0.00354948");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.23584, 0.264404, 0.299316, 0.321533, 0.337402", \
"0.258057, 0.286621, 0.315186, 0.334229, 0.346924", \
"0.308838, 0.331055, 0.353271, 0.369141, 0.375488", \
"0.350098, 0.365967, 0.38501, 0.394531, 0.400879", \
"0.375488, 0.391357, 0.407227, 0.416748, 0.419922" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.521484, 0.565918, 0.619873, 0.680176, 0.740479", \
"0.467529, 0.508789, 0.565918, 0.623047, 0.686523", \
"0.391357, 0.435791, 0.49292, 0.550049, 0.613525", \
"0.327881, 0.372314, 0.429443, 0.489746, 0.553223", \
"0.270752, 0.315186, 0.372314, 0.432617, 0.496094" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.233887, -0.262451, -0.294189, -0.31958, -0.332275", \
"-0.25293, -0.281494, -0.313232, -0.332275, -0.344971", \
"-0.306885, -0.329102, -0.351318, -0.364014, -0.373535", \
"-0.344971, -0.364014, -0.379883, -0.392578, -0.398926", \
"-0.373535, -0.389404, -0.4021, -0.411621, -0.417969" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.519531, -0.560791, -0.61792, -0.675049, -0.735352", \
"-0.462402, -0.506836, -0.560791, -0.621094, -0.681396", \
"-0.389404, -0.433838, -0.487793, -0.548096, -0.611572", \
"-0.325928, -0.370361, -0.42749, -0.487793, -0.55127", \
"-0.268799, -0.313232, -0.370361, -0.430664, -0.494141" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00669336;
      rise_capacitance : 0.00668472;
      fall_capacitance : 0.006702;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00520909, -0.00534904, -0.0055577, -0.00567271, -0.00541495");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0185001, 0.0181616, 0.0179177, 0.0178676, 0.0182443");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00781731;
      rise_capacitance : 0.00780928;
      fall_capacitance : 0.00782533;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.000161553, -0.000263551, -0.000436065, -0.00053418, -0.000209542");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0157884, 0.0154401, 0.0151777, 0.0150786, 0.0152873");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.135677;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.29283, 0.33236, 0.62508, 1.69021, 3.81311", \
"0.3024, 0.34192, 0.63462, 1.69973, 3.82282", \
"0.32105, 0.36054, 0.65314, 1.71829, 3.84143", \
"0.35084, 0.39038, 0.68279, 1.74828, 3.87112", \
"0.38098, 0.4208, 0.71331, 1.77868, 3.90171" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.13828, 0.18909, 0.60306, 2.17183, 5.315", \
"0.13825, 0.18908, 0.60308, 2.17184, 5.31448", \
"0.13832, 0.18913, 0.60336, 2.17185, 5.31454", \
"0.13996, 0.19037, 0.60321, 2.17193, 5.31559", \
"0.14431, 0.19434, 0.60455, 2.17201, 5.31495" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.6454, 0.6769, 0.845, 1.2508, 1.9647", \
"0.66061, 0.6922, 0.8605, 1.2663, 1.9801", \
"0.68797, 0.7193, 0.8876, 1.2937, 2.0075", \
"0.7437, 0.7753, 0.9433, 1.3491, 2.063", \
"0.8656, 0.8969, 1.0644, 1.4702, 2.184" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.14171, 0.1588, 0.2841, 0.7378, 1.7022", \
"0.14168, 0.1588, 0.2841, 0.7377, 1.7031", \
"0.14166, 0.1588, 0.2841, 0.7374, 1.7031", \
"0.14165, 0.1587, 0.2841, 0.7378, 1.7032", \
"0.1418, 0.1589, 0.2843, 0.7378, 1.7032" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.2824, 0.322, 0.6149, 1.68, 3.8032", \
"0.2968, 0.3364, 0.6292, 1.6944, 3.8176", \
"0.3254, 0.3649, 0.6575, 1.7228, 3.8461", \
"0.3688, 0.4083, 0.7003, 1.7658, 3.8891", \
"0.4113, 0.4508, 0.7424, 1.8073, 3.9304" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1382, 0.189, 0.6032, 2.1718, 5.3155", \
"0.1382, 0.189, 0.6033, 2.1718, 5.3154", \
"0.1383, 0.1891, 0.603, 2.1718, 5.3156", \
"0.1406, 0.1909, 0.6034, 2.172, 5.3156", \
"0.1464, 0.196, 0.6049, 2.172, 5.3156" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.6698, 0.7007, 0.8676, 1.2732, 1.9867", \
"0.6852, 0.7161, 0.883, 1.2887, 2.0022", \
"0.7057, 0.7366, 0.9033, 1.3091, 2.0224", \
"0.7259, 0.7568, 0.9237, 1.3293, 2.0427", \
"0.7357, 0.7665, 0.9331, 1.3387, 2.0521" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1417, 0.1588, 0.2842, 0.7374, 1.7029", \
"0.1418, 0.1589, 0.2841, 0.7376, 1.7031", \
"0.1417, 0.1588, 0.2842, 0.7378, 1.7029", \
"0.1418, 0.1589, 0.2841, 0.7374, 1.7028", \
"0.1397, 0.1571, 0.2835, 0.7376, 1.7028" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.01565, 0.01657, 0.01779, 0.02066, 0.02699, 0.0336, 0.04701, 0.06037, 0.07383, 0.08734, 0.101, 0.11479");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.04434, 0.05418, 0.06434, 0.08515, 0.12737, 0.16989, 0.25504, 0.34009, 0.42517, 0.51026, 0.59545, 0.68075");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.25417, 0.25767, 0.26125, 0.26957, 0.28846, 0.30927, 0.35272, 0.39789, 0.44373, 0.48295, 0.52311, 0.56138");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.14459, 0.14469, 0.14444, 0.14415, 0.14353, 0.15461, 0.17153, 0.19503, 0.22103, 0.24188, 0.26424, 0.28494");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1498, 0.1895, 0.4821, 1.5464, 3.6686", \
"0.1675, 0.2072, 0.4997, 1.5641, 3.6863", \
"0.1947, 0.2349, 0.5275, 1.5918, 3.714", \
"0.2267, 0.2667, 0.5579, 1.6224, 3.7446", \
"0.2438, 0.2861, 0.5801, 1.6433, 3.7656" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1285, 0.1786, 0.5988, 2.1707, 5.3128", \
"0.1286, 0.1786, 0.5992, 2.1707, 5.313", \
"0.1264, 0.1787, 0.5988, 2.1708, 5.3129", \
"0.119, 0.1723, 0.5979, 2.1706, 5.3129", \
"0.1177, 0.1674, 0.5903, 2.1706, 5.3128" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0401, 0.0519, 0.1451, 0.494, 1.194", \
"0.0472, 0.064, 0.1601, 0.51, 1.21", \
"0.0496, 0.0741, 0.1901, 0.54, 1.239", \
"0.036, 0.0725, 0.2383, 0.597, 1.298", \
"-0.0212, 0.0342, 0.2776, 0.716, 1.414" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0311, 0.0459, 0.1831, 0.688, 1.686", \
"0.042, 0.0568, 0.1829, 0.688, 1.686", \
"0.0593, 0.0773, 0.1936, 0.688, 1.685", \
"0.0888, 0.1116, 0.2389, 0.689, 1.686", \
"0.138, 0.1692, 0.3299, 0.74, 1.684" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0484144, 0.0485815, 0.0490445, 0.0492726, 0.0503685", \
"0.0483557, 0.0485224, 0.0489801, 0.0492102, 0.05031", \
"0.0483401, 0.0484778, 0.0488982, 0.0491478, 0.0502515", \
"0.0485117, 0.0486014, 0.0488748, 0.0491459, 0.050271", \
"0.0495592, 0.0494871, 0.0493623, 0.0495788, 0.050739" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0627568, 0.0613653, 0.0570439, 0.0541544, 0.0530788", \
"0.0626718, 0.0612809, 0.0569587, 0.0540694, 0.0529942", \
"0.0625753, 0.0611694, 0.056845, 0.0539571, 0.0528822", \
"0.0625345, 0.061136, 0.0567939, 0.0539091, 0.0528354", \
"0.0631574, 0.0617195, 0.0572816, 0.0543717, 0.0532929" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0447589, 0.0449415, 0.0454467, 0.0456612, 0.0467376", \
"0.0445947, 0.0447759, 0.0452693, 0.0454954, 0.0465738", \
"0.0443875, 0.0445284, 0.0449592, 0.0452205, 0.0463262", \
"0.044553, 0.044602, 0.0447818, 0.0450684, 0.0462189", \
"0.0463956, 0.0461807, 0.0456924, 0.0458036, 0.0469677" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0538494, 0.0524562, 0.0481014, 0.0452004, 0.0441119", \
"0.0536248, 0.0522325, 0.0478793, 0.0449787, 0.0438894", \
"0.0532095, 0.0518029, 0.0474529, 0.0445518, 0.0434628", \
"0.052838, 0.0514424, 0.0470872, 0.0441856, 0.0430952", \
"0.0524702, 0.0511035, 0.0469008, 0.0441002, 0.0430445" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0169447, 0.0176574, 0.0195683, 0.0204984, 0.0207617", \
"0.0168189, 0.0175311, 0.0194435, 0.0203736, 0.0206369", \
"0.0166107, 0.0173279, 0.0192465, 0.0201844, 0.0204477", \
"0.0164943, 0.0172121, 0.0191276, 0.0200694, 0.0203327", \
"0.0166666, 0.0174039, 0.0193342, 0.0202722, 0.0205374" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.00463901, 0.00459847, 0.00450583, 0.00453767, 0.00461111", \
"0.00454609, 0.00449709, 0.00439159, 0.00441618, 0.00448956", \
"0.00439643, 0.00433924, 0.00421888, 0.00423805, 0.00430833", \
"0.00429983, 0.0042346, 0.00410924, 0.00412265, 0.00419059", \
"0.00455487, 0.00447839, 0.00433027, 0.00433327, 0.00439939" );
        }
      }
    }
  }
}
