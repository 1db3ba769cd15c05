/* llsc__nand2_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 964643729622719d).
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
    cell_leakage_power : 0.0622157;
    leakage_power () {
      when : "!A&!B";
      value : 0.037978;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.097486;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0971067;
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
      capacitance : 0.00338107;
      rise_capacitance : 0.00338218;
      fall_capacitance : 0.00337995;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00323366;
      rise_capacitance : 0.00323981;
      fall_capacitance : 0.00322751;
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
          values ( "0.09443, 0.14236, 0.2198, 0.3716, 0.6719", \
"0.1147, 0.16154, 0.2388, 0.3909, 0.6921", \
"0.15828, 0.20456, 0.2805, 0.432, 0.7337", \
"0.22762, 0.29009, 0.3694, 0.519, 0.8191", \
"0.33991, 0.4243, 0.5344, 0.6991, 0.996" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08197, 0.1458, 0.2521, 0.4649, 0.89", \
"0.08262, 0.14589, 0.2521, 0.4647, 0.8904", \
"0.09762, 0.15089, 0.2521, 0.4648, 0.8904", \
"0.13422, 0.18408, 0.2693, 0.4658, 0.8898", \
"0.1806, 0.2514, 0.3404, 0.5075, 0.8947" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04519, 0.0632, 0.09264, 0.15104, 0.26739", \
"0.05432, 0.07681, 0.10671, 0.16512, 0.28156", \
"0.05981, 0.09184, 0.13212, 0.19382, 0.31015", \
"0.05459, 0.09948, 0.15634, 0.24168, 0.36808", \
"0.02313, 0.08528, 0.16443, 0.28428, 0.4602" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03501, 0.05787, 0.09864, 0.18028, 0.34358", \
"0.04591, 0.06557, 0.10128, 0.18042, 0.34382", \
"0.06318, 0.08774, 0.12126, 0.18934, 0.34415", \
"0.09242, 0.12349, 0.165, 0.23301, 0.3664", \
"0.1408, 0.18179, 0.23525, 0.32007, 0.45672" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1172, 0.16371, 0.2397, 0.3902, 0.6895", \
"0.13769, 0.18393, 0.26, 0.4107, 0.7104", \
"0.18202, 0.22738, 0.3028, 0.4533, 0.7531", \
"0.26259, 0.31695, 0.3923, 0.5413, 0.8402", \
"0.38935, 0.4637, 0.5645, 0.7223, 1.0183" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1046, 0.16853, 0.2749, 0.4876, 0.913", \
"0.10452, 0.16853, 0.2749, 0.4876, 0.9131", \
"0.11347, 0.17076, 0.2749, 0.4877, 0.9134", \
"0.1493, 0.19834, 0.2878, 0.4881, 0.9133", \
"0.20154, 0.2675, 0.353, 0.5251, 0.9161" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04794, 0.06603, 0.09545, 0.15381, 0.27014", \
"0.05384, 0.07458, 0.1048, 0.16332, 0.27979", \
"0.05775, 0.08444, 0.12043, 0.18213, 0.29882", \
"0.05078, 0.08839, 0.13633, 0.21152, 0.33673", \
"0.01528, 0.06908, 0.13695, 0.23883, 0.39345" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03435, 0.05793, 0.09865, 0.18047, 0.3438", \
"0.04126, 0.0625, 0.10051, 0.18053, 0.3439", \
"0.05586, 0.07783, 0.11287, 0.1864, 0.34451", \
"0.08255, 0.10753, 0.14465, 0.21483, 0.35853", \
"0.12887, 0.15931, 0.20266, 0.27873, 0.41869" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0108479, 0.0112382, 0.011575, 0.0118283, 0.0119176", \
"0.0106342, 0.0108837, 0.0111924, 0.0115079, 0.0117236", \
"0.0107607, 0.0107985, 0.0109354, 0.0111784, 0.0114358", \
"0.0114923, 0.0113051, 0.0111638, 0.0111285, 0.011216", \
"0.0133538, 0.0129478, 0.0124888, 0.0119732, 0.0115896" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00188854, -0.00169491, -0.00156828, -0.00148145, -0.00142919", \
"-0.00205397, -0.00184466, -0.00168011, -0.00155182, -0.00146984", \
"-0.00202671, -0.00189181, -0.00174513, -0.00160499, -0.00150263", \
"-0.00142281, -0.00150289, -0.00151132, -0.001473, -0.00142679", \
"0.000457423, 2.89501e-05, -0.000334965, -0.000648818, -0.000884686" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0150413, 0.0152106, 0.0153529, 0.0154436, 0.0154397", \
"0.0148613, 0.0149937, 0.0151439, 0.0152786, 0.0153291", \
"0.0149569, 0.014977, 0.0150333, 0.0151322, 0.0151973", \
"0.0156271, 0.0154732, 0.0153412, 0.0152354, 0.0151829", \
"0.0174488, 0.0171011, 0.0166752, 0.0161848, 0.0157057" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00184111, -0.0016557, -0.00154102, -0.0014651, -0.00142073", \
"-0.00205692, -0.00183333, -0.0016664, -0.00154143, -0.00146303", \
"-0.00214783, -0.00195895, -0.00177992, -0.00162179, -0.00151054", \
"-0.00177326, -0.00174461, -0.00166809, -0.00156283, -0.00147533", \
"-0.000244573, -0.00051847, -0.000739095, -0.000913318, -0.001034" );
        }
      }
    }
  }
}
