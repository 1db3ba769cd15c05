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
  cell ("llsc__buf_2") {
    area : 7.992;
    cell_leakage_power : 0.00427478;
    leakage_power () {
      when : "!A";
      value : 0.00548433;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.00306524;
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
      capacitance : 0.00193665;
      rise_capacitance : 0.00193716;
      fall_capacitance : 0.00193614;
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
          values ( "0.09362, 0.10768, 0.12902, 0.16973, 0.24981", \
"0.11199, 0.12596, 0.14723, 0.18794, 0.26797", \
"0.14082, 0.15517, 0.17661, 0.2173, 0.29742", \
"0.177, 0.19231, 0.21433, 0.25524, 0.33525", \
"0.21617, 0.23386, 0.25745, 0.29898, 0.37878" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03093, 0.04716, 0.07468, 0.1311, 0.24548", \
"0.03113, 0.04728, 0.07474, 0.13107, 0.24565", \
"0.0334, 0.04902, 0.07585, 0.13149, 0.24553", \
"0.03835, 0.05293, 0.07861, 0.13304, 0.24611", \
"0.04795, 0.06141, 0.08478, 0.13638, 0.24754" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12892, 0.13983, 0.15415, 0.1773, 0.21652", \
"0.15141, 0.1623, 0.17659, 0.19975, 0.23899", \
"0.19718, 0.20804, 0.22236, 0.24556, 0.28487", \
"0.27735, 0.28959, 0.30515, 0.32954, 0.36965", \
"0.39582, 0.41103, 0.42978, 0.45763, 0.50083" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.02719, 0.03484, 0.04643, 0.06833, 0.11154", \
"0.02722, 0.0349, 0.04648, 0.06838, 0.11162", \
"0.02753, 0.03518, 0.04671, 0.06854, 0.11166", \
"0.03385, 0.04108, 0.05187, 0.07241, 0.11399", \
"0.0455, 0.05349, 0.06433, 0.08364, 0.1229" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0110888, 0.0113535, 0.0116348, 0.0119218, 0.0121225", \
"0.0108931, 0.011108, 0.0113486, 0.0116258, 0.0118699", \
"0.0107239, 0.0108815, 0.0110729, 0.0113225, 0.0115706", \
"0.0106998, 0.0108131, 0.0109654, 0.0111528, 0.0113425", \
"0.0110034, 0.0110468, 0.0111384, 0.0112801, 0.0114755" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0167791, 0.0170857, 0.0174168, 0.0177384, 0.0179691", \
"0.0166546, 0.0169357, 0.017248, 0.0175708, 0.0178197", \
"0.0165099, 0.0167392, 0.0170207, 0.0173506, 0.0176414", \
"0.0165251, 0.016679, 0.0169026, 0.0172095, 0.0175282", \
"0.0168976, 0.0169474, 0.017087, 0.017328, 0.0176383" );
        }
      }
    }
  }
}
