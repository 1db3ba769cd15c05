/* llsc__nand2_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 964643729622719d).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__nand2_1__tt") {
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
  cell ("llsc__nand2_1") {
    area : 6.3936;
    cell_leakage_power : 0.000687096;
    leakage_power () {
      when : "!A&!B";
      value : 2.7403e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000204876;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000156917;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.00235919;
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
      capacitance : 0.00318553;
      rise_capacitance : 0.00318673;
      fall_capacitance : 0.00318433;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00303196;
      rise_capacitance : 0.00304393;
      fall_capacitance : 0.00301999;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!(A & B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13724, 0.20964, 0.3267, 0.5566, 1.0125", \
"0.16061, 0.23222, 0.3495, 0.5807, 1.0374", \
"0.21201, 0.28249, 0.399, 0.63, 1.0881", \
"0.31685, 0.38799, 0.5034, 0.7333, 1.1921", \
"0.492, 0.5938, 0.717, 0.946, 1.4028" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1165, 0.20771, 0.3596, 0.6634, 1.2715", \
"0.11654, 0.2077, 0.3597, 0.6633, 1.2715", \
"0.11778, 0.2077, 0.3597, 0.6633, 1.2715", \
"0.1427, 0.21598, 0.3596, 0.6633, 1.2715", \
"0.21222, 0.2738, 0.3877, 0.6657, 1.2714" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05033, 0.06969, 0.10144, 0.16444, 0.29021", \
"0.06524, 0.08706, 0.11885, 0.18194, 0.30777", \
"0.08196, 0.1138, 0.15335, 0.21716, 0.34302", \
"0.09583, 0.14277, 0.20028, 0.28455, 0.41379", \
"0.09452, 0.16431, 0.24897, 0.37122, 0.54611" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03514, 0.05994, 0.1027, 0.18782, 0.35816", \
"0.04417, 0.06471, 0.10353, 0.18782, 0.35819", \
"0.0619, 0.08533, 0.1182, 0.19204, 0.35817", \
"0.09274, 0.12227, 0.1614, 0.22685, 0.37005", \
"0.14416, 0.18381, 0.23486, 0.31443, 0.44446" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.17316, 0.24349, 0.3587, 0.5872, 1.042", \
"0.19748, 0.26785, 0.3834, 0.6124, 1.0677", \
"0.24931, 0.31934, 0.4348, 0.664, 1.12", \
"0.35584, 0.42537, 0.5405, 0.7694, 1.2255", \
"0.55249, 0.6384, 0.7547, 0.9827, 1.4385" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.14555, 0.23698, 0.3892, 0.6933, 1.3006", \
"0.14559, 0.23709, 0.3894, 0.6934, 1.3006", \
"0.14545, 0.23706, 0.3894, 0.6936, 1.3007", \
"0.15927, 0.24061, 0.3891, 0.6936, 1.3011", \
"0.22283, 0.2868, 0.4095, 0.6939, 1.3013" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05539, 0.07467, 0.10632, 0.16931, 0.29502", \
"0.06749, 0.08842, 0.12028, 0.18338, 0.30919", \
"0.08377, 0.11019, 0.14671, 0.21109, 0.33712", \
"0.10014, 0.13792, 0.18594, 0.2623, 0.39254", \
"0.10484, 0.16192, 0.23205, 0.33549, 0.49294" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03486, 0.06009, 0.1027, 0.1879, 0.35813", \
"0.03968, 0.06275, 0.1034, 0.18788, 0.35821", \
"0.05229, 0.07524, 0.11181, 0.19078, 0.35807", \
"0.07704, 0.10249, 0.14028, 0.21199, 0.36623", \
"0.12055, 0.15246, 0.19644, 0.27168, 0.41306" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00900488, 0.00930294, 0.00954126, 0.00970506, 0.00977742", \
"0.00873558, 0.00897984, 0.00923616, 0.00948546, 0.00963648", \
"0.0085531, 0.00871182, 0.00891324, 0.00916866, 0.00940716", \
"0.00846328, 0.0085419, 0.00866106, 0.00884502, 0.00908424", \
"0.00849339, 0.00849708, 0.0085284, 0.00861228, 0.0087651" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00125337, -0.0011306, -0.00106165, -0.00101945, -0.000995567", \
"-0.00143767, -0.00125986, -0.00114456, -0.00106661, -0.00102142", \
"-0.00165566, -0.00144588, -0.00127907, -0.00114951, -0.00106756", \
"-0.00183569, -0.00165321, -0.00146296, -0.00128206, -0.00114774", \
"-0.0018842, -0.00178713, -0.00163977, -0.00144584, -0.00126714" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0123619, 0.0124736, 0.0125642, 0.012616, 0.0125874", \
"0.0121673, 0.0122839, 0.0124009, 0.0124945, 0.012524", \
"0.0120128, 0.0121095, 0.0122144, 0.0123304, 0.012386", \
"0.0119246, 0.011981, 0.0120523, 0.0121509, 0.0122224", \
"0.0119291, 0.0119428, 0.0119689, 0.0120103, 0.0120469" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00118073, -0.00109043, -0.00104041, -0.00100896, -0.000991409", \
"-0.00133501, -0.00119455, -0.0011058, -0.00104622, -0.00101122", \
"-0.0015349, -0.00135469, -0.00121837, -0.0011143, -0.00104889", \
"-0.00172768, -0.0015546, -0.00138523, -0.0012297, -0.00111749", \
"-0.00184817, -0.00172701, -0.00157447, -0.00139192, -0.00122878" );
        }
      }
    }
  }
}
