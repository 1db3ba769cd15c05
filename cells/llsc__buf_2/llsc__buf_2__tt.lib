/* llsc__buf_2 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__buf_2/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__buf_2.spice (sha256 76c2f188cae6b52d).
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
    index_1 ("0.05, 0.2, 0.8");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.05, 0.2, 0.8");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.2, 0.8");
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
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.09365, 0.12894, 0.24921", \
"0.14109, 0.17696, 0.29732", \
"0.21604, 0.2576, 0.37886" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.03306, 0.07491, 0.24517", \
"0.03573, 0.07652, 0.24534", \
"0.04935, 0.08573, 0.24734" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1281, 0.1534, 0.2159", \
"0.1971, 0.2225, 0.285", \
"0.3958, 0.4298, 0.501" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0291, 0.0476, 0.112", \
"0.0286, 0.0479, 0.1119", \
"0.0462, 0.065, 0.1233" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0110975, 0.0117596, 0.0124294", \
"0.0108065, 0.0110727, 0.0117081", \
"0.0110449, 0.0111634, 0.0116087" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0167497, 0.017354, 0.0178942", \
"0.0165352, 0.017018, 0.0176292", \
"0.0169186, 0.017085, 0.0176357" );
        }
      }
    }
  }
}
