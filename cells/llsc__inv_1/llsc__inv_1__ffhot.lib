/* llsc__inv_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__inv_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__inv_1.spice (sha256 of its sorted cards 37358399834a8fa1).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__inv_1__ffhot") {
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
  cell ("llsc__inv_1") {
    area : 4.7952;
    cell_leakage_power : 0.032327;
    leakage_power () {
      when : "!A";
      value : 0.0367136;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.0279404;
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
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00318316;
      rise_capacitance : 0.00318434;
      fall_capacitance : 0.00318198;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06084, 0.08844, 0.13356, 0.2227, 0.39989", \
"0.0818, 0.10907, 0.154, 0.24322, 0.42078", \
"0.11357, 0.1504, 0.19647, 0.28532, 0.46273", \
"0.16147, 0.21265, 0.27652, 0.3714, 0.54789", \
"0.23908, 0.30714, 0.39526, 0.52813, 0.72129" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04617, 0.08447, 0.14832, 0.276, 0.53125", \
"0.05408, 0.08643, 0.1483, 0.27586, 0.53139", \
"0.07565, 0.1038, 0.15564, 0.276, 0.53138", \
"0.10406, 0.14429, 0.19351, 0.29504, 0.53213", \
"0.14586, 0.20008, 0.26983, 0.37252, 0.57351" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04313, 0.06028, 0.08813, 0.14307, 0.25229", \
"0.05305, 0.0752, 0.10366, 0.15869, 0.26805", \
"0.06139, 0.09294, 0.13202, 0.19055, 0.29981", \
"0.06397, 0.10761, 0.16287, 0.24486, 0.36435", \
"0.05116, 0.11073, 0.18669, 0.30194, 0.4702" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.02829, 0.04873, 0.08604, 0.16123, 0.31162", \
"0.03951, 0.05688, 0.08883, 0.16118, 0.31141", \
"0.05775, 0.08021, 0.10947, 0.17038, 0.3117", \
"0.08581, 0.11644, 0.15526, 0.21546, 0.33439", \
"0.13073, 0.17238, 0.22503, 0.30524, 0.42766" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0102869, 0.0105185, 0.0107112, 0.0108471, 0.0108859", \
"0.0102615, 0.0103754, 0.0105331, 0.0106959, 0.0107964", \
"0.0106209, 0.0105397, 0.0105282, 0.0106045, 0.0106909", \
"0.011727, 0.011413, 0.0111265, 0.0108902, 0.0107738", \
"0.014422, 0.0137539, 0.0131015, 0.012347, 0.0116466" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.0027618, -0.00246043, -0.00224295, -0.00208554, -0.00199009", \
"-0.00295347, -0.0026887, -0.00243816, -0.00222006, -0.00206994", \
"-0.00279989, -0.00270919, -0.00254142, -0.00233177, -0.00215085", \
"-0.00182744, -0.00205013, -0.00216017, -0.00215428, -0.00208104", \
"0.000838939, 0.000190105, -0.000406267, -0.000951563, -0.00133207" );
        }
      }
    }
  }
}
