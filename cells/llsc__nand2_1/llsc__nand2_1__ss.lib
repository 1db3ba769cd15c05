/* llsc__nand2_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 964643729622719d).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__nand2_1__ss") {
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
  cell ("llsc__nand2_1") {
    area : 6.3936;
    cell_leakage_power : 0.000171345;
    leakage_power () {
      when : "!A&!B";
      value : 3.62488e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 3.64154e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 7.90339e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.00067021;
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
      capacitance : 0.00297281;
      rise_capacitance : 0.00297352;
      fall_capacitance : 0.0029721;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00280871;
      rise_capacitance : 0.0028229;
      fall_capacitance : 0.00279451;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!(A & B)";
      max_capacitance : 0.0205957;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.27731, 0.43571, 0.6931, 1.201, 2.2103", \
"0.30259, 0.46044, 0.7189, 1.2289, 2.2401", \
"0.36219, 0.51797, 0.7758, 1.2866, 2.2998", \
"0.48815, 0.64246, 0.8985, 1.4079, 2.4222", \
"0.74458, 0.8979, 1.1526, 1.6602, 2.6729" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.24687, 0.44001, 0.7622, 1.4064, 2.6923", \
"0.24692, 0.43994, 0.7622, 1.4063, 2.693", \
"0.24685, 0.44, 0.7622, 1.4063, 2.6929", \
"0.24684, 0.44001, 0.7622, 1.4064, 2.693", \
"0.25432, 0.44, 0.7621, 1.4061, 2.6927" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06111, 0.08478, 0.1239, 0.20186, 0.35768", \
"0.0825, 0.10617, 0.14531, 0.22334, 0.37914", \
"0.11646, 0.14779, 0.18837, 0.26637, 0.42216", \
"0.16412, 0.21032, 0.26747, 0.35282, 0.50838", \
"0.22842, 0.29808, 0.38213, 0.50452, 0.68172" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04085, 0.07172, 0.1228, 0.2249, 0.42872", \
"0.04526, 0.07275, 0.12276, 0.22488, 0.42888", \
"0.06218, 0.08631, 0.12876, 0.22508, 0.42869", \
"0.09165, 0.12228, 0.16247, 0.24253, 0.43031", \
"0.1424, 0.18288, 0.235, 0.3171, 0.4706" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.35358, 0.50861, 0.7636, 1.2701, 2.2793", \
"0.38135, 0.53668, 0.7924, 1.2998, 2.3098", \
"0.44211, 0.59704, 0.8528, 1.3609, 2.372", \
"0.56859, 0.72297, 0.9783, 1.4862, 2.4979", \
"0.8252, 0.9791, 1.2339, 1.741, 2.7525" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.29902, 0.49333, 0.8165, 1.4616, 2.7498", \
"0.29894, 0.49336, 0.8165, 1.4616, 2.7505", \
"0.29899, 0.49335, 0.8164, 1.4616, 2.7509", \
"0.29895, 0.49319, 0.8164, 1.4616, 2.7505", \
"0.29928, 0.4933, 0.8164, 1.4616, 2.7503" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06882, 0.09241, 0.13149, 0.20941, 0.36524", \
"0.08797, 0.11174, 0.15086, 0.22886, 0.38468", \
"0.12036, 0.14828, 0.18879, 0.26699, 0.42292", \
"0.1709, 0.20837, 0.25837, 0.34254, 0.49886", \
"0.24454, 0.30023, 0.36998, 0.47678, 0.64955" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04111, 0.07176, 0.12281, 0.22489, 0.42886", \
"0.04309, 0.07233, 0.12284, 0.22477, 0.42888", \
"0.05281, 0.07972, 0.1264, 0.22509, 0.42895", \
"0.07353, 0.10276, 0.14661, 0.2358, 0.43036", \
"0.11259, 0.14745, 0.19602, 0.28256, 0.45611" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00695158, 0.00712928, 0.00726368, 0.00736032, 0.0074032", \
"0.00676667, 0.00692864, 0.0070912, 0.00723536, 0.0073296", \
"0.0066273, 0.0067408, 0.00688256, 0.00705312, 0.00720224", \
"0.00653354, 0.00660752, 0.00670256, 0.0068464, 0.00701616", \
"0.00646669, 0.00651664, 0.00657568, 0.00666976, 0.0068048" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000684882, -0.000653765, -0.00063863, -0.00062971, -0.000624936", \
"-0.00074276, -0.000686984, -0.000657701, -0.000639838, -0.000630053", \
"-0.00083435, -0.000746629, -0.000694013, -0.000660075, -0.000641106", \
"-0.000958528, -0.000841379, -0.000758398, -0.000697922, -0.000661085", \
"-0.00109213, -0.000969701, -0.000860019, -0.000764715, -0.000699955" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00930224, 0.00936752, 0.0094216, 0.00945856, 0.00948496", \
"0.00918054, 0.00925456, 0.00932896, 0.00939184, 0.00943968", \
"0.00907435, 0.00914304, 0.00921504, 0.00929872, 0.0093816", \
"0.00899883, 0.00904976, 0.00911056, 0.00918752, 0.00927984", \
"0.00893718, 0.00898144, 0.00902416, 0.00908416, 0.00917024" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000667664, -0.000646496, -0.000635552, -0.000629021, -0.000625552", \
"-0.000710358, -0.000671514, -0.000650051, -0.000637171, -0.000629688", \
"-0.000780654, -0.00071664, -0.000677709, -0.000652203, -0.00063767", \
"-0.000879506, -0.000790744, -0.000727299, -0.000681494, -0.000653778", \
"-0.000987384, -0.000893906, -0.000808254, -0.000733787, -0.000683822" );
        }
      }
    }
  }
}
