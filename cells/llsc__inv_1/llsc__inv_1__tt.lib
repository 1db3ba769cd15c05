/* llsc__inv_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__inv_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__inv_1.spice (sha256 of its sorted cards 37358399834a8fa1).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__inv_1__tt") {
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
  cell ("llsc__inv_1") {
    area : 4.7952;
    cell_leakage_power : 2.65956e-05;
    leakage_power () {
      when : "!A";
      value : 1.04597e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 4.27315e-05;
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
      capacitance : 0.00295682;
      rise_capacitance : 0.00295797;
      fall_capacitance : 0.00295567;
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
          values ( "0.08214, 0.12121, 0.185, 0.31147, 0.56279", \
"0.10749, 0.14632, 0.21023, 0.3369, 0.58842", \
"0.15876, 0.19812, 0.26182, 0.38838, 0.64077", \
"0.24264, 0.29919, 0.36657, 0.49288, 0.74488", \
"0.37541, 0.46223, 0.56273, 0.70344, 0.95495" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06065, 0.11175, 0.19695, 0.36729, 0.70779", \
"0.06115, 0.11174, 0.19696, 0.36727, 0.70767", \
"0.07429, 0.11554, 0.19694, 0.3672, 0.70786", \
"0.11099, 0.14571, 0.21038, 0.36769, 0.70784", \
"0.16999, 0.21865, 0.27767, 0.40188, 0.71043" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04937, 0.06854, 0.09963, 0.16116, 0.28375", \
"0.06575, 0.08756, 0.11879, 0.18047, 0.30313", \
"0.08595, 0.1183, 0.15719, 0.21937, 0.34215", \
"0.10749, 0.15566, 0.21304, 0.29534, 0.42056", \
"0.12258, 0.19432, 0.27974, 0.40145, 0.57111" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.02939, 0.05298, 0.0938, 0.17551, 0.33885", \
"0.03879, 0.05764, 0.09457, 0.17541, 0.33878", \
"0.05802, 0.07907, 0.10878, 0.17907, 0.33874", \
"0.08927, 0.11814, 0.15414, 0.21256, 0.34888", \
"0.13979, 0.1809, 0.23044, 0.30497, 0.42096" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0083543, 0.00853074, 0.00865908, 0.00874566, 0.00876672", \
"0.00819652, 0.00835164, 0.00849816, 0.00862488, 0.00869976", \
"0.00808927, 0.00819468, 0.0083196, 0.0084627, 0.00857628", \
"0.00805642, 0.00810198, 0.00817488, 0.00828522, 0.00840636", \
"0.00812041, 0.00811998, 0.00812394, 0.00815112, 0.00823104" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00185773, -0.00164083, -0.00151137, -0.0014287, -0.0013818", \
"-0.00212792, -0.00186019, -0.00166261, -0.00151928, -0.00143139", \
"-0.00238052, -0.00212976, -0.00188761, -0.00167162, -0.00152179", \
"-0.00253193, -0.00236576, -0.00214997, -0.00189292, -0.00166993", \
"-0.00252058, -0.00245817, -0.00233795, -0.00213017, -0.00187654" );
        }
      }
    }
  }
}
