/* llsc__inv_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__inv_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__inv_1.spice (sha256 of its sorted cards 37358399834a8fa1).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__inv_1__ss") {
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
  cell ("llsc__inv_1") {
    area : 4.7952;
    cell_leakage_power : 6.03401e-06;
    leakage_power () {
      when : "!A";
      value : 2.58394e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 9.48408e-06;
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
      capacitance : 0.00271168;
      rise_capacitance : 0.00271299;
      fall_capacitance : 0.00271036;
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
          values ( "0.14287, 0.22058, 0.34853, 0.60238, 1.10832", \
"0.17282, 0.25063, 0.37876, 0.63326, 1.13991", \
"0.23517, 0.31255, 0.44053, 0.69527, 1.20232", \
"0.36167, 0.43858, 0.5662, 0.82092, 1.32828", \
"0.60725, 0.69261, 0.81968, 1.07384, 1.58079" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11489, 0.21258, 0.37529, 0.70055, 1.3518", \
"0.11484, 0.21258, 0.37528, 0.70078, 1.3516", \
"0.11488, 0.21255, 0.37527, 0.70054, 1.35169", \
"0.12074, 0.21258, 0.37527, 0.70066, 1.3514", \
"0.16349, 0.2332, 0.37824, 0.70055, 1.35175" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06107, 0.08498, 0.12442, 0.2027, 0.35917", \
"0.08443, 0.10854, 0.14806, 0.22651, 0.38307", \
"0.12369, 0.15512, 0.19549, 0.27414, 0.43079", \
"0.18231, 0.22956, 0.28614, 0.36946, 0.52596", \
"0.27021, 0.34167, 0.42657, 0.54676, 0.71741" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03611, 0.06679, 0.11791, 0.22013, 0.42458", \
"0.03997, 0.06748, 0.11791, 0.22011, 0.42464", \
"0.05736, 0.07957, 0.12237, 0.22017, 0.42447", \
"0.08768, 0.1166, 0.15304, 0.23384, 0.42481", \
"0.13798, 0.17893, 0.22879, 0.30278, 0.45714" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00626317, 0.00635712, 0.00641824, 0.00645792, 0.00646672", \
"0.00616581, 0.00625664, 0.00633616, 0.00639936, 0.0064384", \
"0.00608726, 0.0061568, 0.0062336, 0.00631728, 0.00638032", \
"0.00602917, 0.00607856, 0.00613504, 0.00621056, 0.0063", \
"0.00598424, 0.00601744, 0.00605616, 0.00611088, 0.00617872" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00099535, -0.000926328, -0.000891518, -0.000871138, -0.000860053", \
"-0.00110544, -0.000996139, -0.000933864, -0.000894546, -0.000872349", \
"-0.00125126, -0.00110723, -0.00100769, -0.000937954, -0.000896013", \
"-0.00140556, -0.00125719, -0.00112541, -0.00101392, -0.000939994", \
"-0.00153563, -0.00141398, -0.00128011, -0.00113522, -0.00101698" );
        }
      }
    }
  }
}
