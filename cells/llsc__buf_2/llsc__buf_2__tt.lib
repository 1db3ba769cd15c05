/* llsc__buf_2 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__buf_2/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__buf_2.spice (sha256 of its sorted cards 0932bc2e771d3895).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__buf_2__tt") {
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
  cell ("llsc__buf_2") {
    area : 7.992;
    cell_leakage_power : 0.00429079;
    leakage_power () {
      when : "!A";
      value : 0.00550361;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.00307796;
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
      capacitance : 0.00193841;
      rise_capacitance : 0.00193962;
      fall_capacitance : 0.00193721;
      max_transition : 1.5;
    }
    pin ("X") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "A";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09365, 0.10777, 0.12894, 0.16943, 0.24921", \
"0.11216, 0.12606, 0.1472, 0.18768, 0.26748", \
"0.14109, 0.15558, 0.17696, 0.21752, 0.29732", \
"0.17695, 0.19252, 0.21464, 0.25546, 0.33538", \
"0.21604, 0.23387, 0.2576, 0.29914, 0.37886" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03306, 0.04817, 0.07491, 0.13102, 0.24517", \
"0.03288, 0.04853, 0.07518, 0.13106, 0.24524", \
"0.03573, 0.05014, 0.07652, 0.1315, 0.24534", \
"0.04079, 0.05452, 0.07959, 0.13329, 0.24607", \
"0.04935, 0.06289, 0.08573, 0.13663, 0.24734" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12805, 0.13901, 0.1533, 0.1767, 0.2159", \
"0.15096, 0.1619, 0.1762, 0.1995, 0.2387", \
"0.19705, 0.208, 0.2224, 0.2456, 0.285", \
"0.2771, 0.28948, 0.3052, 0.3297, 0.3699", \
"0.39574, 0.4109, 0.4298, 0.4576, 0.501" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.02904, 0.03615, 0.0476, 0.0694, 0.112", \
"0.02921, 0.03627, 0.0477, 0.0695, 0.112", \
"0.02861, 0.03647, 0.0479, 0.0691, 0.1119", \
"0.03517, 0.04234, 0.0528, 0.0733, 0.1144", \
"0.04619, 0.0545, 0.065, 0.0843, 0.1233" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0110974, 0.0114505, 0.0117594, 0.0121239, 0.0124294", \
"0.0108103, 0.0110124, 0.0113382, 0.0116748, 0.0119876", \
"0.0108065, 0.0107912, 0.0110725, 0.0113769, 0.0117081", \
"0.0107083, 0.0108446, 0.0110081, 0.0112426, 0.0115457", \
"0.0110448, 0.0110669, 0.0111634, 0.0113409, 0.0116087" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0167496, 0.0170462, 0.0173539, 0.0176651, 0.0178942", \
"0.0166585, 0.016924, 0.0172134, 0.0175421, 0.0177954", \
"0.0165351, 0.0167451, 0.0170179, 0.0173353, 0.0176292", \
"0.0165455, 0.0167087, 0.0168894, 0.0172089, 0.0175398", \
"0.0169192, 0.0169524, 0.0170857, 0.0173235, 0.0176357" );
        }
      }
    }
  }
}
