/* llsc__o21ai_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__o21ai_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__o21ai_1.spice (sha256 of its sorted cards 387d998c230af12f).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__o21ai_1__tt") {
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
  cell ("llsc__o21ai_1") {
    area : 7.992;
    cell_leakage_power : 0.000344613;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 4.23108e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.000297049;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.000202448;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.000372143;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.000202446;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.000718978;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.0002025;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.000719033;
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
      capacitance : 0.00323318;
      rise_capacitance : 0.00324525;
      fall_capacitance : 0.0032211;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00332677;
      rise_capacitance : 0.00333864;
      fall_capacitance : 0.0033149;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00342794;
      rise_capacitance : 0.00342904;
      fall_capacitance : 0.00342684;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 | A2) & B1)";
      max_capacitance : 0.0260466;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3276, 0.44553, 0.6392, 1.0234, 1.7882", \
"0.34697, 0.46524, 0.6596, 1.0447, 1.8104", \
"0.39212, 0.51009, 0.7045, 1.0902, 1.8571", \
"0.48868, 0.60604, 0.8, 1.1854, 1.9527", \
"0.68727, 0.8036, 0.9966, 1.381, 2.1478" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.30883, 0.45847, 0.7066, 1.2014, 2.189", \
"0.30895, 0.4582, 0.7062, 1.2012, 2.189", \
"0.30885, 0.45845, 0.7066, 1.2012, 2.1886", \
"0.30845, 0.4582, 0.7062, 1.2016, 2.1886", \
"0.3399, 0.4708, 0.7064, 1.2012, 2.1886" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06965, 0.09034, 0.12421, 0.19145, 0.3256", \
"0.08299, 0.10416, 0.13825, 0.20566, 0.33992", \
"0.10205, 0.12755, 0.1646, 0.23253, 0.36701", \
"0.12421, 0.15906, 0.20566, 0.2833, 0.42035", \
"0.13804, 0.19005, 0.25677, 0.35854, 0.5194" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04445, 0.07177, 0.11731, 0.2084, 0.39032", \
"0.04687, 0.07284, 0.11747, 0.2084, 0.39045", \
"0.05773, 0.08219, 0.1232, 0.21005, 0.39032", \
"0.08145, 0.10742, 0.14787, 0.22662, 0.39615", \
"0.12562, 0.15686, 0.20148, 0.28209, 0.43566" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.36372, 0.48155, 0.6753, 1.0597, 1.8248", \
"0.38674, 0.50474, 0.699, 1.0841, 1.85", \
"0.43259, 0.55048, 0.7446, 1.1302, 1.8971", \
"0.52096, 0.63833, 0.8323, 1.2177, 1.9848", \
"0.69432, 0.8117, 1.0054, 1.3902, 2.157" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.30898, 0.45819, 0.7063, 1.2013, 2.189", \
"0.30887, 0.45822, 0.7062, 1.2012, 2.1889", \
"0.30894, 0.45833, 0.7064, 1.2012, 2.1889", \
"0.30908, 0.45817, 0.7062, 1.2015, 2.1888", \
"0.33201, 0.4699, 0.708, 1.201, 2.1897" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07651, 0.09717, 0.13037, 0.19539, 0.32412", \
"0.09082, 0.11147, 0.14468, 0.20975, 0.33851", \
"0.11388, 0.13744, 0.1724, 0.23768, 0.36656", \
"0.14391, 0.17479, 0.21779, 0.29125, 0.42229", \
"0.17122, 0.21632, 0.27685, 0.37242, 0.52595" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05178, 0.07761, 0.12067, 0.20687, 0.37968", \
"0.05331, 0.07823, 0.12064, 0.20692, 0.37976", \
"0.06333, 0.08633, 0.12566, 0.20825, 0.37979", \
"0.0863, 0.11127, 0.1497, 0.22441, 0.38553", \
"0.1291, 0.15957, 0.20337, 0.28053, 0.42655" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13466, 0.19385, 0.2897, 0.4783, 0.8523", \
"0.1585, 0.21734, 0.3135, 0.5029, 0.8778", \
"0.21032, 0.2683, 0.3639, 0.5535, 0.9294", \
"0.31566, 0.37455, 0.4694, 0.6582, 1.0341", \
"0.49121, 0.578, 0.6844, 0.8719, 1.2469" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13299, 0.21165, 0.34, 0.5909, 1.087", \
"0.13299, 0.21165, 0.34, 0.591, 1.0869", \
"0.13442, 0.21167, 0.34, 0.5909, 1.087", \
"0.15941, 0.22208, 0.3408, 0.591, 1.0869", \
"0.23677, 0.2845, 0.3765, 0.5969, 1.0869" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06622, 0.08713, 0.12054, 0.18573, 0.31457", \
"0.08418, 0.1045, 0.13789, 0.20316, 0.33207", \
"0.11136, 0.13773, 0.17307, 0.23817, 0.36714", \
"0.14107, 0.17904, 0.22952, 0.308, 0.43757", \
"0.16358, 0.2191, 0.29267, 0.40578, 0.57378" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05091, 0.07744, 0.12065, 0.20682, 0.37956", \
"0.0544, 0.07815, 0.12012, 0.20686, 0.37977", \
"0.07169, 0.09361, 0.12925, 0.20834, 0.37978", \
"0.10212, 0.13007, 0.16893, 0.23645, 0.38765", \
"0.15339, 0.19135, 0.24119, 0.32132, 0.45484" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0157009, 0.0158081, 0.0159102, 0.0159872, 0.0160328", \
"0.015493, 0.0156161, 0.01575, 0.0158737, 0.0159536", \
"0.0153077, 0.0154258, 0.0155529, 0.0157077, 0.0158328", \
"0.0151913, 0.0152725, 0.0153821, 0.0155216, 0.0156688", \
"0.0151522, 0.01521, 0.0152739, 0.0153752, 0.0155065" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.000216383, 0.000319754, 0.000386948, 0.000431903, 0.000457922", \
"7.15144e-05, 0.000242356, 0.00035836, 0.000442827, 0.000495445", \
"-0.000192766, 5.0425e-05, 0.000238221, 0.000384502, 0.000480218", \
"-0.000524783, -0.000256649, 2.80948e-07, 0.000233093, 0.000399362", \
"-0.000804818, -0.000588134, -0.000326495, -2.50403e-05, 0.000233678" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0185121, 0.0186145, 0.0187202, 0.0188084, 0.0188584", \
"0.0183505, 0.0184594, 0.0185843, 0.0187054, 0.0187866", \
"0.0182149, 0.0183235, 0.0184333, 0.0185733, 0.0186896", \
"0.0181319, 0.0182063, 0.0183064, 0.0184295, 0.0185573", \
"0.0180652, 0.018144, 0.0182165, 0.0183182, 0.0184307" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0013318, 0.00135395, 0.00137744, 0.00140109, 0.00142301", \
"0.00120842, 0.00124735, 0.00128413, 0.00131818, 0.00134788", \
"0.00104684, 0.00112006, 0.00118264, 0.00123928, 0.00128528", \
"0.000847188, 0.000946463, 0.00104632, 0.00114186, 0.00121958", \
"0.000650713, 0.000756551, 0.000874001, 0.00100875, 0.00112756" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0135301, 0.0138152, 0.0140548, 0.014231, 0.0142956", \
"0.0132394, 0.0134915, 0.0137585, 0.0140117, 0.0141613", \
"0.0130257, 0.0132066, 0.0134251, 0.0136976, 0.0139311", \
"0.0129181, 0.0130199, 0.0131569, 0.0133672, 0.0136021", \
"0.0129283, 0.0129658, 0.0130214, 0.0131182, 0.0132714" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00137516, 0.00147005, 0.00155003, 0.00161699, 0.00166743", \
"0.00121495, 0.00134039, 0.00145469, 0.00155684, 0.00163301", \
"0.000993764, 0.0011498, 0.00130037, 0.00144931, 0.00156878", \
"0.0007502, 0.000902689, 0.00108185, 0.00128104, 0.00145646", \
"0.000587095, 0.000699511, 0.000850873, 0.00106537, 0.00129056" );
        }
      }
    }
  }
}
