/* llsc__a22oi_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__a22oi_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__a22oi_1.spice (sha256 of its sorted cards 19ef7ceefb21879f).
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
    cell_leakage_power : 6.74995e-05;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2";
      value : 4.93525e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2";
      value : 5.02722e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2";
      value : 8.8828e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2";
      value : 0.000196749;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2";
      value : 5.026e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2";
      value : 5.1157e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2";
      value : 8.97134e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&B2";
      value : 0.00019675;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2";
      value : 8.86574e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2";
      value : 8.95824e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2";
      value : 1.28125e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&B2";
      value : 0.00019673;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2";
      value : 1.0994e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&B2";
      value : 0.000106728;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!B2";
      value : 0.000106728;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&B2";
      value : 0.000196717;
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
      capacitance : 0.00309353;
      rise_capacitance : 0.00309421;
      fall_capacitance : 0.00309286;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00291433;
      rise_capacitance : 0.00292888;
      fall_capacitance : 0.00289979;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00327579;
      rise_capacitance : 0.00327685;
      fall_capacitance : 0.00327473;
      max_transition : 1.5;
    }
    pin ("B2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00305134;
      rise_capacitance : 0.00306573;
      fall_capacitance : 0.00303696;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 & A2) | (B1 & B2))";
      max_capacitance : 0.0149714;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5242, 0.72771, 1.06078, 1.7198, 3.03142", \
"0.54859, 0.75191, 1.08613, 1.74719, 3.06097", \
"0.60715, 0.80868, 1.14222, 1.80453, 3.12061", \
"0.733, 0.93279, 1.26446, 1.92555, 3.24261", \
"0.98813, 1.18694, 1.51711, 2.17608, 3.49164" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.35989, 0.60233, 1.00546, 1.80999, 3.41757", \
"0.36001, 0.60231, 1.00545, 1.80978, 3.4176", \
"0.36005, 0.60242, 1.00526, 1.80995, 3.41755", \
"0.36003, 0.60233, 1.00547, 1.80981, 3.41734", \
"0.36005, 0.60232, 1.00536, 1.81003, 3.41759" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08052, 0.10674, 0.14821, 0.2284, 0.38593", \
"0.10249, 0.1283, 0.16961, 0.24975, 0.40727", \
"0.14597, 0.17229, 0.21284, 0.29269, 0.45014", \
"0.21166, 0.24869, 0.29836, 0.37928, 0.53626", \
"0.30454, 0.35825, 0.42983, 0.54091, 0.70962" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05988, 0.09071, 0.14117, 0.24187, 0.4445", \
"0.05877, 0.08952, 0.14074, 0.24183, 0.44451", \
"0.06826, 0.09427, 0.14113, 0.24136, 0.44436", \
"0.09393, 0.1233, 0.1639, 0.25029, 0.44403", \
"0.13649, 0.17665, 0.2293, 0.31225, 0.47455" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.63373, 0.83727, 1.17316, 1.84096, 3.1727", \
"0.6613, 0.86526, 1.2019, 1.87073, 3.20334", \
"0.72189, 0.92551, 1.2623, 1.9319, 3.26562", \
"0.84857, 1.05166, 1.38794, 2.05746, 3.3919", \
"1.10391, 1.30661, 1.64234, 2.31115, 3.64532" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.43448, 0.68225, 1.09285, 1.91173, 3.54643", \
"0.4345, 0.68225, 1.09277, 1.91177, 3.54614", \
"0.43445, 0.68222, 1.09292, 1.91176, 3.54614", \
"0.43447, 0.68225, 1.09292, 1.91172, 3.54637", \
"0.43447, 0.68227, 1.09277, 1.91176, 3.54637" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08853, 0.11477, 0.15624, 0.23643, 0.39396", \
"0.10807, 0.13413, 0.17554, 0.25572, 0.41325", \
"0.1456, 0.17242, 0.2136, 0.29378, 0.45135", \
"0.20809, 0.24063, 0.28729, 0.36941, 0.52729", \
"0.30445, 0.34926, 0.41012, 0.50994, 0.67809" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0601, 0.09077, 0.14113, 0.24198, 0.44448", \
"0.05967, 0.09023, 0.14095, 0.24181, 0.4444", \
"0.06465, 0.09282, 0.14144, 0.24154, 0.44444", \
"0.08115, 0.10991, 0.15453, 0.24755, 0.4446", \
"0.11346, 0.14761, 0.19669, 0.28555, 0.4642" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.36326, 0.55704, 0.87249, 1.49548, 2.73362", \
"0.3849, 0.57818, 0.89504, 1.52035, 2.76083", \
"0.44, 0.63115, 0.94742, 1.57374, 2.81701", \
"0.56068, 0.75, 1.06395, 1.68917, 2.93353", \
"0.80889, 0.99713, 1.30918, 1.93217, 3.1748" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.33366, 0.56511, 0.95017, 1.72103, 3.26142", \
"0.3335, 0.56498, 0.95043, 1.72107, 3.26149", \
"0.33354, 0.56502, 0.95063, 1.72055, 3.26146", \
"0.33344, 0.56505, 0.95044, 1.72067, 3.26059", \
"0.33395, 0.56497, 0.95018, 1.72095, 3.26144" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06541, 0.08922, 0.12845, 0.20646, 0.36209", \
"0.08698, 0.11072, 0.15002, 0.22808, 0.38378", \
"0.12316, 0.15314, 0.19312, 0.27116, 0.42706", \
"0.17389, 0.21794, 0.27344, 0.35766, 0.51323", \
"0.24248, 0.30896, 0.39069, 0.51119, 0.68654" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04527, 0.07623, 0.12741, 0.22935, 0.43302", \
"0.04839, 0.07672, 0.12729, 0.22922, 0.43302", \
"0.06503, 0.08874, 0.13211, 0.2292, 0.43295", \
"0.09545, 0.12461, 0.16435, 0.24537, 0.43392", \
"0.14763, 0.18632, 0.23695, 0.3179, 0.47368" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.46735, 0.66152, 0.98105, 1.61535, 2.87926", \
"0.49199, 0.68655, 1.007, 1.64258, 2.90764", \
"0.54885, 0.74291, 1.06344, 1.69993, 2.9664", \
"0.67017, 0.86349, 1.1833, 1.81962, 3.08691", \
"0.91835, 1.11118, 1.43026, 2.06555, 3.3325" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.4065, 0.64416, 1.03883, 1.82688, 3.40125", \
"0.40651, 0.64391, 1.0388, 1.8269, 3.40124", \
"0.40638, 0.64399, 1.0389, 1.82693, 3.40124", \
"0.40646, 0.644, 1.0388, 1.82673, 3.40013", \
"0.40603, 0.64385, 1.03867, 1.82661, 3.40035" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07413, 0.09791, 0.13709, 0.21509, 0.37075", \
"0.09343, 0.11741, 0.15667, 0.23471, 0.39044", \
"0.12707, 0.15447, 0.19469, 0.27295, 0.42886", \
"0.17983, 0.21599, 0.26511, 0.34852, 0.50485", \
"0.25711, 0.31049, 0.37844, 0.48393, 0.65557" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0459, 0.07646, 0.12745, 0.22933, 0.43296", \
"0.04717, 0.07673, 0.12742, 0.2293, 0.43307", \
"0.05624, 0.08319, 0.13042, 0.22932, 0.43294", \
"0.07685, 0.1054, 0.14946, 0.23934, 0.43392", \
"0.11638, 0.15034, 0.19845, 0.28527, 0.45916" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0125787, 0.0127034, 0.0127987, 0.0128642, 0.0129194", \
"0.0124194, 0.0125394, 0.0126586, 0.0127662, 0.0128621", \
"0.0122933, 0.0123792, 0.0124862, 0.012615, 0.0127582", \
"0.012209, 0.012261, 0.0123309, 0.0124387, 0.012599", \
"0.0121531, 0.0121858, 0.0122259, 0.0122914, 0.0124245" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00122266, 0.00122482, 0.00122643, 0.00122777, 0.0012285", \
"0.00118772, 0.00119204, 0.00119485, 0.00119727, 0.00119927", \
"0.00113346, 0.00114451, 0.00115333, 0.001161, 0.00116588", \
"0.00105064, 0.00107401, 0.00109536, 0.00111581, 0.00113011", \
"0.000930778, 0.000969325, 0.00101023, 0.00105133, 0.00108503" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0150645, 0.015096, 0.0151149, 0.0151165, 0.0151334", \
"0.0149704, 0.0150102, 0.0150442, 0.0150677, 0.0150984", \
"0.0148856, 0.0149194, 0.0149566, 0.0149922, 0.0150472", \
"0.0148198, 0.0148435, 0.014871, 0.0149056, 0.014975", \
"0.0147714, 0.0147869, 0.014804, 0.0148238, 0.014889" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00118728, 0.00118873, 0.00118989, 0.00119048, 0.00119061", \
"0.00115735, 0.00115871, 0.00116004, 0.00116111, 0.00116167", \
"0.00111083, 0.00111852, 0.00112492, 0.00112866, 0.0011307", \
"0.00104288, 0.00106022, 0.00107563, 0.00108957, 0.00109949", \
"0.000945845, 0.000975154, 0.00100543, 0.00103623, 0.00106046" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0085512, 0.00871376, 0.0088376, 0.00892608, 0.00898816", \
"0.00836021, 0.00851376, 0.00866528, 0.0088072, 0.00891568", \
"0.00820882, 0.00831872, 0.00845616, 0.00861872, 0.0087856", \
"0.00810579, 0.00817648, 0.00826784, 0.00840368, 0.00859648", \
"0.00803294, 0.00808096, 0.00813648, 0.0082232, 0.008384" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000862856, -0.000822845, -0.000801573, -0.000787771, -0.000780003", \
"-0.000916101, -0.000844829, -0.000804717, -0.000779142, -0.000764117", \
"-0.00101726, -0.000903589, -0.000831755, -0.000784011, -0.000755173", \
"-0.00117337, -0.00102074, -0.000905779, -0.000819902, -0.000766582", \
"-0.00135691, -0.00119416, -0.0010423, -0.000907394, -0.000812206" );
        }
      }
      internal_power () {
        related_pin : "B2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0110195, 0.0110752, 0.0111162, 0.0111438, 0.0111672", \
"0.0108971, 0.0109619, 0.0110211, 0.0110757, 0.0111205", \
"0.0107862, 0.0108414, 0.0109027, 0.0109725, 0.011052", \
"0.0107009, 0.0107411, 0.0107893, 0.0108586, 0.0109533", \
"0.0106345, 0.010665, 0.0106992, 0.010743, 0.0108342" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00087036, -0.000840586, -0.000823558, -0.000812904, -0.000806888", \
"-0.000908, -0.000853093, -0.000821667, -0.000800582, -0.00078824", \
"-0.000987922, -0.000897309, -0.000839869, -0.000800259, -0.000776462", \
"-0.0011215, -0.00099445, -0.000899405, -0.000828213, -0.00078324", \
"-0.00128398, -0.00114591, -0.00101666, -0.000901286, -0.000821074" );
        }
      }
    }
  }
}
