/* llsc__buf_2 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__buf_2/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__buf_2.spice (sha256 of its sorted cards 0932bc2e771d3895).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__buf_2__ffhot") {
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
  cell ("llsc__buf_2") {
    area : 7.992;
    cell_leakage_power : 2.57825;
    leakage_power () {
      when : "!A";
      value : 3.70247;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 1.45404;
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
      capacitance : 0.00205532;
      rise_capacitance : 0.00205577;
      fall_capacitance : 0.00205488;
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
          values ( "0.0753, 0.0878, 0.10678, 0.14287, 0.21369", \
"0.08775, 0.10022, 0.11903, 0.15492, 0.22569", \
"0.10206, 0.11505, 0.13412, 0.16998, 0.24049", \
"0.11512, 0.12935, 0.14929, 0.18534, 0.25552", \
"0.11991, 0.13597, 0.15825, 0.19597, 0.26644" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.02804, 0.04191, 0.06543, 0.11397, 0.21311", \
"0.02932, 0.04286, 0.06598, 0.11418, 0.21313", \
"0.03265, 0.04586, 0.06819, 0.11536, 0.2135", \
"0.03828, 0.05169, 0.07294, 0.11804, 0.21465", \
"0.04682, 0.06163, 0.08305, 0.12586, 0.21885" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09496, 0.10398, 0.11634, 0.1367, 0.17133", \
"0.11199, 0.12097, 0.13329, 0.15365, 0.1883", \
"0.14239, 0.15182, 0.16463, 0.18547, 0.22039", \
"0.18582, 0.19629, 0.21034, 0.23289, 0.26964", \
"0.25232, 0.26418, 0.27996, 0.30494, 0.34446" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.02366, 0.03085, 0.04165, 0.06181, 0.10151", \
"0.02381, 0.03102, 0.04183, 0.06192, 0.10156", \
"0.02754, 0.03449, 0.04485, 0.06417, 0.10281", \
"0.03405, 0.04121, 0.05164, 0.07076, 0.10834", \
"0.04309, 0.05079, 0.06158, 0.08068, 0.11702" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0140759, 0.0141974, 0.0144115, 0.0147048, 0.0149241", \
"0.0145644, 0.0145334, 0.0146002, 0.0147759, 0.0149723", \
"0.0160366, 0.0158299, 0.0156864, 0.0156425, 0.0157035", \
"0.0196774, 0.0192358, 0.0188528, 0.0185205, 0.0182405", \
"0.0279425, 0.0271479, 0.0264026, 0.0255928, 0.0249029" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0224269, 0.022221, 0.0222241, 0.0223595, 0.0225147", \
"0.0226826, 0.0224139, 0.0223679, 0.0224849, 0.0226619", \
"0.0243731, 0.0238526, 0.0235796, 0.0235149, 0.0236005", \
"0.0283068, 0.0274094, 0.0267439, 0.0263402, 0.0262004", \
"0.0363581, 0.0350259, 0.0338265, 0.0328764, 0.0323185" );
        }
      }
    }
  }
}
