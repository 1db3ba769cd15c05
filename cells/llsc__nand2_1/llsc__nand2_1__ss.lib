/* llsc__nand2_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 6d6ee7c58d836513).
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
    cell_leakage_power : 0.000171336;
    leakage_power () {
      when : "!A&!B";
      value : 3.62072e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 3.63738e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 7.90062e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.000670186;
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
      capacitance : 0.0030153;
      rise_capacitance : 0.00301632;
      fall_capacitance : 0.00301428;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00284648;
      rise_capacitance : 0.00286076;
      fall_capacitance : 0.00283219;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!(A & B)";
      max_capacitance : 0.0205834;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.27829, 0.43672, 0.6942, 1.2021, 2.2115", \
"0.30364, 0.46138, 0.72, 1.2299, 2.2411", \
"0.36292, 0.51887, 0.7768, 1.2875, 2.3008", \
"0.489, 0.64327, 0.8994, 1.4092, 2.4231", \
"0.74543, 0.8987, 1.1534, 1.6611, 2.6738" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.24765, 0.44077, 0.763, 1.4069, 2.6936", \
"0.24765, 0.44076, 0.7627, 1.407, 2.6941", \
"0.24772, 0.44086, 0.763, 1.4071, 2.6937", \
"0.24768, 0.44099, 0.763, 1.4066, 2.6932", \
"0.25492, 0.4408, 0.7628, 1.407, 2.6935" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06129, 0.08496, 0.12409, 0.20204, 0.35786", \
"0.08269, 0.10635, 0.14549, 0.22352, 0.37935", \
"0.1167, 0.14799, 0.18855, 0.26654, 0.42234", \
"0.16459, 0.21059, 0.26765, 0.35301, 0.50859", \
"0.22889, 0.29843, 0.38271, 0.50509, 0.68192" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04098, 0.07184, 0.12291, 0.22502, 0.42893", \
"0.04537, 0.07285, 0.12289, 0.225, 0.429", \
"0.06224, 0.08638, 0.12895, 0.22505, 0.42905", \
"0.09195, 0.12241, 0.16256, 0.24266, 0.43041", \
"0.14252, 0.18294, 0.23499, 0.31714, 0.47099" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.35446, 0.50951, 0.7645, 1.271, 2.2802", \
"0.38218, 0.53754, 0.7933, 1.3007, 2.3107", \
"0.44292, 0.59785, 0.8537, 1.3618, 2.373", \
"0.5694, 0.72377, 0.9791, 1.4871, 2.4988", \
"0.82599, 0.9799, 1.2347, 1.7418, 2.7533" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.29984, 0.49417, 0.8173, 1.4622, 2.7512", \
"0.2998, 0.49416, 0.8173, 1.4624, 2.7512", \
"0.29977, 0.49401, 0.8173, 1.4623, 2.7519", \
"0.29968, 0.49397, 0.8172, 1.4624, 2.7514", \
"0.29987, 0.494, 0.8172, 1.4619, 2.7514" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06898, 0.09257, 0.13162, 0.20958, 0.36544", \
"0.08813, 0.1119, 0.15101, 0.22903, 0.38482", \
"0.12054, 0.14844, 0.18895, 0.26714, 0.42303", \
"0.17114, 0.20856, 0.25858, 0.34269, 0.49899", \
"0.24489, 0.30051, 0.3702, 0.47699, 0.64969" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04121, 0.07187, 0.12296, 0.22491, 0.42903", \
"0.04318, 0.07245, 0.12293, 0.22502, 0.42901", \
"0.05292, 0.07977, 0.1265, 0.2252, 0.42906", \
"0.07372, 0.10288, 0.14686, 0.23596, 0.4305", \
"0.11262, 0.14753, 0.1961, 0.28286, 0.4562" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00699883, 0.00717712, 0.00731248, 0.00740992, 0.00745296", \
"0.00681251, 0.00697552, 0.00713792, 0.00728432, 0.0073768", \
"0.00667283, 0.006788, 0.00692976, 0.00710192, 0.00725232", \
"0.00657792, 0.00665312, 0.00674816, 0.00689392, 0.00706304", \
"0.00651032, 0.00656112, 0.00661968, 0.00671296, 0.00685312" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000688806, -0.000657611, -0.000642133, -0.00063353, -0.000628699", \
"-0.00074684, -0.000691008, -0.000661456, -0.000643768, -0.000633973", \
"-0.000838944, -0.000750954, -0.000697771, -0.000663957, -0.000644915", \
"-0.00096377, -0.000846096, -0.00076267, -0.000702078, -0.000665158", \
"-0.00109813, -0.000975182, -0.000864563, -0.000769314, -0.000704234" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0093468, 0.00941264, 0.0094672, 0.00950752, 0.00952976", \
"0.00922382, 0.00929872, 0.00937328, 0.00943824, 0.00948592", \
"0.00911678, 0.00918688, 0.00926048, 0.00934192, 0.00942336", \
"0.00904078, 0.00909168, 0.0091536, 0.00923104, 0.00932448", \
"0.00897885, 0.00902352, 0.00906672, 0.00913328, 0.00921072" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000671648, -0.000650242, -0.000639256, -0.00063281, -0.000629107", \
"-0.000714672, -0.000675326, -0.000654138, -0.000641051, -0.000633608", \
"-0.000784907, -0.000720968, -0.000681787, -0.000656122, -0.000641542", \
"-0.00088416, -0.000795608, -0.000731806, -0.000685589, -0.000657534", \
"-0.000992701, -0.000898835, -0.00081285, -0.000738296, -0.00068796" );
        }
      }
    }
  }
}
