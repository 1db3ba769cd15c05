/* llsc__o21ai_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__o21ai_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__o21ai_1.spice (sha256 of its sorted cards 387d998c230af12f).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__o21ai_1__ss") {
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
  cell ("llsc__o21ai_1") {
    area : 7.992;
    cell_leakage_power : 6.4531e-05;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 2.46786e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 8.41264e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 2.52859e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.000103945;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 2.54334e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.000196808;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 2.65014e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.000196893;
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
      capacitance : 0.00296462;
      rise_capacitance : 0.00297921;
      fall_capacitance : 0.00295003;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00305031;
      rise_capacitance : 0.00306508;
      fall_capacitance : 0.00303554;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00316981;
      rise_capacitance : 0.00317051;
      fall_capacitance : 0.00316911;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 | A2) & B1)";
      max_capacitance : 0.01034;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.70547, 0.96632, 1.3961, 2.2498, 3.9506", \
"0.72623, 0.98789, 1.4189, 2.2741, 3.9763", \
"0.77853, 1.03996, 1.4714, 2.328, 4.032", \
"0.8947, 1.15532, 1.5862, 2.4428, 4.1481", \
"1.13596, 1.3958, 1.8259, 2.6813, 4.3864" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.6182, 0.93597, 1.4642, 2.5164, 4.6188", \
"0.61816, 0.93601, 1.4639, 2.5165, 4.6188", \
"0.61809, 0.93628, 1.4642, 2.5171, 4.6188", \
"0.61814, 0.93606, 1.4636, 2.5168, 4.6188", \
"0.61798, 0.9362, 1.464, 2.5169, 4.6186" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08531, 0.11054, 0.15224, 0.23533, 0.40133", \
"0.10508, 0.13048, 0.17227, 0.25539, 0.42142", \
"0.14009, 0.16769, 0.20982, 0.29317, 0.45931", \
"0.19599, 0.23099, 0.28052, 0.3672, 0.53367", \
"0.27934, 0.32986, 0.39626, 0.50288, 0.68125" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05291, 0.0856, 0.1401, 0.24893, 0.46644", \
"0.05337, 0.08571, 0.14009, 0.24892, 0.46641", \
"0.06031, 0.09007, 0.14179, 0.24883, 0.46635", \
"0.07919, 0.10969, 0.15724, 0.25639, 0.46698", \
"0.11714, 0.15189, 0.203, 0.29688, 0.4876" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.75479, 1.01617, 1.4469, 2.3016, 4.0036", \
"0.78039, 1.04242, 1.4742, 2.3303, 4.0334", \
"0.83877, 1.10089, 1.5327, 2.3899, 4.0948", \
"0.96037, 1.22137, 1.6531, 2.5103, 4.2163", \
"1.19742, 1.4583, 1.8891, 2.7455, 4.4514" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.61804, 0.93587, 1.4641, 2.5162, 4.6183", \
"0.61813, 0.93589, 1.4641, 2.517, 4.6188", \
"0.61811, 0.93628, 1.464, 2.5171, 4.6185", \
"0.61804, 0.93625, 1.4642, 2.5162, 4.6182", \
"0.618, 0.936, 1.4641, 2.5163, 4.6182" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0904, 0.1156, 0.15639, 0.23667, 0.39604", \
"0.11045, 0.13559, 0.17637, 0.25666, 0.41603", \
"0.14749, 0.1738, 0.21463, 0.29499, 0.45442", \
"0.20819, 0.24083, 0.28777, 0.37064, 0.5305", \
"0.30053, 0.34651, 0.40886, 0.51047, 0.68127" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05707, 0.08806, 0.13959, 0.2429, 0.45", \
"0.05707, 0.08795, 0.13956, 0.24294, 0.44987", \
"0.06273, 0.09123, 0.14064, 0.2428, 0.44991", \
"0.08072, 0.10965, 0.15489, 0.24943, 0.45043", \
"0.1162, 0.15026, 0.19956, 0.28922, 0.47062" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.26169, 0.38617, 0.5896, 0.9913, 1.7891", \
"0.28847, 0.41283, 0.6168, 1.02, 1.8194", \
"0.34853, 0.47171, 0.6753, 1.0792, 1.8805", \
"0.47474, 0.59692, 0.7994, 1.2026, 2.0045", \
"0.73164, 0.8528, 1.0542, 1.456, 2.2568" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.24141, 0.39315, 0.6459, 1.1513, 2.1615", \
"0.2414, 0.39316, 0.6459, 1.1513, 2.1615", \
"0.24141, 0.39318, 0.646, 1.1514, 2.1615", \
"0.24151, 0.39319, 0.646, 1.1514, 2.1614", \
"0.25069, 0.3932, 0.646, 1.1514, 2.1614" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07627, 0.10162, 0.14251, 0.22287, 0.38227", \
"0.09793, 0.12305, 0.16393, 0.2443, 0.40374", \
"0.13935, 0.16662, 0.20692, 0.28722, 0.44666", \
"0.19976, 0.23895, 0.29076, 0.37346, 0.53266", \
"0.28379, 0.34154, 0.41707, 0.53251, 0.70548" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05672, 0.08799, 0.1396, 0.24284, 0.45004", \
"0.05677, 0.0871, 0.13942, 0.24291, 0.45", \
"0.0691, 0.09449, 0.14112, 0.24262, 0.44999", \
"0.09737, 0.12673, 0.1674, 0.25378, 0.45", \
"0.14508, 0.18466, 0.2368, 0.31993, 0.48306" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0117091, 0.0117722, 0.0118368, 0.0118962, 0.011984", \
"0.0115861, 0.0116622, 0.0117466, 0.0118307, 0.0119366", \
"0.0114653, 0.0115483, 0.0116317, 0.0117374, 0.0118717", \
"0.0113805, 0.0114402, 0.0115216, 0.0116254, 0.0117805", \
"0.0113107, 0.0113712, 0.0114294, 0.0115181, 0.0116675" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.000413936, 0.00044051, 0.000456819, 0.000466944, 0.000472813", \
"0.000398258, 0.000445078, 0.000474894, 0.000495285, 0.000507091", \
"0.000337307, 0.00041515, 0.000467389, 0.000506045, 0.000529253", \
"0.000210994, 0.000329406, 0.00041631, 0.000483498, 0.000526768", \
"3.69992e-05, 0.000176738, 0.000304258, 0.000415718, 0.00049232" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0131779, 0.0132483, 0.0133253, 0.0133982, 0.0134974", \
"0.0130704, 0.0131509, 0.013245, 0.0133381, 0.0134574", \
"0.0129658, 0.0130568, 0.013143, 0.0132528, 0.0134011", \
"0.0129011, 0.0129653, 0.0130517, 0.0131605, 0.0133155", \
"0.0128483, 0.0129139, 0.012977, 0.0130715, 0.0132168" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00114338, 0.00115712, 0.00117519, 0.00119539, 0.00121629", \
"0.00109413, 0.00110971, 0.00112925, 0.00115089, 0.00117305", \
"0.00103337, 0.0010617, 0.00108467, 0.0011096, 0.00113431", \
"0.000957978, 0.00099652, 0.00103402, 0.00107117, 0.00110272", \
"0.000857906, 0.000915221, 0.000967915, 0.00102295, 0.00106817" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00970541, 0.00987408, 0.0100093, 0.0101074, 0.0101432", \
"0.00951728, 0.00968064, 0.00984464, 0.00999408, 0.0100782", \
"0.00936229, 0.00949136, 0.00964048, 0.00981744, 0.00995456", \
"0.00926299, 0.00934576, 0.00945424, 0.00960608, 0.00976784", \
"0.00919326, 0.00925344, 0.00932112, 0.0094224, 0.0095528" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00115463, 0.00119137, 0.00122514, 0.00125686, 0.00128485", \
"0.00110519, 0.0011561, 0.00120106, 0.00124211, 0.00127718", \
"0.00102484, 0.00109663, 0.00115685, 0.00121452, 0.00126094", \
"0.000910238, 0.000996602, 0.00108146, 0.00116436, 0.00123019", \
"0.000759688, 0.000858912, 0.000963306, 0.00107692, 0.00117432" );
        }
      }
    }
  }
}
