/* llsc__a22oi_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__a22oi_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__a22oi_1.spice (sha256 of its sorted cards d0ec75799c804588).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__a22oi_1__ss") {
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
  cell ("llsc__a22oi_1") {
    area : 9.5904;
    cell_leakage_power : 1.18685e-05;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2";
      value : 5.01317e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2";
      value : 5.02371e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2";
      value : 8.68166e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2";
      value : 1.88072e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2";
      value : 5.02472e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2";
      value : 5.03317e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2";
      value : 8.69288e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&B2";
      value : 1.88198e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2";
      value : 8.67834e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2";
      value : 8.68914e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2";
      value : 1.23511e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&B2";
      value : 1.8804e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2";
      value : 1.12924e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&B2";
      value : 1.80203e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!B2";
      value : 1.80384e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&B2";
      value : 1.89262e-05;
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
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00276449;
      rise_capacitance : 0.0027655;
      fall_capacitance : 0.00276348;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00255982;
      rise_capacitance : 0.00256882;
      fall_capacitance : 0.00255081;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00297728;
      rise_capacitance : 0.00297853;
      fall_capacitance : 0.00297602;
      max_transition : 1.5;
    }
    pin ("B2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00274247;
      rise_capacitance : 0.00275156;
      fall_capacitance : 0.00273339;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 & A2) | (B1 & B2))";
      max_capacitance : 0.0245402;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.35344, 0.48675, 0.70594, 1.14188, 2.0117", \
"0.38194, 0.51572, 0.73573, 1.17245, 2.04293", \
"0.44247, 0.57596, 0.79636, 1.23409, 2.1054", \
"0.56782, 0.70042, 0.92039, 1.3583, 2.23058", \
"0.81559, 0.94756, 1.16675, 1.60404, 2.4765" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2347, 0.39715, 0.66713, 1.20606, 2.28232", \
"0.23471, 0.39715, 0.66714, 1.2059, 2.28234", \
"0.23475, 0.39718, 0.66712, 1.20594, 2.28231", \
"0.23475, 0.39718, 0.66709, 1.20589, 2.28218", \
"0.23515, 0.39721, 0.66719, 1.20593, 2.28217" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13381, 0.17796, 0.24877, 0.3873, 0.66118", \
"0.15578, 0.19995, 0.2708, 0.40935, 0.68324", \
"0.20035, 0.24433, 0.31519, 0.45378, 0.72771", \
"0.28826, 0.33466, 0.40469, 0.54314, 0.81709", \
"0.42374, 0.48994, 0.57945, 0.72316, 0.99653" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09848, 0.15141, 0.23921, 0.41534, 0.76852", \
"0.09823, 0.15127, 0.23916, 0.41532, 0.76865", \
"0.09726, 0.15031, 0.23902, 0.41534, 0.76852", \
"0.11605, 0.16122, 0.24185, 0.41501, 0.76843", \
"0.16374, 0.21762, 0.29007, 0.4375, 0.76958" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.39675, 0.53095, 0.75285, 1.1949, 2.07736", \
"0.42677, 0.56131, 0.78358, 1.22598, 2.10869", \
"0.48869, 0.62333, 0.84587, 1.28872, 2.17181", \
"0.61478, 0.74918, 0.97168, 1.41478, 2.29838", \
"0.86273, 0.99689, 1.21913, 1.6621, 2.54588" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.26506, 0.43045, 0.70486, 1.25195, 2.34439", \
"0.26506, 0.43041, 0.70485, 1.25192, 2.34435", \
"0.26507, 0.43043, 0.70489, 1.25203, 2.34436", \
"0.26517, 0.43042, 0.70494, 1.25202, 2.34439", \
"0.26522, 0.4305, 0.70483, 1.25201, 2.34442" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.14222, 0.18637, 0.25717, 0.39568, 0.66956", \
"0.16257, 0.20674, 0.27757, 0.41611, 0.69", \
"0.20271, 0.24685, 0.31779, 0.45644, 0.73039", \
"0.28025, 0.32681, 0.39785, 0.53683, 0.81109", \
"0.41045, 0.46851, 0.55168, 0.69676, 0.97192" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0985, 0.15137, 0.23917, 0.41529, 0.76852", \
"0.09828, 0.15132, 0.23919, 0.41534, 0.76853", \
"0.09804, 0.1507, 0.23912, 0.41532, 0.76853", \
"0.1088, 0.15763, 0.24153, 0.41508, 0.76852", \
"0.14004, 0.19217, 0.27104, 0.43048, 0.77031" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2351, 0.36093, 0.56714, 0.97618, 1.79134", \
"0.26116, 0.38761, 0.59466, 1.00481, 1.82069", \
"0.3185, 0.44449, 0.65209, 1.06302, 1.88038", \
"0.43869, 0.56364, 0.77055, 1.18209, 2.00041", \
"0.68381, 0.8073, 1.01328, 1.42367, 2.24245" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.21408, 0.36892, 0.62621, 1.14072, 2.16954", \
"0.2141, 0.36869, 0.62614, 1.14076, 2.16877", \
"0.21385, 0.3687, 0.62618, 1.14044, 2.16887", \
"0.21296, 0.36873, 0.62618, 1.14084, 2.16955", \
"0.23314, 0.37127, 0.62625, 1.14059, 2.16928" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09546, 0.13697, 0.20528, 0.34135, 0.61301", \
"0.11711, 0.15902, 0.22764, 0.36382, 0.6356", \
"0.16082, 0.2031, 0.27198, 0.40846, 0.68045", \
"0.23108, 0.28826, 0.36115, 0.4978, 0.77001", \
"0.33428, 0.41816, 0.52253, 0.67737, 0.94916" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07434, 0.12752, 0.21594, 0.39294, 0.74656", \
"0.07409, 0.1275, 0.21604, 0.39286, 0.74653", \
"0.08349, 0.12999, 0.21593, 0.39281, 0.74655", \
"0.11718, 0.15778, 0.22952, 0.39365, 0.74659", \
"0.17554, 0.2278, 0.29821, 0.43208, 0.75123" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.27606, 0.40326, 0.61301, 1.03036, 1.86311", \
"0.30371, 0.43134, 0.64164, 1.05954, 1.89269", \
"0.36221, 0.48989, 0.70057, 1.11911, 1.95285", \
"0.48297, 0.61027, 0.82085, 1.23971, 2.07414", \
"0.72774, 0.85452, 1.06458, 1.48313, 2.31784" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.24454, 0.40297, 0.66586, 1.19186, 2.24261", \
"0.2446, 0.40286, 0.66619, 1.19125, 2.2426", \
"0.24453, 0.40286, 0.66617, 1.19194, 2.24264", \
"0.24422, 0.4029, 0.66618, 1.19139, 2.24275", \
"0.25403, 0.40331, 0.66617, 1.19196, 2.24193" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10417, 0.14555, 0.21374, 0.34975, 0.62125", \
"0.12439, 0.16609, 0.23465, 0.37067, 0.64253", \
"0.1635, 0.20594, 0.27483, 0.41124, 0.68339", \
"0.23026, 0.28158, 0.35437, 0.49152, 0.764", \
"0.33723, 0.40698, 0.49902, 0.65067, 0.92454" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07441, 0.12753, 0.21602, 0.39291, 0.74681", \
"0.07444, 0.12752, 0.21607, 0.39277, 0.74671", \
"0.07949, 0.1293, 0.21601, 0.39294, 0.74681", \
"0.09997, 0.14566, 0.22465, 0.39388, 0.74661", \
"0.14224, 0.19203, 0.26771, 0.41841, 0.75103" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0118829, 0.0119488, 0.0119851, 0.0119957, 0.0119771", \
"0.0117811, 0.0118621, 0.0119227, 0.0119571, 0.0119544", \
"0.0116811, 0.0117542, 0.0118267, 0.0118869, 0.0119122", \
"0.0116074, 0.0116562, 0.0117154, 0.0117859, 0.0118371", \
"0.011559, 0.0115888, 0.0116238, 0.0116754, 0.0117344" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0018569, 0.00185949, 0.00186176, 0.00186309, 0.00186285", \
"0.0018124, 0.00181914, 0.00182456, 0.00182856, 0.00183051", \
"0.00174438, 0.00176072, 0.00177554, 0.00178754, 0.0017955", \
"0.00164179, 0.00167338, 0.00170403, 0.00173354, 0.00175566", \
"0.00150342, 0.00154853, 0.00159842, 0.00165413, 0.00170019" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0133872, 0.0134, 0.0134006, 0.013383, 0.0133458", \
"0.0133323, 0.013355, 0.0133667, 0.0133597, 0.0133296", \
"0.0132742, 0.0133, 0.0133194, 0.0133264, 0.0133072", \
"0.0132251, 0.0132448, 0.013264, 0.0132779, 0.013273", \
"0.0131888, 0.0132014, 0.0132136, 0.013224, 0.0132242" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00182483, 0.00182662, 0.00182771, 0.00182864, 0.00182779", \
"0.00178542, 0.00178992, 0.00179312, 0.0017952, 0.00179603", \
"0.00172698, 0.00173912, 0.00174995, 0.00175854, 0.00176323", \
"0.00163786, 0.00166326, 0.00168838, 0.00171163, 0.00172829", \
"0.00151715, 0.00155446, 0.00159616, 0.00164203, 0.0016804" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00767301, 0.00777296, 0.00783232, 0.0078608, 0.00785648", \
"0.00753445, 0.0076528, 0.007744, 0.00780656, 0.00782416", \
"0.00740146, 0.00750656, 0.00761344, 0.0077088, 0.00776992", \
"0.00730368, 0.00737536, 0.00746384, 0.00757344, 0.00766928", \
"0.00723642, 0.00728144, 0.00733824, 0.00742128, 0.007528" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000598738, -0.000541264, -0.000510699, -0.000491038, -0.000479763", \
"-0.000677413, -0.000580611, -0.000524186, -0.00048677, -0.000464603", \
"-0.00081176, -0.000669699, -0.000572942, -0.000505229, -0.000463523", \
"-0.000990427, -0.000822443, -0.000681166, -0.000566482, -0.000491744", \
"-0.00116882, -0.00101552, -0.000852707, -0.000688738, -0.000563203" );
        }
      }
      internal_power () {
        related_pin : "B2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00915157, 0.00918768, 0.0092064, 0.00921088, 0.00920352", \
"0.00906656, 0.00911648, 0.00915312, 0.00917296, 0.00917824", \
"0.00897717, 0.0090288, 0.00907808, 0.0091208, 0.0091424", \
"0.00890243, 0.00894352, 0.00898928, 0.00903968, 0.00908656", \
"0.00884576, 0.0088744, 0.0089072, 0.00895296, 0.009" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000604931, -0.00055864, -0.000532397, -0.000515578, -0.00050593", \
"-0.000669306, -0.000588262, -0.000540938, -0.000508117, -0.000488709", \
"-0.000785798, -0.000663574, -0.000580038, -0.000521149, -0.000484434", \
"-0.000947101, -0.000798682, -0.000674736, -0.000574014, -0.000507643", \
"-0.00111345, -0.000975005, -0.000828813, -0.000682754, -0.000570374" );
        }
      }
    }
  }
}
