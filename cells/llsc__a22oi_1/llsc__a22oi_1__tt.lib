/* llsc__a22oi_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__a22oi_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__a22oi_1.spice (sha256 of its sorted cards d0ec75799c804588).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__a22oi_1__tt") {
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
  cell ("llsc__a22oi_1") {
    area : 9.5904;
    cell_leakage_power : 4.06251e-05;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2";
      value : 1.03094e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2";
      value : 1.49037e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2";
      value : 2.01298e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2";
      value : 8.27284e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2";
      value : 1.49047e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2";
      value : 1.94987e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2";
      value : 2.4728e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&B2";
      value : 8.27253e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2";
      value : 2.01211e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2";
      value : 2.47144e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2";
      value : 2.99432e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&B2";
      value : 8.27429e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2";
      value : 2.14812e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&B2";
      value : 5.91775e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!B2";
      value : 5.91543e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&B2";
      value : 8.27393e-05;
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
      capacitance : 0.0030196;
      rise_capacitance : 0.00302133;
      fall_capacitance : 0.00301787;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00282535;
      rise_capacitance : 0.00283484;
      fall_capacitance : 0.00281587;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0032224;
      rise_capacitance : 0.0032242;
      fall_capacitance : 0.0032206;
      max_transition : 1.5;
    }
    pin ("B2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00299804;
      rise_capacitance : 0.00300772;
      fall_capacitance : 0.00298836;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 & A2) | (B1 & B2))";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.19085, 0.25503, 0.35995, 0.56789, 0.98228", \
"0.21525, 0.2795, 0.38485, 0.59334, 1.00816", \
"0.26537, 0.32925, 0.43459, 0.64351, 1.0589", \
"0.36116, 0.42489, 0.5298, 0.73863, 1.15444", \
"0.52497, 0.60348, 0.71512, 0.92355, 1.33934" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13646, 0.2179, 0.35337, 0.62318, 1.16168", \
"0.13651, 0.2179, 0.35333, 0.6231, 1.16169", \
"0.13665, 0.21797, 0.35335, 0.62317, 1.16164", \
"0.1428, 0.21981, 0.35337, 0.62313, 1.16096", \
"0.18225, 0.25118, 0.3706, 0.62594, 1.16166" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11951, 0.15371, 0.20827, 0.31443, 0.52359", \
"0.13683, 0.17112, 0.22578, 0.33205, 0.54128", \
"0.17277, 0.20664, 0.26135, 0.36772, 0.57709", \
"0.23323, 0.27547, 0.33395, 0.43988, 0.64928", \
"0.30524, 0.36547, 0.44846, 0.58121, 0.7948" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09364, 0.13569, 0.20536, 0.34472, 0.62376", \
"0.09295, 0.13554, 0.20536, 0.34456, 0.62413", \
"0.09831, 0.13732, 0.20506, 0.34464, 0.62387", \
"0.13003, 0.16724, 0.22488, 0.35047, 0.62365", \
"0.18664, 0.23546, 0.3014, 0.4128, 0.64871" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.2134, 0.27801, 0.38444, 0.59611, 1.01839", \
"0.23873, 0.30348, 0.41013, 0.62203, 1.04449", \
"0.28945, 0.35415, 0.46088, 0.673, 1.09574", \
"0.38545, 0.45003, 0.55665, 0.76882, 1.19178", \
"0.55555, 0.63109, 0.74144, 0.95351, 1.37655" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1564, 0.23959, 0.37786, 0.65343, 1.20256", \
"0.1564, 0.23973, 0.37789, 0.65339, 1.20243", \
"0.15647, 0.23962, 0.37798, 0.65346, 1.20292", \
"0.16057, 0.24071, 0.37803, 0.65311, 1.20252", \
"0.19646, 0.2675, 0.39228, 0.65505, 1.2027" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12506, 0.15923, 0.21376, 0.3199, 0.52904", \
"0.13915, 0.17343, 0.22808, 0.33432, 0.54354", \
"0.16754, 0.20177, 0.2566, 0.36309, 0.57248", \
"0.21518, 0.25459, 0.31317, 0.42054, 0.63047", \
"0.28056, 0.33195, 0.40458, 0.52867, 0.74556" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09361, 0.13566, 0.20529, 0.34457, 0.62393", \
"0.09322, 0.1355, 0.20524, 0.34459, 0.62391", \
"0.09678, 0.13724, 0.20554, 0.34457, 0.62355", \
"0.11629, 0.15502, 0.21763, 0.34922, 0.6235", \
"0.15891, 0.2024, 0.26697, 0.38775, 0.64149" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12273, 0.18465, 0.28519, 0.48385, 0.879", \
"0.14501, 0.20696, 0.30803, 0.50736, 0.90321", \
"0.19313, 0.25432, 0.35533, 0.55519, 0.95182", \
"0.2872, 0.35283, 0.45295, 0.65255, 1.04964", \
"0.43542, 0.53273, 0.652, 0.85066, 1.2473" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11261, 0.19217, 0.32379, 0.58618, 1.11109", \
"0.1122, 0.19202, 0.32369, 0.58641, 1.11139", \
"0.11579, 0.19133, 0.32361, 0.5863, 1.11119", \
"0.14656, 0.20696, 0.32564, 0.58632, 1.11111", \
"0.21326, 0.27644, 0.36966, 0.59627, 1.11113" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07509, 0.10749, 0.16004, 0.26399, 0.47116", \
"0.09192, 0.12464, 0.17761, 0.28196, 0.48931", \
"0.11998, 0.1594, 0.21284, 0.31755, 0.52534", \
"0.152, 0.20878, 0.28008, 0.38931, 0.59735", \
"0.18122, 0.26407, 0.36683, 0.51895, 0.74239" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05841, 0.10046, 0.17019, 0.31001, 0.58941", \
"0.06117, 0.10047, 0.17033, 0.31016, 0.58967", \
"0.08056, 0.11297, 0.17384, 0.30998, 0.58955", \
"0.1161, 0.15479, 0.20837, 0.32394, 0.58925", \
"0.17505, 0.22621, 0.29318, 0.40168, 0.62515" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.14487, 0.20744, 0.31006, 0.51371, 0.91966", \
"0.16787, 0.23067, 0.33364, 0.5377, 0.94399", \
"0.2162, 0.27882, 0.38191, 0.58633, 0.99305", \
"0.31482, 0.37754, 0.48027, 0.68464, 1.0917", \
"0.47733, 0.5662, 0.67971, 0.88332, 1.29005" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13276, 0.21438, 0.34971, 0.61972, 1.15922", \
"0.13258, 0.2142, 0.34969, 0.61971, 1.15918", \
"0.13304, 0.21397, 0.34956, 0.61965, 1.15919", \
"0.15703, 0.22418, 0.34996, 0.61974, 1.15928", \
"0.22381, 0.28638, 0.38722, 0.62707, 1.15925" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08117, 0.11339, 0.16581, 0.26969, 0.47682", \
"0.09464, 0.12736, 0.1802, 0.28446, 0.49181", \
"0.11718, 0.15424, 0.20826, 0.31309, 0.52086", \
"0.14753, 0.19541, 0.25994, 0.36987, 0.57847", \
"0.17823, 0.24743, 0.33463, 0.46996, 0.69301" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0585, 0.10046, 0.17022, 0.31014, 0.58945", \
"0.06018, 0.10056, 0.17032, 0.31, 0.58947", \
"0.07151, 0.1079, 0.17299, 0.30997, 0.58947", \
"0.09761, 0.13491, 0.19391, 0.31938, 0.58997", \
"0.14606, 0.18945, 0.2519, 0.36937, 0.61376" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0176436, 0.0177642, 0.0178385, 0.0178672, 0.0178279", \
"0.0174766, 0.0176051, 0.0177131, 0.0177854, 0.0177797", \
"0.0173376, 0.0174362, 0.0175459, 0.0176495, 0.0176942", \
"0.0172471, 0.0173048, 0.0173817, 0.0174816, 0.0175639", \
"0.0171941, 0.0172271, 0.0172728, 0.0173288, 0.0173959" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00281491, 0.00283016, 0.00284162, 0.00284981, 0.00285395", \
"0.00267766, 0.00271129, 0.00274108, 0.00276732, 0.00278446", \
"0.00247912, 0.00254128, 0.00260149, 0.00266026, 0.00270626", \
"0.00224152, 0.00232056, 0.0024115, 0.0025139, 0.00260321", \
"0.0020554, 0.00211864, 0.00220891, 0.00233141, 0.00246377" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0197896, 0.0198182, 0.0198275, 0.0198047, 0.0197428", \
"0.0197003, 0.0197404, 0.0197667, 0.0197642, 0.019715", \
"0.0196173, 0.0196535, 0.0196859, 0.0196997, 0.0196717", \
"0.0195561, 0.019579, 0.0196029, 0.0196243, 0.0196117", \
"0.0195131, 0.0195282, 0.0195469, 0.0195511, 0.0195419" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00277661, 0.00278615, 0.00279288, 0.00279776, 0.00279954", \
"0.00265754, 0.00268283, 0.0027049, 0.00272297, 0.00273456", \
"0.00248342, 0.00253445, 0.00258338, 0.00263083, 0.00266539", \
"0.00225502, 0.00232861, 0.00240959, 0.0024995, 0.0025749", \
"0.00203812, 0.00210623, 0.00219659, 0.0023171, 0.00244201" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0101346, 0.0103347, 0.0104636, 0.0105322, 0.0105165", \
"0.00989865, 0.0101072, 0.0102825, 0.0104121, 0.0104557", \
"0.00970918, 0.00986814, 0.0100442, 0.0102193, 0.0103316", \
"0.00961042, 0.00969696, 0.00981504, 0.00997812, 0.0101281", \
"0.00963808, 0.00964728, 0.00968742, 0.00976752, 0.0098928" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00127292, -0.00107634, -0.000957271, -0.00087962, -0.000833857", \
"-0.0015214, -0.00125358, -0.00106031, -0.000920641, -0.000834428", \
"-0.00182304, -0.00153272, -0.0012699, -0.00104524, -0.000893131", \
"-0.00207572, -0.00184486, -0.00157191, -0.00127412, -0.00103323", \
"-0.0021596, -0.00204408, -0.00185384, -0.00156905, -0.00126224" );
        }
      }
      internal_power () {
        related_pin : "B2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0122841, 0.0123601, 0.0124042, 0.012413, 0.0123703", \
"0.0121248, 0.0122206, 0.0122956, 0.012337, 0.012323", \
"0.0119808, 0.0120661, 0.0121522, 0.012227, 0.0122407", \
"0.0118935, 0.0119453, 0.0120092, 0.012085, 0.012134", \
"0.0119126, 0.0119111, 0.0119264, 0.0119617, 0.0119963" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00122668, -0.00105729, -0.000955681, -0.000888098, -0.000848147", \
"-0.00146266, -0.00121555, -0.00104338, -0.000919514, -0.000843129", \
"-0.00177149, -0.00148558, -0.00123775, -0.00103187, -0.000894017", \
"-0.00206478, -0.00181498, -0.00153875, -0.00125188, -0.00102545", \
"-0.00223808, -0.00208082, -0.00186129, -0.0015595, -0.00125347" );
        }
      }
    }
  }
}
