/* llsc__o21ai_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__o21ai_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__o21ai_1.spice (sha256 of its sorted cards 7abc003c7f08b69d).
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
  cell ("llsc__o21ai_1") {
    area : 7.992;
    cell_leakage_power : 3.58005e-05;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 6.61734e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 2.41358e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 1.03969e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 5.36164e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 1.03925e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 8.53682e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 1.04473e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 8.54294e-05;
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
      capacitance : 0.00287205;
      rise_capacitance : 0.00288142;
      fall_capacitance : 0.00286267;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00297462;
      rise_capacitance : 0.00298438;
      fall_capacitance : 0.00296486;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00306564;
      rise_capacitance : 0.00306683;
      fall_capacitance : 0.00306446;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 | A2) & B1)";
      max_capacitance : 0.0383081;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.21199, 0.29513, 0.4319, 0.70356, 1.24518", \
"0.23328, 0.31678, 0.454, 0.72612, 1.26806", \
"0.27882, 0.36234, 0.49981, 0.77242, 1.31485", \
"0.37347, 0.45652, 0.59374, 0.86645, 1.40936", \
"0.55345, 0.64823, 0.78499, 1.05699, 1.59974" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.20814, 0.31537, 0.49338, 0.84899, 1.55982", \
"0.2081, 0.31536, 0.49337, 0.84922, 1.55986", \
"0.20791, 0.3152, 0.4935, 0.84889, 1.55981", \
"0.21823, 0.31707, 0.49335, 0.84915, 1.55973", \
"0.2805, 0.36019, 0.51143, 0.84876, 1.55976" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09663, 0.13033, 0.18549, 0.29498, 0.51326", \
"0.11031, 0.1445, 0.20006, 0.30988, 0.52838", \
"0.13424, 0.17106, 0.22723, 0.33758, 0.5565", \
"0.16818, 0.21386, 0.27841, 0.39207, 0.61178", \
"0.2062, 0.27053, 0.35483, 0.49078, 0.72153" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07046, 0.11478, 0.18872, 0.33649, 0.6318", \
"0.07095, 0.11477, 0.18858, 0.3364, 0.63192", \
"0.07932, 0.11956, 0.19013, 0.33647, 0.63163", \
"0.10332, 0.14283, 0.20665, 0.34332, 0.6314", \
"0.15128, 0.19487, 0.26072, 0.38592, 0.6513" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.24673, 0.32961, 0.4662, 0.73773, 1.27921", \
"0.27098, 0.35407, 0.49096, 0.76281, 1.30457", \
"0.31652, 0.39958, 0.53661, 0.8088, 1.35096", \
"0.40267, 0.48552, 0.62242, 0.8947, 1.43718", \
"0.56079, 0.65296, 0.7913, 1.06352, 1.60615" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.20813, 0.31535, 0.49345, 0.84893, 1.55973", \
"0.20814, 0.31535, 0.49356, 0.84921, 1.55974", \
"0.20814, 0.31535, 0.49347, 0.84934, 1.56013", \
"0.21377, 0.31635, 0.4933, 0.84908, 1.55972", \
"0.25021, 0.34304, 0.50693, 0.84947, 1.55978" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11182, 0.14452, 0.19764, 0.30241, 0.51054", \
"0.12641, 0.15925, 0.2125, 0.31738, 0.52557", \
"0.15418, 0.18775, 0.24124, 0.34635, 0.55472", \
"0.19727, 0.23759, 0.29685, 0.4039, 0.6128", \
"0.25212, 0.30722, 0.3831, 0.50971, 0.72795" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08248, 0.12417, 0.19392, 0.33351, 0.61319", \
"0.08241, 0.1241, 0.19385, 0.3333, 0.61263", \
"0.08813, 0.12729, 0.19484, 0.33357, 0.61305", \
"0.11048, 0.14822, 0.20952, 0.33968, 0.61303", \
"0.15638, 0.19877, 0.26239, 0.38124, 0.63245" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10286, 0.14444, 0.21224, 0.34638, 0.61351", \
"0.12734, 0.16901, 0.23716, 0.3718, 0.63925", \
"0.17846, 0.21974, 0.2879, 0.42286, 0.69084", \
"0.27139, 0.32286, 0.39124, 0.52597, 0.7943", \
"0.41774, 0.49613, 0.5923, 0.7346, 1.00242" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10229, 0.16126, 0.25707, 0.44102, 0.80229", \
"0.10225, 0.16124, 0.25709, 0.44104, 0.80229", \
"0.11001, 0.16255, 0.25709, 0.44104, 0.80232", \
"0.14743, 0.18712, 0.26634, 0.44102, 0.8023", \
"0.22976, 0.26855, 0.32722, 0.46884, 0.80331" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10096, 0.13413, 0.18766, 0.29276, 0.5011", \
"0.11803, 0.15135, 0.20509, 0.31042, 0.51898", \
"0.15328, 0.18662, 0.24038, 0.34595, 0.55476", \
"0.20296, 0.24924, 0.31177, 0.41777, 0.62668", \
"0.25858, 0.32525, 0.4149, 0.55472, 0.77182" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08249, 0.12421, 0.19375, 0.33337, 0.61324", \
"0.08188, 0.12405, 0.19386, 0.33339, 0.61318", \
"0.0931, 0.12928, 0.19461, 0.33356, 0.61319", \
"0.12841, 0.16582, 0.22059, 0.34217, 0.613", \
"0.18741, 0.23603, 0.30231, 0.41166, 0.64278" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.01348, 0.0135299, 0.0135598, 0.0135686, 0.0135428", \
"0.0133346, 0.0134071, 0.0134649, 0.0134993, 0.0134969", \
"0.0131893, 0.0132635, 0.0133375, 0.0134044, 0.0134338", \
"0.0130903, 0.0131407, 0.013203, 0.0132811, 0.0133376", \
"0.0130783, 0.0130934, 0.0131195, 0.0131629, 0.0132208" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.000778595, 0.000911009, 0.000998937, 0.00106073, 0.00109867", \
"0.000575527, 0.000784246, 0.000933948, 0.00104631, 0.0011179", \
"0.000260503, 0.000528642, 0.000756774, 0.000946391, 0.00107538", \
"-8.9824e-05, 0.000176086, 0.000456086, 0.000736234, 0.000952933", \
"-0.000347303, -0.000159316, 9.20137e-05, 0.000416804, 0.000728323" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0166487, 0.0166824, 0.0167017, 0.0167027, 0.0166709", \
"0.0165415, 0.0165893, 0.0166264, 0.0166453, 0.0166352", \
"0.0164412, 0.016486, 0.0165339, 0.0165717, 0.0165834", \
"0.016367, 0.0163991, 0.0164394, 0.0164867, 0.0165172", \
"0.0163143, 0.0163406, 0.0163719, 0.0164052, 0.0164394" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00217163, 0.00218713, 0.00219807, 0.00220579, 0.00220988", \
"0.00202831, 0.0020669, 0.00209729, 0.00212135, 0.00213624", \
"0.00183821, 0.00191223, 0.00197604, 0.00203161, 0.00207023", \
"0.00161272, 0.00171009, 0.00180934, 0.00191165, 0.00199021", \
"0.00141388, 0.00150047, 0.00160941, 0.00174469, 0.00187351" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0133065, 0.0134858, 0.0136073, 0.0136723, 0.0136584", \
"0.0130797, 0.0132719, 0.013439, 0.0135601, 0.0135871", \
"0.012888, 0.0130399, 0.0132097, 0.0133789, 0.0134737", \
"0.0127823, 0.0128669, 0.0129847, 0.0131405, 0.0132791", \
"0.0127987, 0.012812, 0.0128569, 0.0129373, 0.0130367" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00222608, 0.00232047, 0.00239652, 0.0024568, 0.00249518", \
"0.0020336, 0.00216023, 0.00227468, 0.00237704, 0.00244953", \
"0.00177687, 0.00192533, 0.00208048, 0.0022383, 0.00236324", \
"0.00151771, 0.00165298, 0.00181993, 0.00202597, 0.00221668", \
"0.0013689, 0.00144938, 0.00157516, 0.00176941, 0.00200405" );
        }
      }
    }
  }
}
