/* llsc__a22oi_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__a22oi_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__a22oi_1.spice (sha256 of its sorted cards 19ef7ceefb21879f).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__a22oi_1__ffhot") {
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
  cell ("llsc__a22oi_1") {
    area : 9.5904;
    cell_leakage_power : 0.0925529;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2";
      value : 0.058984;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2";
      value : 0.11849;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2";
      value : 0.118112;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2";
      value : 0.0121247;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2";
      value : 0.11849;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2";
      value : 0.177996;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2";
      value : 0.177618;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&B2";
      value : 0.0121246;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2";
      value : 0.118112;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2";
      value : 0.177618;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2";
      value : 0.177239;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&B2";
      value : 0.0121246;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2";
      value : 0.0628013;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&B2";
      value : 0.0634815;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!B2";
      value : 0.0634815;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&B2";
      value : 0.0120502;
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
      capacitance : 0.00360452;
      rise_capacitance : 0.00360561;
      fall_capacitance : 0.00360344;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00344181;
      rise_capacitance : 0.00344773;
      fall_capacitance : 0.00343589;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00377012;
      rise_capacitance : 0.00377136;
      fall_capacitance : 0.00376889;
      max_transition : 1.5;
    }
    pin ("B2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00356265;
      rise_capacitance : 0.00356968;
      fall_capacitance : 0.00355561;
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
          values ( "0.18161, 0.24353, 0.34402, 0.54139, 0.93262", \
"0.20048, 0.2619, 0.36247, 0.56064, 0.95277", \
"0.23818, 0.299, 0.39903, 0.59721, 0.99017", \
"0.3032, 0.3693, 0.46913, 0.66675, 1.05981", \
"0.40047, 0.48529, 0.60426, 0.80677, 1.19859" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.15593, 0.23702, 0.37172, 0.64102, 1.17803", \
"0.15611, 0.23711, 0.37169, 0.64089, 1.17767", \
"0.15724, 0.23734, 0.37176, 0.6406, 1.17773", \
"0.17806, 0.24904, 0.37529, 0.64071, 1.17792", \
"0.241, 0.30885, 0.41741, 0.65859, 1.17786" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07225, 0.09234, 0.12395, 0.18454, 0.30271", \
"0.08692, 0.10642, 0.13789, 0.19848, 0.31667", \
"0.10984, 0.13371, 0.16696, 0.22699, 0.34508", \
"0.12892, 0.16194, 0.20796, 0.28237, 0.40285", \
"0.1302, 0.17567, 0.23965, 0.34368, 0.50509" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0644, 0.08951, 0.13001, 0.21066, 0.37297", \
"0.06787, 0.09033, 0.12941, 0.21049, 0.3729", \
"0.08644, 0.10754, 0.14115, 0.21396, 0.37284", \
"0.11889, 0.14581, 0.18388, 0.24962, 0.38817", \
"0.1727, 0.20811, 0.25694, 0.33755, 0.47117" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.21578, 0.27751, 0.37897, 0.58009, 0.98054", \
"0.23575, 0.2975, 0.39912, 0.6006, 1.00152", \
"0.27394, 0.33556, 0.43713, 0.6388, 1.04007", \
"0.34308, 0.40589, 0.50749, 0.70911, 1.11062", \
"0.45012, 0.52909, 0.64419, 0.84779, 1.24879" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.19048, 0.274, 0.41259, 0.68952, 1.24115", \
"0.19045, 0.27407, 0.41281, 0.68967, 1.24162", \
"0.19096, 0.27392, 0.41281, 0.6896, 1.24185", \
"0.20545, 0.28205, 0.41441, 0.68963, 1.24161", \
"0.26438, 0.33339, 0.45068, 0.70381, 1.24127" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07535, 0.09545, 0.12704, 0.18762, 0.30579", \
"0.0849, 0.10476, 0.13634, 0.19701, 0.31524", \
"0.09889, 0.12136, 0.15483, 0.2158, 0.33421", \
"0.11153, 0.13985, 0.18027, 0.24988, 0.37214", \
"0.10585, 0.14496, 0.19977, 0.28922, 0.43465" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06521, 0.08968, 0.13005, 0.21066, 0.37291", \
"0.06737, 0.09071, 0.13012, 0.21059, 0.37272", \
"0.07909, 0.1009, 0.13707, 0.21354, 0.37291", \
"0.10503, 0.1285, 0.16497, 0.23513, 0.38312", \
"0.15221, 0.18055, 0.22212, 0.29671, 0.43653" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11901, 0.17983, 0.278, 0.47006, 0.84978", \
"0.13702, 0.19662, 0.29462, 0.48741, 0.86827", \
"0.17919, 0.2366, 0.33303, 0.52521, 0.90661", \
"0.255, 0.3229, 0.41727, 0.60687, 0.98685", \
"0.37514, 0.46616, 0.5868, 0.77926, 1.15496" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12099, 0.20129, 0.33437, 0.59915, 1.12972", \
"0.12036, 0.2012, 0.33409, 0.59986, 1.12977", \
"0.12935, 0.20197, 0.33412, 0.59932, 1.129", \
"0.16541, 0.22705, 0.34267, 0.59931, 1.1295", \
"0.21158, 0.29381, 0.40103, 0.62432, 1.1299" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04911, 0.06723, 0.0968, 0.15523, 0.27152", \
"0.05991, 0.08134, 0.11096, 0.16949, 0.28589", \
"0.06755, 0.09807, 0.13718, 0.19814, 0.31452", \
"0.06439, 0.10768, 0.16313, 0.24703, 0.37235", \
"0.03486, 0.09512, 0.17277, 0.29102, 0.46548" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03703, 0.06049, 0.10155, 0.18297, 0.34615", \
"0.04731, 0.06681, 0.10334, 0.18292, 0.34613", \
"0.06467, 0.08866, 0.12177, 0.19074, 0.34582", \
"0.0943, 0.12459, 0.16557, 0.23319, 0.36693", \
"0.1435, 0.18353, 0.23627, 0.32035, 0.45664" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.15257, 0.21357, 0.31321, 0.5101, 0.90146", \
"0.17086, 0.23155, 0.33132, 0.52868, 0.92062", \
"0.21237, 0.27196, 0.37091, 0.56805, 0.96022", \
"0.29727, 0.35843, 0.45553, 0.65072, 1.04191", \
"0.43366, 0.5162, 0.62992, 0.82356, 1.21089" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.15525, 0.23801, 0.37538, 0.64955, 1.19657", \
"0.15498, 0.23799, 0.37527, 0.64944, 1.19676", \
"0.15783, 0.23723, 0.3753, 0.6495, 1.19717", \
"0.18674, 0.25545, 0.37944, 0.64936, 1.19679", \
"0.24234, 0.32105, 0.43079, 0.66846, 1.19636" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05248, 0.07079, 0.10036, 0.15878, 0.27504", \
"0.05922, 0.07969, 0.10979, 0.16845, 0.28488", \
"0.06454, 0.09039, 0.12586, 0.18721, 0.30396", \
"0.05963, 0.09587, 0.14275, 0.21718, 0.34179", \
"0.02642, 0.07831, 0.1448, 0.24543, 0.39897" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03702, 0.06086, 0.10158, 0.18303, 0.34624", \
"0.04325, 0.06466, 0.10309, 0.18307, 0.34589", \
"0.05733, 0.07925, 0.11434, 0.18836, 0.34662", \
"0.08391, 0.10855, 0.14567, 0.2156, 0.35959", \
"0.13025, 0.16032, 0.2035, 0.27926, 0.41863" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0238419, 0.0241078, 0.0243376, 0.0244973, 0.0245382", \
"0.0235406, 0.0237567, 0.0239985, 0.0242377, 0.0243752", \
"0.0233017, 0.0234542, 0.0236414, 0.0238861, 0.0240948", \
"0.0230589, 0.0231878, 0.0233253, 0.0235121, 0.0237266", \
"0.0233563, 0.0233247, 0.0233253, 0.0233774, 0.0234692" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00256591, 0.0025889, 0.0026083, 0.00262289, 0.00262856", \
"0.002396, 0.00243545, 0.00247202, 0.00250591, 0.00252995", \
"0.0022792, 0.00232138, 0.00236673, 0.00241482, 0.00245347", \
"0.00248637, 0.00247365, 0.00247116, 0.00247882, 0.00248674", \
"0.00371799, 0.00353551, 0.00335074, 0.00313995, 0.00294741" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0281726, 0.0282481, 0.0282994, 0.0283083, 0.0282368", \
"0.0279919, 0.0280679, 0.0281385, 0.0281849, 0.0281566", \
"0.0278337, 0.0278961, 0.0279607, 0.0280233, 0.0280332", \
"0.0276387, 0.0277072, 0.0277698, 0.02783, 0.0278632", \
"0.02783, 0.0277982, 0.027791, 0.0277898, 0.0277618" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00251234, 0.00252775, 0.00253874, 0.00254631, 0.00254855", \
"0.00233602, 0.00237214, 0.00240408, 0.00243247, 0.00245121", \
"0.00216834, 0.00222138, 0.00227567, 0.0023268, 0.00236734", \
"0.00223452, 0.00225631, 0.00228815, 0.00232965, 0.00236438", \
"0.00318008, 0.00306825, 0.00295661, 0.00283721, 0.00272511" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0133577, 0.0137428, 0.0140786, 0.0143329, 0.0144288", \
"0.0130816, 0.0133478, 0.0136676, 0.0140006, 0.0142139", \
"0.0131334, 0.0132056, 0.0133671, 0.0136404, 0.013916", \
"0.0137637, 0.0136206, 0.0135297, 0.0135318, 0.0136576", \
"0.0154836, 0.0151158, 0.0147065, 0.0142769, 0.0139456" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00217994, -0.0019561, -0.00180251, -0.0016921, -0.00162426", \
"-0.00235108, -0.00209775, -0.0018913, -0.00172584, -0.0016156", \
"-0.00240349, -0.00219866, -0.00198812, -0.00178748, -0.001639", \
"-0.00196942, -0.0019471, -0.00185632, -0.00172205, -0.00159668", \
"-0.000328659, -0.000632913, -0.000866424, -0.00104188, -0.00114661" );
        }
      }
      internal_power () {
        related_pin : "B2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0177212, 0.0178854, 0.018017, 0.0181001, 0.0181003", \
"0.0174983, 0.0176323, 0.0177787, 0.0179109, 0.0179685", \
"0.0175287, 0.0175551, 0.0176216, 0.0177292, 0.0178133", \
"0.0180976, 0.017963, 0.017847, 0.0177661, 0.017745", \
"0.0197514, 0.0194126, 0.0190306, 0.0185839, 0.0181804" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00218041, -0.00194327, -0.00179131, -0.00168705, -0.00162435", \
"-0.00242607, -0.00213281, -0.00190632, -0.00173245, -0.00162109", \
"-0.0026007, -0.00232569, -0.00206423, -0.00183091, -0.00166372", \
"-0.00237409, -0.00224328, -0.0020606, -0.00184566, -0.00166786", \
"-0.00107466, -0.00123231, -0.00132442, -0.0013487, -0.00133096" );
        }
      }
    }
  }
}
