/* llsc__o21ai_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__o21ai_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__o21ai_1.spice (sha256 of its sorted cards 387d998c230af12f).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__o21ai_1__ffhot") {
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
  cell ("llsc__o21ai_1") {
    area : 7.992;
    cell_leakage_power : 0.0850754;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 0.0531623;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 0.179555;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 0.100101;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 0.0546661;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 0.100101;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 0.0465071;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 0.100101;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 0.0464106;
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
      capacitance : 0.00347543;
      rise_capacitance : 0.00348094;
      fall_capacitance : 0.00346992;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00357714;
      rise_capacitance : 0.00358321;
      fall_capacitance : 0.00357107;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00366437;
      rise_capacitance : 0.00366527;
      fall_capacitance : 0.00366347;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 | A2) & B1)";
      max_capacitance : 0.0378616;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.21814, 0.29752, 0.4275, 0.6849, 1.1965", \
"0.23386, 0.31318, 0.4435, 0.7014, 1.214", \
"0.272, 0.35027, 0.4799, 0.7377, 1.2508", \
"0.3556, 0.43203, 0.5597, 0.8157, 1.3275", \
"0.50841, 0.599, 0.7287, 0.9802, 1.4879" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.23223, 0.33885, 0.5159, 0.8694, 1.5743", \
"0.23217, 0.33878, 0.5159, 0.8692, 1.5745", \
"0.23169, 0.33879, 0.516, 0.8686, 1.5743", \
"0.2493, 0.34536, 0.5158, 0.8694, 1.5748", \
"0.31012, 0.3978, 0.5485, 0.8745, 1.5744" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06116, 0.08049, 0.11189, 0.17399, 0.29762", \
"0.06861, 0.08934, 0.12103, 0.18335, 0.30713", \
"0.07548, 0.10086, 0.13699, 0.20112, 0.3252", \
"0.07331, 0.10839, 0.15484, 0.23065, 0.36086", \
"0.04271, 0.09334, 0.15915, 0.25999, 0.41691" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.04264, 0.06864, 0.11222, 0.19939, 0.37363", \
"0.04723, 0.07113, 0.11301, 0.19939, 0.37353", \
"0.06067, 0.08409, 0.12213, 0.2033, 0.37379", \
"0.08719, 0.11239, 0.1515, 0.22674, 0.38469", \
"0.13451, 0.16481, 0.20901, 0.2884, 0.43798" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.25053, 0.32948, 0.4592, 0.7163, 1.2281", \
"0.26711, 0.34619, 0.4763, 0.734, 1.2465", \
"0.29754, 0.37663, 0.5067, 0.7648, 1.2781", \
"0.35823, 0.43676, 0.5664, 0.8241, 1.3373", \
"0.46682, 0.5569, 0.6934, 0.9484, 1.459" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.23225, 0.33856, 0.516, 0.8694, 1.5746", \
"0.23216, 0.33885, 0.5159, 0.8695, 1.5746", \
"0.23235, 0.33884, 0.5159, 0.8693, 1.5745", \
"0.24888, 0.34727, 0.5165, 0.8694, 1.5743", \
"0.29743, 0.3902, 0.5475, 0.8794, 1.5743" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06938, 0.0886, 0.1194, 0.17957, 0.29852", \
"0.07855, 0.09812, 0.12898, 0.18925, 0.30826", \
"0.08986, 0.11298, 0.14696, 0.20823, 0.32742", \
"0.09609, 0.12691, 0.16953, 0.24119, 0.36558", \
"0.07894, 0.12273, 0.18227, 0.2768, 0.42681" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05335, 0.07794, 0.11913, 0.20165, 0.36741", \
"0.0568, 0.07993, 0.11974, 0.20171, 0.36742", \
"0.07025, 0.09213, 0.12818, 0.20542, 0.36754", \
"0.09768, 0.12124, 0.15812, 0.229, 0.37888", \
"0.14709, 0.1752, 0.21712, 0.29271, 0.43403" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09702, 0.1379, 0.204, 0.3336, 0.5898", \
"0.11758, 0.15773, 0.2237, 0.3537, 0.6106", \
"0.16182, 0.20135, 0.2663, 0.3958, 0.6532", \
"0.2328, 0.28676, 0.3563, 0.4842, 0.7405", \
"0.34621, 0.42, 0.5177, 0.6663, 0.92" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11387, 0.17036, 0.2624, 0.4439, 0.8056", \
"0.11424, 0.17037, 0.2623, 0.4439, 0.8056", \
"0.12915, 0.17624, 0.2624, 0.4439, 0.8059", \
"0.17283, 0.21067, 0.2827, 0.4465, 0.8062", \
"0.23394, 0.287, 0.3574, 0.496, 0.8158" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06215, 0.08163, 0.11269, 0.17308, 0.29219", \
"0.07655, 0.0957, 0.12664, 0.1871, 0.30628", \
"0.09335, 0.11948, 0.15504, 0.21556, 0.33471", \
"0.10362, 0.14009, 0.18987, 0.26861, 0.39238", \
"0.09389, 0.14395, 0.21307, 0.32332, 0.4915" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05232, 0.07754, 0.11904, 0.20172, 0.36729", \
"0.0584, 0.08028, 0.11923, 0.20165, 0.36741", \
"0.07736, 0.10028, 0.13367, 0.20657, 0.36735", \
"0.1082, 0.13695, 0.17705, 0.24479, 0.3843", \
"0.15854, 0.19644, 0.24815, 0.33216, 0.4695" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0191794, 0.0193452, 0.019501, 0.019625, 0.019686", \
"0.0189232, 0.0190848, 0.0192676, 0.0194442, 0.0195677", \
"0.0188711, 0.0189643, 0.0190872, 0.0192574, 0.0194167", \
"0.0193181, 0.019258, 0.019235, 0.0192615, 0.01933", \
"0.0207326, 0.0205066, 0.0202387, 0.0199382, 0.0196845" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000207108, 3.96747e-06, 0.000148631, 0.000252139, 0.000315036", \
"-0.000463189, -0.000178934, 4.13862e-05, 0.000216298, 0.00032986", \
"-0.000707136, -0.000409026, -0.000135884, 0.000108514, 0.000283743", \
"-0.000651524, -0.000451055, -0.000212349, 4.62819e-05, 0.00025342", \
"0.000301911, 0.000270081, 0.000300706, 0.000392014, 0.000497743" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0235396, 0.0236697, 0.0238021, 0.0239125, 0.0239698", \
"0.0233265, 0.0234645, 0.0236237, 0.0237781, 0.0238811", \
"0.0231122, 0.0232561, 0.0234037, 0.0235856, 0.0237379", \
"0.0230794, 0.0231566, 0.0232641, 0.0234105, 0.0235663", \
"0.0240523, 0.0239226, 0.0238066, 0.0237223, 0.0236668" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00126215, 0.00130206, 0.00133903, 0.0013725, 0.00140223", \
"0.00104576, 0.00112238, 0.00119032, 0.00125119, 0.001299", \
"0.000853728, 0.000960404, 0.00105551, 0.00114665, 0.00122012", \
"0.000921921, 0.000985436, 0.00106473, 0.00115054, 0.00121924", \
"0.00189465, 0.00180089, 0.0017148, 0.00163525, 0.00156271" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.017224, 0.0176089, 0.0179542, 0.018222, 0.0183214", \
"0.016965, 0.0172415, 0.017572, 0.0179141, 0.0181223", \
"0.017037, 0.0171298, 0.0172988, 0.0175767, 0.0178351", \
"0.017736, 0.017604, 0.0175172, 0.0175198, 0.0176395", \
"0.0196447, 0.0192625, 0.018837, 0.0183877, 0.0180186" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00138805, 0.00152931, 0.00165506, 0.00176643, 0.00184949", \
"0.00121256, 0.0013677, 0.00152253, 0.00167193, 0.00179205", \
"0.00113319, 0.00126453, 0.0014117, 0.00158239, 0.00173024", \
"0.00150065, 0.0015081, 0.00155978, 0.00165491, 0.00176501", \
"0.00306464, 0.00283458, 0.00261099, 0.00240938, 0.00226383" );
        }
      }
    }
  }
}
