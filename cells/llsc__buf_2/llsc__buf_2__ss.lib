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
    cell_leakage_power : 0.000672654;
    leakage_power () {
      when : "!A";
      value : 0.000796818;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 0.000548491;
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
      capacitance : 0.00180916;
      rise_capacitance : 0.00180958;
      fall_capacitance : 0.00180874;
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
          values ( "0.14444, 0.1688, 0.20751, 0.2833, 0.433", \
"0.16819, 0.19242, 0.23102, 0.30686, 0.45638", \
"0.21572, 0.23986, 0.27834, 0.35416, 0.50371", \
"0.29769, 0.32221, 0.36082, 0.43634, 0.58628", \
"0.42608, 0.45139, 0.49034, 0.56603, 0.71574" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05063, 0.08005, 0.12996, 0.23101, 0.43397", \
"0.05066, 0.0801, 0.12997, 0.23109, 0.43389", \
"0.05079, 0.08017, 0.13, 0.231, 0.43391", \
"0.05296, 0.08172, 0.13087, 0.2311, 0.434", \
"0.0574, 0.08522, 0.13332, 0.23288, 0.43447" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.23376, 0.24876, 0.26819, 0.29906, 0.35018", \
"0.26244, 0.27745, 0.29684, 0.32771, 0.37885", \
"0.32115, 0.33612, 0.3555, 0.3864, 0.43754", \
"0.44008, 0.45503, 0.47442, 0.50536, 0.55657", \
"0.67791, 0.6931, 0.71271, 0.7438, 0.79516" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04074, 0.05054, 0.0651, 0.09197, 0.14407", \
"0.04075, 0.05054, 0.06511, 0.09199, 0.14404", \
"0.04077, 0.05057, 0.06517, 0.09204, 0.14405", \
"0.04087, 0.05072, 0.06531, 0.0921, 0.14409", \
"0.04295, 0.05235, 0.06642, 0.09285, 0.14451" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00862589, 0.00879296, 0.00897088, 0.0091592, 0.00928512", \
"0.00855544, 0.00869936, 0.00885472, 0.0090392, 0.00918", \
"0.00841178, 0.00853296, 0.00866816, 0.00884384, 0.009", \
"0.0082641, 0.00836176, 0.00848048, 0.0086224, 0.00878992", \
"0.00812422, 0.00821872, 0.00832128, 0.00842592, 0.00855568" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0128188, 0.0130294, 0.0132325, 0.0134114, 0.0135251", \
"0.0127507, 0.012957, 0.0131572, 0.013338, 0.0134556", \
"0.0126783, 0.0128705, 0.0130598, 0.0132424, 0.0133712", \
"0.0125731, 0.0127389, 0.0129131, 0.0131019, 0.0132572", \
"0.0124308, 0.0125759, 0.0127356, 0.0129266, 0.0131091" );
        }
      }
    }
  }
}
