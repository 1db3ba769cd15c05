/* llsc__dlxz_4 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__dlxz_4/tt.json, measured by char/characterise.py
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
library ("llsc__dlxz_4__tt") {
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
  nom_voltage : 1.8;
  nom_temperature : 27;
  default_max_transition : 1.5;
  operating_conditions ("tt") {
    process : 1;
    voltage : 1.8;
    temperature : 27;
  }
  default_operating_conditions : "tt";
  voltage_map (VPWR, 1.8);
  voltage_map (VPB, 1.8);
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
    cell_leakage_power : 0.00490731;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.00521172;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.00523073;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.00815233;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.00782419;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.0026626;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.00268472;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.00266899;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.00268483;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.0056048;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.00527657;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.00560961;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.00527668;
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
      capacitance : 0.00224703;
      rise_capacitance : 0.00225614;
      fall_capacitance : 0.00223792;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00250889, -0.00253734, -0.00255439, -0.00256333, -0.00256912");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00269075, 0.00269375, 0.00269969, 0.00270413, 0.00270771");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.2771, 0.318359, 0.375488, 0.423096, 0.464355", \
"0.30249, 0.34375, 0.397705, 0.445312, 0.483398", \
"0.365967, 0.407227, 0.454834, 0.496094, 0.531006", \
"0.42627, 0.464355, 0.505615, 0.543701, 0.575439", \
"0.477051, 0.508789, 0.550049, 0.584961, 0.613525" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.778564, 0.845215, 0.927734, 1.01025, 1.09277", \
"0.705566, 0.775391, 0.85791, 0.94043, 1.02295", \
"0.604004, 0.670654, 0.756348, 0.838867, 0.921387", \
"0.511963, 0.578613, 0.664307, 0.746826, 0.829346", \
"0.416748, 0.489746, 0.578613, 0.664307, 0.746826" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.271973, -0.316406, -0.370361, -0.421143, -0.462402", \
"-0.297363, -0.341797, -0.395752, -0.440186, -0.481445", \
"-0.364014, -0.405273, -0.452881, -0.494141, -0.525879", \
"-0.424316, -0.462402, -0.503662, -0.541748, -0.570312", \
"-0.471924, -0.506836, -0.548096, -0.579834, -0.608398" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.773438, -0.840088, -0.925781, -1.0083, -1.09082", \
"-0.703613, -0.770264, -0.852783, -0.935303, -1.01782", \
"-0.602051, -0.668701, -0.751221, -0.83374, -0.91626", \
"-0.51001, -0.57666, -0.65918, -0.741699, -0.824219", \
"-0.414795, -0.487793, -0.573486, -0.65918, -0.744873" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00632761;
      rise_capacitance : 0.00631411;
      fall_capacitance : 0.00634111;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00405693, -0.00418758, -0.00439154, -0.0046445, -0.00486508");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0149911, 0.0147355, 0.0145306, 0.0143865, 0.0142888");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00741328;
      rise_capacitance : 0.00740033;
      fall_capacitance : 0.00742622;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-4.89177e-05, -0.000154912, -0.000330418, -0.000561883, -0.000759848");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0128215, 0.0125601, 0.0123498, 0.0122012, 0.0120747");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0987672;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.38531, 0.44122, 0.86831, 2.43614, 5.5638", \
"0.39988, 0.45579, 0.88285, 2.45069, 5.57836", \
"0.42864, 0.48451, 0.91145, 2.47935, 5.60711", \
"0.48328, 0.53908, 0.96583, 2.53396, 5.66175", \
"0.56793, 0.62403, 1.05083, 2.61931, 5.74737" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.16702, 0.2376, 0.80646, 2.93952, 7.20599", \
"0.16702, 0.23767, 0.80647, 2.93963, 7.20596", \
"0.16705, 0.23762, 0.80639, 2.93954, 7.20587", \
"0.16724, 0.23774, 0.80642, 2.93976, 7.20554", \
"0.1694, 0.23956, 0.80656, 2.93894, 7.2053" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.96862, 1.0104, 1.2166, 1.6843, 2.4948", \
"0.99159, 1.0334, 1.2398, 1.7074, 2.5179", \
"1.03453, 1.0762, 1.2827, 1.7506, 2.5611", \
"1.11674, 1.1587, 1.3652, 1.8329, 2.6436", \
"1.2816, 1.3233, 1.5296, 1.9974, 2.808" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.14397, 0.166, 0.3099, 0.7996, 1.8393", \
"0.14393, 0.166, 0.3099, 0.7993, 1.8389", \
"0.14391, 0.166, 0.3099, 0.7988, 1.8389", \
"0.14389, 0.166, 0.3099, 0.7993, 1.8396", \
"0.1438, 0.1661, 0.3098, 0.7996, 1.8395" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.3739, 0.4299, 0.8572, 2.425, 5.5525", \
"0.3919, 0.4479, 0.8752, 2.443, 5.5705", \
"0.4279, 0.4838, 0.9108, 2.4788, 5.6065", \
"0.4962, 0.552, 0.9787, 2.5472, 5.6751", \
"0.5927, 0.6489, 1.0757, 2.6445, 5.7729" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.167, 0.2377, 0.8064, 2.9382, 7.2052", \
"0.1671, 0.2377, 0.8063, 2.9385, 7.2056", \
"0.1671, 0.2377, 0.8064, 2.939, 7.2053", \
"0.1673, 0.2379, 0.8063, 2.9383, 7.2054", \
"0.1701, 0.2401, 0.8065, 2.9381, 7.206" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.992, 1.033, 1.2375, 1.7049, 2.5149", \
"1.0116, 1.0525, 1.2571, 1.7246, 2.5346", \
"1.0438, 1.0847, 1.2891, 1.7566, 2.5665", \
"1.0897, 1.1306, 1.3352, 1.8025, 2.6125", \
"1.1478, 1.1887, 1.3931, 1.8605, 2.6705" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1438, 0.1661, 0.3098, 0.7996, 1.8391", \
"0.1439, 0.166, 0.3099, 0.7995, 1.8395", \
"0.1438, 0.166, 0.3098, 0.7997, 1.8394", \
"0.1438, 0.1662, 0.3098, 0.7996, 1.8395", \
"0.1438, 0.1662, 0.3099, 0.7997, 1.8394" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.0085, 0.00781, 0.0074, 0.00699, 0.00662, 0.00663, 0.00695, 0.00756, 0.00824, 0.00904, 0.0098, 0.01073");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.03941, 0.048, 0.05688, 0.0751, 0.11197, 0.14921, 0.22387, 0.29874, 0.37359, 0.44852, 0.52337, 0.59837");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.2991, 0.30368, 0.3083, 0.31799, 0.3399, 0.36367, 0.41556, 0.46784, 0.52074, 0.57528, 0.62855, 0.68272");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.16951, 0.17011, 0.17025, 0.16989, 0.16885, 0.16768, 0.17808, 0.1889, 0.20463, 0.22501, 0.2458, 0.2687");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1984, 0.2556, 0.6842, 2.2519, 5.3795", \
"0.2204, 0.2775, 0.7059, 2.2735, 5.4011", \
"0.261, 0.3181, 0.7464, 2.3139, 5.4414", \
"0.3199, 0.377, 0.8056, 2.373, 5.5005", \
"0.3931, 0.4515, 0.8802, 2.4477, 5.5752" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.1594, 0.2307, 0.8032, 2.937, 7.2035", \
"0.1592, 0.2306, 0.8032, 2.937, 7.2035", \
"0.1599, 0.2307, 0.8031, 2.9368, 7.2035", \
"0.1544, 0.2271, 0.803, 2.9369, 7.2034", \
"0.1457, 0.2178, 0.7973, 2.9368, 7.2033" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0466, 0.0592, 0.165, 0.559, 1.349", \
"0.0611, 0.0773, 0.1838, 0.579, 1.369", \
"0.0782, 0.1019, 0.2211, 0.616, 1.406", \
"0.0945, 0.1297, 0.2937, 0.689, 1.48", \
"0.0982, 0.1513, 0.3916, 0.836, 1.626" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0308, 0.0472, 0.1965, 0.739, 1.816", \
"0.0413, 0.0549, 0.1967, 0.739, 1.816", \
"0.0583, 0.0756, 0.2014, 0.739, 1.816", \
"0.0871, 0.1093, 0.2354, 0.739, 1.816", \
"0.1349, 0.1653, 0.3235, 0.761, 1.815" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0382968, 0.0384647, 0.0388422, 0.0392274, 0.0398862", \
"0.0382529, 0.0384208, 0.0387954, 0.039177, 0.0398358", \
"0.0382113, 0.0383589, 0.038718, 0.0391086, 0.0397854", \
"0.0380669, 0.0382108, 0.0385272, 0.038961, 0.0396558", \
"0.0378832, 0.0379975, 0.0382536, 0.0387342, 0.0394776" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.039667, 0.0397258, 0.0400657, 0.0403157, 0.0404224", \
"0.0396081, 0.039667, 0.0400055, 0.0402559, 0.0403625", \
"0.0395507, 0.0395951, 0.0399334, 0.0401841, 0.0402899", \
"0.039478, 0.0395321, 0.0398597, 0.0401105, 0.040217", \
"0.0394389, 0.0394769, 0.0397915, 0.040045, 0.0401548" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.035698, 0.035885, 0.0363042, 0.0366714, 0.0373212", \
"0.0355372, 0.0357219, 0.0361386, 0.036513, 0.03717", \
"0.0352661, 0.035422, 0.0357966, 0.0362124, 0.0368802", \
"0.0347618, 0.0348998, 0.035208, 0.0356958, 0.036414", \
"0.0342866, 0.0343894, 0.0346212, 0.0351576, 0.035937" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0328237, 0.0328801, 0.0332104, 0.0334588, 0.0335648", \
"0.0326585, 0.0327163, 0.0330484, 0.0332968, 0.0334024", \
"0.0323145, 0.0323586, 0.0326923, 0.0329407, 0.0330464", \
"0.031869, 0.031923, 0.0322497, 0.0324974, 0.0326016", \
"0.0314712, 0.0315095, 0.0318319, 0.0320771, 0.0321784" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.0144266, 0.0149573, 0.0163415, 0.0169434, 0.0171198", \
"0.0142999, 0.0148329, 0.016216, 0.016821, 0.0169974", \
"0.014098, 0.0146304, 0.0160164, 0.016623, 0.0167994", \
"0.0138575, 0.0143919, 0.0157892, 0.0163944, 0.0165708", \
"0.0136543, 0.0142169, 0.015563, 0.0161676, 0.016344" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.005, 0.01, 0.05, 0.2, 0.5");
          values ( "0.00439592, 0.0043679, 0.00429079, 0.00431264, 0.00436403", \
"0.00428285, 0.00425302, 0.00417314, 0.00419139, 0.0042426", \
"0.00409694, 0.00406409, 0.00398344, 0.00400583, 0.00405628", \
"0.00385954, 0.00382225, 0.00374528, 0.00376227, 0.00381335", \
"0.00363926, 0.00360104, 0.00352085, 0.00354044, 0.00359226" );
        }
      }
    }
  }
}
