/* llsc__nand2_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 6d6ee7c58d836513).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__nand2_1__ffhot") {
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
  cell ("llsc__nand2_1") {
    area : 6.3936;
    cell_leakage_power : 0.0622174;
    leakage_power () {
      when : "!A&!B";
      value : 0.0379813;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0974877;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0971084;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.016292;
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
      capacitance : 0.00342337;
      rise_capacitance : 0.0034245;
      fall_capacitance : 0.00342224;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00327165;
      rise_capacitance : 0.00327761;
      fall_capacitance : 0.0032657;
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
          values ( "0.09465, 0.14259, 0.22, 0.3718, 0.6721", \
"0.11493, 0.16175, 0.2389, 0.3911, 0.6923", \
"0.15852, 0.20475, 0.2807, 0.4322, 0.7338", \
"0.22791, 0.29031, 0.3696, 0.5192, 0.8194", \
"0.34033, 0.4248, 0.5346, 0.6993, 0.9963" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08234, 0.14607, 0.2524, 0.4651, 0.8906", \
"0.08281, 0.14614, 0.2525, 0.4654, 0.8903", \
"0.09792, 0.15114, 0.2526, 0.4653, 0.8906", \
"0.13446, 0.18434, 0.2696, 0.4662, 0.8901", \
"0.18096, 0.2517, 0.3403, 0.5076, 0.8946" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04532, 0.06331, 0.09277, 0.15118, 0.26752", \
"0.05448, 0.07695, 0.10684, 0.16527, 0.28169", \
"0.06001, 0.09199, 0.13226, 0.19395, 0.31028", \
"0.05485, 0.09964, 0.1565, 0.24183, 0.3682", \
"0.02347, 0.08555, 0.16465, 0.28452, 0.46034" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03511, 0.0579, 0.09875, 0.18041, 0.34394", \
"0.04601, 0.06565, 0.10135, 0.18045, 0.34417", \
"0.06328, 0.08783, 0.12131, 0.18949, 0.34407", \
"0.09257, 0.12365, 0.16511, 0.23307, 0.36647", \
"0.14099, 0.18194, 0.23536, 0.32017, 0.45679" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11739, 0.16391, 0.2399, 0.3904, 0.6897", \
"0.13788, 0.18412, 0.2602, 0.4109, 0.7106", \
"0.1822, 0.22757, 0.3029, 0.4535, 0.7533", \
"0.26285, 0.31715, 0.3925, 0.5414, 0.8403", \
"0.38969, 0.464, 0.5647, 0.7225, 1.0185" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10483, 0.16874, 0.2751, 0.488, 0.9133", \
"0.1048, 0.16874, 0.2753, 0.4879, 0.9136", \
"0.11367, 0.17103, 0.2753, 0.4881, 0.9133", \
"0.14952, 0.19851, 0.288, 0.4884, 0.9133", \
"0.20195, 0.2677, 0.3532, 0.5254, 0.9166" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04805, 0.06614, 0.09557, 0.15393, 0.27025", \
"0.05396, 0.0747, 0.10491, 0.16344, 0.27991", \
"0.0579, 0.08457, 0.12053, 0.18223, 0.29892", \
"0.05098, 0.08855, 0.13646, 0.21164, 0.33684", \
"0.01555, 0.06929, 0.13711, 0.23899, 0.39356" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03445, 0.05804, 0.09875, 0.18034, 0.34366", \
"0.04136, 0.0626, 0.10073, 0.18054, 0.34403", \
"0.05595, 0.07792, 0.11294, 0.18652, 0.34464", \
"0.08265, 0.10763, 0.14475, 0.21493, 0.35817", \
"0.12901, 0.15947, 0.20261, 0.27896, 0.41868" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0109155, 0.0113075, 0.0116452, 0.011896, 0.0119952", \
"0.0106989, 0.0109508, 0.0112597, 0.0115818, 0.0117833", \
"0.0108248, 0.0108631, 0.0110046, 0.0112521, 0.0115031", \
"0.0115555, 0.0113706, 0.0112312, 0.0112033, 0.0112847", \
"0.0134156, 0.0130088, 0.012552, 0.0120387, 0.0116468" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00189638, -0.00170238, -0.001575, -0.00148766, -0.00143526", \
"-0.00206406, -0.00185348, -0.00168776, -0.00155882, -0.00147613", \
"-0.00203902, -0.00190257, -0.00175441, -0.00161312, -0.00150978", \
"-0.00143783, -0.00151646, -0.00152309, -0.00148324, -0.00143522", \
"0.000439961, 1.33225e-05, -0.000348828, -0.000661046, -0.000894559" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0151045, 0.0152757, 0.0154192, 0.0155101, 0.0155085", \
"0.0149241, 0.0150575, 0.0152082, 0.0153451, 0.0153954", \
"0.0150185, 0.0150396, 0.0150969, 0.0151971, 0.0152667", \
"0.0156881, 0.0155347, 0.0154031, 0.0152999, 0.0152398", \
"0.017509, 0.0171612, 0.0167361, 0.0162482, 0.01577" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00184815, -0.00166247, -0.00154702, -0.00147096, -0.00142656", \
"-0.00206544, -0.00184058, -0.00167358, -0.00154792, -0.00146913", \
"-0.00215793, -0.00196806, -0.00178833, -0.00162909, -0.00151718", \
"-0.00178566, -0.00175552, -0.00167791, -0.00157145, -0.0014828", \
"-0.000259176, -0.000531648, -0.000751064, -0.000923204, -0.0010429" );
        }
      }
    }
  }
}
