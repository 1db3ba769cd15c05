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
    cell_leakage_power : 2.57827;
    leakage_power () {
      when : "!A";
      value : 3.70248;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A";
      value : 1.45405;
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
      capacitance : 0.00205601;
      rise_capacitance : 0.00205817;
      fall_capacitance : 0.00205385;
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
          values ( "0.0757, 0.08821, 0.10706, 0.1429, 0.21353", \
"0.08789, 0.10046, 0.1193, 0.15507, 0.22563", \
"0.10213, 0.11536, 0.13461, 0.17035, 0.24069", \
"0.11511, 0.12943, 0.14957, 0.18568, 0.25571", \
"0.11993, 0.13597, 0.15834, 0.19618, 0.26661" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03011, 0.04317, 0.06588, 0.11401, 0.21279", \
"0.03104, 0.04438, 0.06675, 0.11431, 0.21286", \
"0.03514, 0.04789, 0.0693, 0.11568, 0.21321", \
"0.04046, 0.05339, 0.07423, 0.11849, 0.2145", \
"0.04873, 0.06299, 0.08403, 0.12641, 0.21868" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09457, 0.10367, 0.1161, 0.1367, 0.1713", \
"0.11191, 0.12101, 0.1333, 0.1538, 0.1884", \
"0.14215, 0.15171, 0.1646, 0.1855, 0.2206", \
"0.18561, 0.19614, 0.2104, 0.233, 0.2699", \
"0.25219, 0.264, 0.28, 0.3049, 0.3446" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.02548, 0.03199, 0.0427, 0.0628, 0.1019", \
"0.025, 0.03249, 0.043, 0.0628, 0.102", \
"0.02931, 0.03592, 0.0458, 0.0652, 0.1033", \
"0.03541, 0.04241, 0.0526, 0.0718, 0.109", \
"0.04436, 0.052, 0.0625, 0.0818, 0.1176" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0141457, 0.0142543, 0.0145472, 0.0149042, 0.015321", \
"0.0144021, 0.0144481, 0.0145429, 0.0148171, 0.0151297", \
"0.0161951, 0.0160479, 0.0157979, 0.0158246, 0.0160206", \
"0.019728, 0.0193188, 0.0189468, 0.0186767, 0.0185507", \
"0.0279603, 0.0271604, 0.0264562, 0.0257205, 0.025123" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0224697, 0.0222536, 0.0221645, 0.0222856, 0.0224734", \
"0.0226543, 0.0223766, 0.0223367, 0.0224687, 0.0226725", \
"0.0243748, 0.0238358, 0.0235823, 0.0235373, 0.0236498", \
"0.0282561, 0.0273889, 0.0267226, 0.0263443, 0.0262191", \
"0.0362987, 0.0349666, 0.0337765, 0.0328364, 0.0323047" );
        }
      }
    }
  }
}
