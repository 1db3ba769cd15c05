/* llsc__a22oi_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__a22oi_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__a22oi_1.spice (sha256 of its sorted cards d0ec75799c804588).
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
    cell_leakage_power : 0.048348;
    leakage_power () {
      when : "!A1&!A2&!B1&!B2";
      value : 0.0304409;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&!B1&B2";
      value : 0.0443217;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&!B2";
      value : 0.0523926;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1&B2";
      value : 0.0164475;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&!B2";
      value : 0.0443219;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1&B2";
      value : 0.0582028;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&!B2";
      value : 0.0662737;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1&B2";
      value : 0.0164475;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&!B2";
      value : 0.0523926;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1&B2";
      value : 0.0662737;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&!B2";
      value : 0.0743443;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1&B2";
      value : 0.0164475;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&!B2";
      value : 0.073209;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1&B2";
      value : 0.0732564;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&!B2";
      value : 0.0732564;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1&B2";
      value : 0.0155394;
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
      capacitance : 0.00325472;
      rise_capacitance : 0.00325538;
      fall_capacitance : 0.00325406;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00306489;
      rise_capacitance : 0.00306935;
      fall_capacitance : 0.00306042;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0034479;
      rise_capacitance : 0.0034501;
      fall_capacitance : 0.0034457;
      max_transition : 1.5;
    }
    pin ("B2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00322792;
      rise_capacitance : 0.00323317;
      fall_capacitance : 0.00322267;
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
          values ( "0.1357, 0.18005, 0.2521, 0.39432, 0.67724", \
"0.1544, 0.19877, 0.27113, 0.4138, 0.69708", \
"0.18923, 0.23384, 0.30619, 0.44916, 0.73296", \
"0.24132, 0.29629, 0.37349, 0.51655, 0.80067", \
"0.3159, 0.38881, 0.48795, 0.65103, 0.93613" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11483, 0.1741, 0.27257, 0.46955, 0.86278", \
"0.11507, 0.17415, 0.2728, 0.46949, 0.86215", \
"0.12035, 0.17583, 0.27281, 0.46959, 0.8623", \
"0.15203, 0.19844, 0.28543, 0.47156, 0.86232", \
"0.21427, 0.26598, 0.34649, 0.50919, 0.87154" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11381, 0.14407, 0.19247, 0.2866, 0.47182", \
"0.12737, 0.15771, 0.20623, 0.30047, 0.48581", \
"0.15646, 0.18636, 0.23474, 0.32898, 0.51435", \
"0.19624, 0.2359, 0.29221, 0.38769, 0.57262", \
"0.23302, 0.28651, 0.3633, 0.4905, 0.69191" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09965, 0.13852, 0.20293, 0.33184, 0.59002", \
"0.09891, 0.13809, 0.20285, 0.33192, 0.59", \
"0.11063, 0.14515, 0.205, 0.33172, 0.59012", \
"0.14743, 0.18394, 0.23728, 0.34811, 0.59116", \
"0.20571, 0.25263, 0.31867, 0.42975, 0.6409" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.15111, 0.19559, 0.26862, 0.41355, 0.70239", \
"0.17051, 0.21509, 0.28825, 0.43338, 0.72239", \
"0.2059, 0.25063, 0.32391, 0.46922, 0.75844", \
"0.26229, 0.31494, 0.39107, 0.53651, 0.82602", \
"0.34397, 0.4123, 0.50845, 0.67049, 0.96032" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13172, 0.19245, 0.2933, 0.49535, 0.89791", \
"0.13191, 0.19237, 0.29347, 0.49536, 0.89812", \
"0.13558, 0.19351, 0.29351, 0.49535, 0.89793", \
"0.16286, 0.21306, 0.30416, 0.49633, 0.89812", \
"0.225, 0.27794, 0.36059, 0.53104, 0.90592" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1168, 0.14704, 0.19541, 0.28952, 0.47472", \
"0.12561, 0.156, 0.20456, 0.29883, 0.48418", \
"0.14354, 0.17458, 0.2232, 0.31772, 0.50328", \
"0.16826, 0.20443, 0.25864, 0.35614, 0.54198", \
"0.19134, 0.23752, 0.30428, 0.41927, 0.61942" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09964, 0.13855, 0.20289, 0.33185, 0.59033", \
"0.09967, 0.13821, 0.20293, 0.33182, 0.58973", \
"0.10699, 0.14339, 0.20512, 0.33197, 0.59025", \
"0.13186, 0.16792, 0.22504, 0.34306, 0.59247", \
"0.18031, 0.2207, 0.28167, 0.39593, 0.62337" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08683, 0.12995, 0.19991, 0.33761, 0.61119", \
"0.10536, 0.14791, 0.2179, 0.35603, 0.63003", \
"0.14303, 0.18693, 0.25609, 0.39402, 0.66828", \
"0.19863, 0.2588, 0.33659, 0.47282, 0.74629", \
"0.28536, 0.36493, 0.47102, 0.63451, 0.90635" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08607, 0.1452, 0.2427, 0.43678, 0.8251", \
"0.08753, 0.14476, 0.24251, 0.43684, 0.82424", \
"0.10515, 0.15301, 0.24303, 0.43665, 0.82443", \
"0.1398, 0.19122, 0.26753, 0.44087, 0.82452", \
"0.18672, 0.2547, 0.34528, 0.49653, 0.83793" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06615, 0.09514, 0.14199, 0.23433, 0.41798", \
"0.0796, 0.1087, 0.15576, 0.24844, 0.43235", \
"0.09553, 0.13418, 0.18421, 0.27693, 0.46098", \
"0.10761, 0.16065, 0.22986, 0.33551, 0.51915", \
"0.10848, 0.17957, 0.27342, 0.41936, 0.63745" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05359, 0.09251, 0.157, 0.2865, 0.54502", \
"0.0597, 0.09407, 0.15711, 0.28606, 0.54518", \
"0.08027, 0.11265, 0.16647, 0.28721, 0.54503", \
"0.11209, 0.15329, 0.20993, 0.3136, 0.54885", \
"0.16335, 0.21625, 0.28765, 0.40351, 0.60912" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10185, 0.14554, 0.21697, 0.35838, 0.64009", \
"0.12048, 0.16398, 0.23552, 0.3772, 0.65912", \
"0.16055, 0.20323, 0.27421, 0.41571, 0.69772", \
"0.22384, 0.27991, 0.35491, 0.49499, 0.77618", \
"0.32165, 0.39573, 0.49752, 0.65817, 0.93661" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10327, 0.16394, 0.26431, 0.46422, 0.86435", \
"0.10314, 0.16355, 0.26413, 0.46438, 0.86429", \
"0.11713, 0.16912, 0.26394, 0.46438, 0.86434", \
"0.15369, 0.20345, 0.28505, 0.46712, 0.86435", \
"0.20185, 0.26962, 0.36022, 0.51865, 0.87474" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06926, 0.09833, 0.14516, 0.23747, 0.42107", \
"0.07725, 0.10696, 0.15422, 0.24698, 0.431", \
"0.08698, 0.12207, 0.17246, 0.26565, 0.45008", \
"0.09379, 0.13904, 0.20008, 0.30288, 0.48842", \
"0.08604, 0.14761, 0.22812, 0.35526, 0.5633" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05377, 0.0925, 0.15697, 0.2863, 0.54523", \
"0.05781, 0.09409, 0.15706, 0.28655, 0.54526", \
"0.07221, 0.10572, 0.16336, 0.28727, 0.54479", \
"0.09951, 0.13557, 0.19215, 0.30397, 0.54825", \
"0.14706, 0.18948, 0.2515, 0.36509, 0.58704" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0230578, 0.0232298, 0.0233425, 0.0233959, 0.0233509", \
"0.0228271, 0.0230016, 0.0231559, 0.0232695, 0.0232809", \
"0.0226013, 0.0227491, 0.0229061, 0.0230634, 0.0231453", \
"0.0224646, 0.0225601, 0.0226814, 0.0228244, 0.022948", \
"0.0231276, 0.0230311, 0.0229622, 0.022918, 0.0229223" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00352219, 0.00355483, 0.0035826, 0.00360233, 0.00361598", \
"0.00331611, 0.003371, 0.00342535, 0.00347593, 0.00351312", \
"0.00316971, 0.00322518, 0.00328873, 0.00336143, 0.00342461", \
"0.00340402, 0.00338405, 0.00338153, 0.00340359, 0.0034351", \
"0.00479569, 0.00457977, 0.00434965, 0.00409874, 0.0038939" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0257628, 0.0258061, 0.0258209, 0.0257923, 0.0256991", \
"0.0256421, 0.0256975, 0.0257338, 0.0257312, 0.0256521", \
"0.0255044, 0.0255641, 0.0256144, 0.0256384, 0.0255984", \
"0.025381, 0.0254391, 0.0254922, 0.0255249, 0.0255052", \
"0.0259783, 0.0258882, 0.0257907, 0.0257053, 0.0255971" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00347562, 0.00350142, 0.00352061, 0.00353515, 0.00354444", \
"0.00325769, 0.00331227, 0.00336338, 0.00340944, 0.00344276", \
"0.00305869, 0.00312608, 0.00319913, 0.00327871, 0.00334538", \
"0.00316419, 0.0031794, 0.00321393, 0.00326682, 0.00332321", \
"0.00435057, 0.00418634, 0.00401725, 0.00384751, 0.00370703" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0123903, 0.0126662, 0.0128645, 0.012978, 0.0129767", \
"0.0122015, 0.0124194, 0.0126341, 0.0128123, 0.0128918", \
"0.0123256, 0.0123679, 0.0124808, 0.0126364, 0.0127538", \
"0.0131091, 0.0128987, 0.0127575, 0.0126931, 0.0127082", \
"0.0151866, 0.0146853, 0.0141742, 0.0136225, 0.0131853" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.0020311, -0.00173392, -0.00152216, -0.00136945, -0.00127407", \
"-0.00227278, -0.00196416, -0.00169026, -0.00145932, -0.0013011", \
"-0.00232941, -0.00212191, -0.00187054, -0.00159948, -0.00138231", \
"-0.00177429, -0.00181853, -0.00175993, -0.00160404, -0.0014143", \
"0.00017202, -0.000259098, -0.000616933, -0.000881306, -0.00100888" );
        }
      }
      internal_power () {
        related_pin : "B2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0150916, 0.0152168, 0.0152977, 0.015329, 0.0152851", \
"0.0149542, 0.0150628, 0.0151628, 0.015235, 0.0152229", \
"0.0150797, 0.0150764, 0.0151086, 0.0151527, 0.0151577", \
"0.0158496, 0.0156341, 0.0154594, 0.0153149, 0.0152094", \
"0.0179562, 0.0174638, 0.0169289, 0.016341, 0.015809" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00203859, -0.00172475, -0.0015125, -0.00136514, -0.00127552", \
"-0.00235702, -0.0020031, -0.00170544, -0.00146499, -0.00130638", \
"-0.00252704, -0.0022481, -0.00194483, -0.00163838, -0.00140283", \
"-0.00214178, -0.00209114, -0.0019443, -0.0017133, -0.00147454", \
"-0.000399612, -0.000737664, -0.000989494, -0.00113242, -0.00115344" );
        }
      }
    }
  }
}
