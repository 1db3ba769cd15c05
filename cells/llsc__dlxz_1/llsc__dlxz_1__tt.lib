/* llsc__dlxz_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 of its sorted cards 13d65129747a2a66).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
   three_state_disable: output held at VDD/2, time for its current to fall to 10% of its enabled
   value (transition: from 90% to 10%), timed from TE's 50% point. A negative delay is what this
   convention gives when that current is down to 10% before TE's falling ramp reaches VDD/2: in
   the 0-to-Z case (cell_rise) TE itself is the gate of the pull-down transistor that turns off,
   and its current is down to 10% once TE is a little above that transistor's threshold voltage;
   where that level lies above VDD/2 (at ss, 1.6 V and -40 C) the delay is negative and grows in
   size with the ramp's length. (1-to-Z goes through the TE inverter first and stays positive.)
   Disable tables take their slews from the spec's characterisation.disable_slews_ns.
   Setup/hold: bisection, Z beyond the spec's swing fraction.
*/
library ("llsc__dlxz_1__tt") {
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
  cell ("llsc__dlxz_1") {
    area : 25.5744;
    cell_leakage_power : 0.00498098;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.00542752;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.005272;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.00791212;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.00791237;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.0029167;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.00276113;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.00306059;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.00276118;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.00540128;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.00539987;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.00554677;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.0054002;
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
    latch ("IQ", "IQN") {
      enable : "GATE";
      data_in : "D";
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00238454;
      rise_capacitance : 0.00239231;
      fall_capacitance : 0.00237678;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00252368, -0.00254444, -0.00255477, -0.00256083, -0.00256486");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00268153, 0.00269032, 0.00270613, 0.00271313, 0.00271724");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.223145, 0.264404, 0.369141", \
"0.242188, 0.280273, 0.375488", \
"0.375488, 0.404053, 0.464355" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.511963, 0.578613, 0.826172", \
"0.445312, 0.515137, 0.762695", \
"0.150146, 0.223145, 0.486572" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.221191, -0.259277, -0.364014", \
"-0.237061, -0.27832, -0.373535", \
"-0.373535, -0.398926, -0.459229" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.506836, -0.57666, -0.821045", \
"-0.443359, -0.513184, -0.757568", \
"-0.14502, -0.221191, -0.481445" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00662125;
      rise_capacitance : 0.00660867;
      fall_capacitance : 0.00663383;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00409599, -0.00421277, -0.00438151, -0.00463616, -0.00484808");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0154421, 0.0151416, 0.0148974, 0.0147188, 0.0145937");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00526476;
      rise_capacitance : 0.00524668;
      fall_capacitance : 0.00528285;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00215279, -0.00227115, -0.00246379, -0.00269312, -0.00280808");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0102408, 0.00998327, 0.00977914, 0.00961407, 0.00945274");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0159748;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.53146, 0.72841, 1.05082, 1.68845, 2.95927", \
"0.54474, 0.74161, 1.06402, 1.70169, 2.97255", \
"0.57022, 0.76691, 1.08929, 1.72711, 2.99814", \
"0.61428, 0.81073, 1.13308, 1.77112, 3.0425", \
"0.67176, 0.86802, 1.19028, 1.8285, 3.10033" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.34297, 0.5927, 1.00679, 1.83216, 3.48595", \
"0.34295, 0.59269, 1.00679, 1.83216, 3.48595", \
"0.34295, 0.59267, 1.00678, 1.83215, 3.48595", \
"0.34303, 0.5927, 1.00677, 1.83215, 3.48594", \
"0.34383, 0.59312, 1.00689, 1.83216, 3.48594" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.75486, 0.81621, 0.8982, 1.0342, 1.2692", \
"0.77723, 0.83862, 0.9206, 1.0566, 1.2917", \
"0.81912, 0.88082, 0.9627, 1.0988, 1.334", \
"0.90089, 0.96228, 1.0445, 1.1806, 1.4157", \
"1.0647, 1.1261, 1.2081, 1.3441, 1.5793" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1268, 0.17223, 0.2447, 0.3816, 0.6544", \
"0.12679, 0.17224, 0.2446, 0.3816, 0.6544", \
"0.12682, 0.17222, 0.2447, 0.3815, 0.6544", \
"0.12667, 0.17233, 0.2446, 0.3815, 0.6544", \
"0.12663, 0.1723, 0.2447, 0.3816, 0.6544" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5192, 0.7165, 1.039, 1.6765, 2.947", \
"0.5365, 0.7335, 1.0562, 1.6938, 2.9644", \
"0.5698, 0.7665, 1.0892, 1.7272, 2.9983", \
"0.6233, 0.8196, 1.1422, 1.7806, 3.0523", \
"0.6863, 0.8825, 1.2049, 1.8434, 3.1156" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3429, 0.5925, 1.0068, 1.8322, 3.4859", \
"0.3428, 0.5925, 1.0067, 1.8322, 3.4859", \
"0.3429, 0.5925, 1.0068, 1.8322, 3.486", \
"0.343, 0.5925, 1.0067, 1.8322, 3.4859", \
"0.3444, 0.5934, 1.0069, 1.8322, 3.4859" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.789, 0.8496, 0.9308, 1.0661, 1.3005", \
"0.8063, 0.8671, 0.9482, 1.0834, 1.3179", \
"0.834, 0.8949, 0.976, 1.1111, 1.3455", \
"0.8735, 0.9342, 1.0153, 1.1506, 1.3849", \
"0.9192, 0.9799, 1.0611, 1.1962, 1.4306" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1266, 0.1723, 0.2445, 0.3814, 0.6546", \
"0.1267, 0.1722, 0.2444, 0.3814, 0.6545", \
"0.1266, 0.1722, 0.2445, 0.3814, 0.6546", \
"0.1266, 0.1723, 0.2445, 0.3814, 0.6545", \
"0.1266, 0.1721, 0.2445, 0.3814, 0.6546" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.0153, 0.01232, 0.01191, 0.0122, 0.01406, 0.01585, 0.02005, 0.0243, 0.02859, 0.033, 0.03741, 0.04178");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.04545, 0.05174, 0.06059, 0.07941, 0.11831, 0.15707, 0.23476, 0.31226, 0.38973, 0.46731, 0.54488, 0.62242");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.22641, 0.22986, 0.23423, 0.24441, 0.26773, 0.29265, 0.34482, 0.39847, 0.4531, 0.50902, 0.52964, 0.57313");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.11021, 0.11001, 0.1099, 0.10965, 0.10923, 0.1085, 0.12613, 0.14363, 0.16566, 0.19171, 0.18444, 0.20163");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.324, 0.5255, 0.8501, 1.4897, 2.7615", \
"0.3449, 0.5464, 0.871, 1.5105, 2.7823", \
"0.3768, 0.5783, 0.9028, 1.5422, 2.8141", \
"0.4148, 0.6162, 0.9408, 1.5802, 2.852", \
"0.4542, 0.6534, 0.9774, 1.617, 2.8888" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3382, 0.589, 1.0036, 1.8315, 3.486", \
"0.3382, 0.5889, 1.0035, 1.8314, 3.4859", \
"0.3381, 0.5888, 1.0034, 1.8313, 3.4858", \
"0.3281, 0.5888, 1.0033, 1.8312, 3.4857", \
"0.309, 0.5689, 0.9922, 1.8311, 3.4857" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0605, 0.0939, 0.1494, 0.2571, 0.4715", \
"0.0784, 0.1122, 0.1677, 0.2754, 0.4898", \
"0.1018, 0.1465, 0.2032, 0.3107, 0.525", \
"0.1256, 0.1907, 0.2676, 0.3809, 0.5951", \
"0.137, 0.2335, 0.345, 0.5031, 0.7351" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.051, 0.0988, 0.174, 0.3229, 0.6172", \
"0.0569, 0.1003, 0.1738, 0.3228, 0.6172", \
"0.0766, 0.116, 0.1801, 0.3221, 0.6172", \
"0.1068, 0.1571, 0.2172, 0.3402, 0.6169", \
"0.1574, 0.2245, 0.2999, 0.4226, 0.6573" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0211502, 0.0212666, 0.0213831, 0.0214918, 0.0215831", \
"0.0211372, 0.0212521, 0.0213685, 0.0214783, 0.0215708", \
"0.0210409, 0.0211606, 0.0212684, 0.0213822, 0.0214796", \
"0.0208822, 0.0209837, 0.0210969, 0.0212148, 0.0213183", \
"0.0206797, 0.0207801, 0.0208805, 0.0210022, 0.0211145" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0277092, 0.0278001, 0.0278957, 0.0279877, 0.0280733", \
"0.027637, 0.0277283, 0.0278208, 0.0279121, 0.027995", \
"0.0275571, 0.0276565, 0.0277421, 0.027833, 0.0279173", \
"0.0274801, 0.0275686, 0.0276588, 0.0277474, 0.0278275", \
"0.0273965, 0.0274871, 0.0275681, 0.0276579, 0.0277364" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.018563, 0.0186952, 0.0188174, 0.0189248, 0.0190134", \
"0.0183904, 0.0185184, 0.0186422, 0.0187537, 0.0188449", \
"0.0180457, 0.0181733, 0.0182894, 0.0184111, 0.0185134", \
"0.0175162, 0.0176202, 0.0177404, 0.0178699, 0.0179843", \
"0.0170572, 0.0171556, 0.017258, 0.0173875, 0.0175111" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0209684, 0.0210544, 0.0211423, 0.0212281, 0.0213082", \
"0.0207686, 0.020855, 0.0209419, 0.0210283, 0.0211082", \
"0.0203445, 0.0204442, 0.0205178, 0.0206044, 0.0206834", \
"0.0198149, 0.0199003, 0.0199825, 0.020066, 0.0201416", \
"0.0193421, 0.0194323, 0.0195071, 0.0195874, 0.0196569" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00345049, 0.00371718, 0.00389646, 0.00401094, 0.00408186", \
"0.00331362, 0.00358182, 0.00376182, 0.0038862, 0.0039582", \
"0.00310613, 0.0033732, 0.00355284, 0.0036765, 0.00374814", \
"0.00286074, 0.0031284, 0.00330822, 0.00343242, 0.00350388", \
"0.00268897, 0.00295686, 0.00313686, 0.00326088, 0.00333252" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000607775, -0.000642757, -0.000662769, -0.000676544, -0.000681264", \
"-0.000748543, -0.000785401, -0.000807394, -0.000813996, -0.000819713", \
"-0.000938722, -0.000982753, -0.0010054, -0.00101241, -0.00102157", \
"-0.00118999, -0.0012315, -0.00125344, -0.00126748, -0.00127203", \
"-0.00136171, -0.00140384, -0.00142591, -0.00143893, -0.00144363" );
        }
      }
    }
  }
}
