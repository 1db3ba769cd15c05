/* llsc__buf_2 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__buf_2/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__buf_2.spice (sha256 of its sorted cards 0932bc2e771d3895).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__buf_2__ss") {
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
    cell_leakage_power : 0.000695576;
    leakage_power () {
      when : "!A";
      value : 0.000814008;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.000577144;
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
      capacitance : 0.00180828;
      rise_capacitance : 0.00180749;
      fall_capacitance : 0.00180907;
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
          values ( "0.14376, 0.16796, 0.20653, 0.28216, 0.43169", \
"0.16813, 0.19229, 0.23076, 0.30632, 0.45592", \
"0.21588, 0.2399, 0.27829, 0.3538, 0.50351", \
"0.29807, 0.32252, 0.36104, 0.4364, 0.58605", \
"0.42636, 0.45168, 0.49055, 0.56607, 0.71585" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05142, 0.08029, 0.12974, 0.23059, 0.43305", \
"0.05135, 0.08024, 0.12984, 0.23062, 0.43306", \
"0.05136, 0.08028, 0.12988, 0.23061, 0.43304", \
"0.05395, 0.08206, 0.13084, 0.2309, 0.43308", \
"0.0584, 0.08569, 0.13338, 0.23252, 0.43392" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.23245, 0.24755, 0.2669, 0.2979, 0.3489", \
"0.26174, 0.27678, 0.2962, 0.327, 0.3781", \
"0.32097, 0.33592, 0.3553, 0.3861, 0.4373", \
"0.44017, 0.45511, 0.4746, 0.5055, 0.5567", \
"0.67807, 0.6933, 0.713, 0.744, 0.7954" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04181, 0.05155, 0.0658, 0.0925, 0.1442", \
"0.04174, 0.05141, 0.0658, 0.0925, 0.1441", \
"0.04154, 0.05141, 0.0659, 0.0925, 0.1442", \
"0.04164, 0.0514, 0.066, 0.0925, 0.1441", \
"0.04383, 0.0531, 0.0672, 0.0934, 0.1446" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00855808, 0.00872384, 0.00891232, 0.00911888, 0.00928912", \
"0.00855742, 0.00872496, 0.00889744, 0.00909808, 0.00928224", \
"0.00838006, 0.00852016, 0.00867264, 0.00886512, 0.00907024", \
"0.00828302, 0.00837264, 0.00850256, 0.00867104, 0.00887184", \
"0.00812968, 0.00822336, 0.00833504, 0.00847088, 0.00865872" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0127886, 0.0129935, 0.0131835, 0.0133612, 0.0134752", \
"0.0127409, 0.0129397, 0.0131355, 0.0133118, 0.0134303", \
"0.0126906, 0.0128672, 0.0130564, 0.0132362, 0.0133655", \
"0.0125832, 0.0127488, 0.0129213, 0.0131042, 0.0132612", \
"0.0124445, 0.0125906, 0.0127418, 0.012935, 0.0131191" );
        }
      }
    }
  }
}
