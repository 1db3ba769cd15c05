/* llsc__a22oi_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__a22oi_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__a22oi_1.spice (sha256 of its sorted cards 19ef7ceefb21879f).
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
  cell ("llsc__a22oi_1") {
    area : 9.5904;
    cell_leakage_power : 0.000370824;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2";
      value : 4.94343e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2";
      value : 0.000226157;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2";
      value : 0.000178739;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2";
      value : 0.000716627;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2";
      value : 0.000226165;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2";
      value : 0.000402889;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2";
      value : 0.000355471;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&B2";
      value : 0.000716627;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2";
      value : 0.000178713;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2";
      value : 0.000355433;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2";
      value : 0.000308014;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&B2";
      value : 0.000716621;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2";
      value : 2.4808e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&B2";
      value : 0.000380353;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!B2";
      value : 0.000380354;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&B2";
      value : 0.00071678;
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
      capacitance : 0.00335985;
      rise_capacitance : 0.00336127;
      fall_capacitance : 0.00335844;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00319094;
      rise_capacitance : 0.00320317;
      fall_capacitance : 0.0031787;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00353346;
      rise_capacitance : 0.00353506;
      fall_capacitance : 0.00353186;
      max_transition : 1.5;
    }
    pin ("B2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00331952;
      rise_capacitance : 0.00333181;
      fall_capacitance : 0.00330724;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 & A2) | (B1 & B2))";
      max_capacitance : 0.0347451;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.26142, 0.35336, 0.50327, 0.79885, 1.38604", \
"0.28451, 0.37594, 0.52617, 0.82282, 1.41119", \
"0.33565, 0.42598, 0.57547, 0.87232, 1.46185", \
"0.43646, 0.526, 0.67442, 0.97028, 1.5599", \
"0.62262, 0.71807, 0.86599, 1.16068, 1.74916" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.19166, 0.30574, 0.49502, 0.87196, 1.62428", \
"0.19175, 0.30569, 0.49497, 0.87196, 1.62418", \
"0.19168, 0.30562, 0.495, 0.87199, 1.62388", \
"0.19259, 0.3059, 0.49502, 0.87186, 1.62413", \
"0.21803, 0.32018, 0.49882, 0.87158, 1.62416" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07415, 0.09578, 0.12977, 0.19503, 0.32257", \
"0.09218, 0.1133, 0.14715, 0.21241, 0.33996", \
"0.12446, 0.14882, 0.18265, 0.24752, 0.37505", \
"0.16274, 0.19715, 0.24403, 0.31853, 0.44576", \
"0.19857, 0.24831, 0.3159, 0.42239, 0.58389" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0589, 0.08498, 0.12712, 0.21118, 0.38031", \
"0.05997, 0.08436, 0.12632, 0.21111, 0.38031", \
"0.07522, 0.09658, 0.13289, 0.21173, 0.38013", \
"0.1044, 0.13175, 0.16957, 0.23678, 0.38688", \
"0.15335, 0.1908, 0.23996, 0.31918, 0.45128" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.31318, 0.40518, 0.55662, 0.85739, 1.45687", \
"0.33784, 0.4299, 0.58168, 0.88298, 1.48297", \
"0.38978, 0.48156, 0.63323, 0.93479, 1.53535", \
"0.49063, 0.58208, 0.73342, 1.03473, 1.6355", \
"0.68132, 0.77347, 0.92453, 1.22546, 1.82591" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.23467, 0.35178, 0.54574, 0.9316, 1.7024", \
"0.23464, 0.35179, 0.54579, 0.93192, 1.70236", \
"0.23471, 0.35176, 0.54574, 0.93192, 1.70211", \
"0.23486, 0.35177, 0.54559, 0.93171, 1.70253", \
"0.25235, 0.3609, 0.54701, 0.93206, 1.70218" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07933, 0.10097, 0.13494, 0.2002, 0.32773", \
"0.09352, 0.11491, 0.14886, 0.21414, 0.34172", \
"0.11835, 0.1418, 0.17658, 0.24189, 0.36958", \
"0.15276, 0.18218, 0.22388, 0.29591, 0.42513", \
"0.18883, 0.23051, 0.28754, 0.37937, 0.52931" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05945, 0.0851, 0.12717, 0.2113, 0.38032", \
"0.06022, 0.08506, 0.12674, 0.21122, 0.38031", \
"0.06893, 0.09184, 0.13084, 0.2121, 0.38025", \
"0.09029, 0.11516, 0.15321, 0.22697, 0.38553", \
"0.1306, 0.16101, 0.20439, 0.28101, 0.42507" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.17389, 0.26324, 0.40789, 0.69187, 1.25508", \
"0.1946, 0.28324, 0.4282, 0.71354, 1.27827", \
"0.24275, 0.32997, 0.47414, 0.75963, 1.32573", \
"0.34477, 0.43033, 0.5731, 0.85745, 1.42367", \
"0.52726, 0.63473, 0.77764, 1.06028, 1.62501" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1628, 0.27371, 0.45775, 0.82531, 1.56", \
"0.16267, 0.27366, 0.45771, 0.82525, 1.55936", \
"0.16176, 0.27353, 0.45775, 0.82525, 1.55981", \
"0.17777, 0.27581, 0.45759, 0.82526, 1.55959", \
"0.24368, 0.32181, 0.47328, 0.825, 1.55951" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05414, 0.07366, 0.10549, 0.16856, 0.29428", \
"0.07018, 0.09109, 0.12301, 0.18622, 0.31204", \
"0.08899, 0.11946, 0.1579, 0.22146, 0.34734", \
"0.10568, 0.15067, 0.20648, 0.28937, 0.41803", \
"0.10837, 0.1752, 0.25727, 0.37768, 0.55115" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03792, 0.06334, 0.10607, 0.191, 0.36088", \
"0.04555, 0.06692, 0.10649, 0.19096, 0.36096", \
"0.06397, 0.08664, 0.11974, 0.19455, 0.36088", \
"0.09547, 0.12374, 0.16223, 0.22771, 0.37185", \
"0.14827, 0.18645, 0.23623, 0.31531, 0.44478" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.22452, 0.31406, 0.46079, 0.75142, 1.32997", \
"0.24649, 0.33611, 0.48331, 0.77471, 1.35401", \
"0.29503, 0.38423, 0.53131, 0.82308, 1.4032", \
"0.39639, 0.48498, 0.63148, 0.9229, 1.5033", \
"0.59645, 0.69062, 0.83621, 1.12671, 1.70649" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.20508, 0.31945, 0.50917, 0.88767, 1.64375", \
"0.20497, 0.31943, 0.50916, 0.88768, 1.64373", \
"0.20486, 0.31916, 0.50902, 0.88768, 1.64413", \
"0.21, 0.31875, 0.50897, 0.8876, 1.64364", \
"0.2632, 0.35102, 0.5176, 0.88767, 1.64408" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05998, 0.0795, 0.11128, 0.17429, 0.29994", \
"0.07267, 0.09334, 0.12539, 0.18858, 0.31437", \
"0.09013, 0.11593, 0.15208, 0.21633, 0.34236", \
"0.10865, 0.14513, 0.19216, 0.26784, 0.39772", \
"0.11664, 0.1715, 0.24003, 0.34201, 0.4985" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03822, 0.06365, 0.1061, 0.19098, 0.36072", \
"0.04213, 0.06568, 0.10663, 0.19103, 0.36096", \
"0.05449, 0.07726, 0.11419, 0.1937, 0.36103", \
"0.07936, 0.10424, 0.14182, 0.21375, 0.36857", \
"0.12392, 0.15471, 0.19769, 0.27325, 0.41434" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.018369, 0.0185661, 0.0187295, 0.0188404, 0.0188773", \
"0.0181395, 0.018308, 0.01849, 0.0186606, 0.0187591", \
"0.0179753, 0.0180839, 0.0182254, 0.0184068, 0.0185699", \
"0.0178713, 0.0179341, 0.0180175, 0.0181444, 0.0183172", \
"0.0178034, 0.0178439, 0.0178877, 0.0179534, 0.0180599" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00200754, 0.00201803, 0.00202565, 0.00203198, 0.00203513", \
"0.00189238, 0.00191704, 0.00193732, 0.0019552, 0.00196679", \
"0.00172686, 0.00177447, 0.00181949, 0.00186237, 0.00189434", \
"0.00151303, 0.00158381, 0.00166145, 0.0017412, 0.00180835", \
"0.00132471, 0.00139235, 0.00147992, 0.00159212, 0.00169998" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0218426, 0.0218977, 0.0219353, 0.0219424, 0.0219031", \
"0.0217051, 0.0217638, 0.0218189, 0.0218556, 0.0218446", \
"0.0215921, 0.0216355, 0.0216848, 0.0217363, 0.0217561", \
"0.0215104, 0.0215375, 0.0215674, 0.021607, 0.0216369", \
"0.0214535, 0.0214709, 0.0214852, 0.0214985, 0.0215158" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0019629, 0.0019678, 0.00197091, 0.0019737, 0.00197492", \
"0.00186781, 0.00188206, 0.00189468, 0.00190467, 0.00191119", \
"0.00172733, 0.00176298, 0.0017975, 0.00182698, 0.00184802", \
"0.00153289, 0.00159297, 0.00165621, 0.00172188, 0.0017755", \
"0.00132433, 0.00139283, 0.00147507, 0.00157618, 0.00167163" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0111051, 0.0113859, 0.0116134, 0.0117751, 0.0118501", \
"0.0108139, 0.0110536, 0.0113036, 0.0115447, 0.0117025", \
"0.0106056, 0.010766, 0.0109679, 0.0112217, 0.0114723", \
"0.0104931, 0.0105815, 0.0107033, 0.01089, 0.0111326", \
"0.0104968, 0.0105161, 0.0105611, 0.0106531, 0.0108074" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00150185, -0.00135209, -0.00126464, -0.00120716, -0.00117425", \
"-0.0016953, -0.00147507, -0.00132612, -0.00122246, -0.00116", \
"-0.00196133, -0.00169473, -0.00147589, -0.00130147, -0.00118919", \
"-0.00222457, -0.00197892, -0.00172018, -0.00147099, -0.00128342", \
"-0.00235354, -0.00220381, -0.00198684, -0.00171005, -0.00145037" );
        }
      }
      internal_power () {
        related_pin : "B2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0145985, 0.0147011, 0.0147785, 0.0148162, 0.0148059", \
"0.0143935, 0.0145013, 0.0146056, 0.01469, 0.014722", \
"0.0142229, 0.0143075, 0.0144045, 0.0145103, 0.0145915", \
"0.0141138, 0.0141656, 0.0142306, 0.0143172, 0.0144045", \
"0.014094, 0.0141068, 0.0141286, 0.0141671, 0.0142301" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00145393, -0.00133253, -0.00126246, -0.00121522, -0.00118831", \
"-0.00162906, -0.00143487, -0.00130804, -0.00122077, -0.00116793", \
"-0.00189792, -0.00164163, -0.00144205, -0.00128812, -0.00118969", \
"-0.00219256, -0.00193696, -0.00168304, -0.00144684, -0.00127554", \
"-0.00240552, -0.00221881, -0.00198227, -0.00169764, -0.00144289" );
        }
      }
    }
  }
}
