/* llsc__dlxz_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 of its sorted cards 4f98687af53a17c6).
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
  cell ("llsc__dlxz_1") {
    area : 25.5744;
    cell_leakage_power : 0.00475143;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.00515266;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.00517507;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.00773167;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.00773192;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.00260512;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.00263057;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.00261311;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.00263068;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.00518413;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.00518582;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.0051905;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.00518591;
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
      capacitance : 0.00224698;
      rise_capacitance : 0.00225599;
      fall_capacitance : 0.00223797;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00251004, -0.0025385, -0.00255501, -0.00256402, -0.00256916");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00269118, 0.00269365, 0.0026995, 0.00270401, 0.00270747");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.210449, 0.251709, 0.30249, 0.340576, 0.372314", \
"0.23584, 0.2771, 0.324707, 0.359619, 0.38501", \
"0.296143, 0.331055, 0.372314, 0.400879, 0.42627", \
"0.34375, 0.375488, 0.4104, 0.438965, 0.458008", \
"0.378662, 0.4104, 0.442139, 0.467529, 0.489746" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "0.496094, 0.562744, 0.648438, 0.730957, 0.810303", \
"0.42627, 0.49292, 0.578613, 0.661133, 0.743652", \
"0.327881, 0.394531, 0.480225, 0.562744, 0.648438", \
"0.223145, 0.296143, 0.38501, 0.473877, 0.55957", \
"0.140625, 0.213623, 0.299316, 0.38501, 0.473877" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.205322, -0.249756, -0.300537, -0.338623, -0.370361", \
"-0.230713, -0.271973, -0.31958, -0.354492, -0.383057", \
"-0.294189, -0.329102, -0.367188, -0.398926, -0.421143", \
"-0.341797, -0.373535, -0.408447, -0.433838, -0.456055", \
"-0.376709, -0.405273, -0.437012, -0.465576, -0.484619" );
        }
        fall_constraint (constraint_5x5) {
          index_1 ("0.05, 0.2, 0.4, 0.6, 0.8");
          index_2 ("0.05, 0.2, 0.4, 0.6, 0.8");
          values ( "-0.494141, -0.560791, -0.643311, -0.72583, -0.80835", \
"-0.424316, -0.490967, -0.573486, -0.656006, -0.738525", \
"-0.325928, -0.392578, -0.475098, -0.560791, -0.643311", \
"-0.218018, -0.294189, -0.383057, -0.471924, -0.557617", \
"-0.138672, -0.208496, -0.297363, -0.383057, -0.46875" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00632589;
      rise_capacitance : 0.0063125;
      fall_capacitance : 0.00633928;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00405396, -0.004186, -0.00438988, -0.00464132, -0.00486114");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.014979, 0.0147226, 0.0145179, 0.0143755, 0.0142789");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0048729;
      rise_capacitance : 0.00485908;
      fall_capacitance : 0.00488673;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00207127, -0.00222375, -0.0024444, -0.0026707, -0.00280035");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0100485, 0.00982376, 0.00965252, 0.00951701, 0.00938186");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0160682;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.50443, 0.70086, 1.02263, 1.65981, 2.93044", \
"0.51894, 0.71528, 1.03705, 1.67427, 2.94492", \
"0.54717, 0.74335, 1.06507, 1.70241, 2.97322", \
"0.59695, 0.7929, 1.11458, 1.7521, 3.02321", \
"0.66603, 0.86183, 1.18342, 1.82108, 3.09255" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.334, 0.58417, 0.99861, 1.82378, 3.48051", \
"0.334, 0.58417, 0.9986, 1.82482, 3.47916", \
"0.33397, 0.58383, 0.99861, 1.82487, 3.47964", \
"0.33397, 0.58416, 0.9985, 1.82481, 3.48011", \
"0.33464, 0.58435, 0.9987, 1.82478, 3.47954" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.73958, 0.79808, 0.8768, 1.0064, 1.2325", \
"0.76207, 0.82061, 0.8994, 1.029, 1.2551", \
"0.80448, 0.8633, 0.942, 1.0716, 1.298", \
"0.8871, 0.94569, 1.0247, 1.1543, 1.3806", \
"1.0519, 1.1105, 1.1893, 1.3189, 1.5452" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.11672, 0.16134, 0.2299, 0.3599, 0.6213", \
"0.11669, 0.16137, 0.2301, 0.3599, 0.6214", \
"0.11663, 0.16135, 0.23, 0.3598, 0.6211", \
"0.11671, 0.16135, 0.23, 0.3598, 0.6215", \
"0.11655, 0.1614, 0.2299, 0.3597, 0.6214" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.4934, 0.69, 1.0119, 1.6488, 2.9191", \
"0.511, 0.7075, 1.0294, 1.6665, 2.9369", \
"0.5457, 0.7418, 1.0638, 1.7013, 2.9721", \
"0.6021, 0.7979, 1.1199, 1.7578, 3.0291", \
"0.6725, 0.8682, 1.19, 1.8279, 3.0997" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3339, 0.5838, 0.9986, 1.8247, 3.4805", \
"0.3339, 0.5838, 0.998, 1.8245, 3.4789", \
"0.3338, 0.5839, 0.9986, 1.8245, 3.4792", \
"0.3339, 0.5837, 0.9982, 1.8249, 3.4787", \
"0.3351, 0.5846, 0.9984, 1.825, 3.4804" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.7676, 0.8254, 0.9035, 1.0325, 1.2581", \
"0.7854, 0.8435, 0.9215, 1.0503, 1.2761", \
"0.8153, 0.8735, 0.9515, 1.0803, 1.3059", \
"0.86, 0.918, 0.9959, 1.1249, 1.3504", \
"0.9172, 0.9752, 1.0532, 1.182, 1.4076" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1168, 0.1611, 0.23, 0.3597, 0.6214", \
"0.1166, 0.1611, 0.23, 0.3598, 0.6214", \
"0.1165, 0.1611, 0.2299, 0.3597, 0.6214", \
"0.1167, 0.1611, 0.2299, 0.3598, 0.6214", \
"0.1167, 0.161, 0.23, 0.3598, 0.6214" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.00902, 0.00805, 0.00761, 0.00729, 0.00724, 0.00732, 0.00801, 0.00866, 0.00933, 0.01003, 0.01074, 0.01142");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.04088, 0.04928, 0.05818, 0.07654, 0.11373, 0.15096, 0.22578, 0.30046, 0.37512, 0.44977, 0.52444, 0.59907");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.22064, 0.22518, 0.22996, 0.24075, 0.26479, 0.29014, 0.34268, 0.39668, 0.45126, 0.50656, 0.52809, 0.57156");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.1099, 0.11004, 0.10981, 0.10951, 0.10909, 0.10859, 0.12739, 0.14544, 0.16759, 0.19346, 0.18728, 0.20416");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3202, 0.5198, 0.8434, 1.4822, 2.7537", \
"0.3414, 0.541, 0.8645, 1.5033, 2.7748", \
"0.3749, 0.5745, 0.8979, 1.5367, 2.8081", \
"0.4181, 0.6177, 0.9412, 1.5799, 2.8513", \
"0.4675, 0.667, 0.9906, 1.6294, 2.9009" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.3296, 0.5806, 0.9951, 1.8226, 3.4769", \
"0.3297, 0.5804, 0.995, 1.8225, 3.477", \
"0.3295, 0.5803, 0.9948, 1.8226, 3.4768", \
"0.3217, 0.5804, 0.9949, 1.8225, 3.4768", \
"0.3062, 0.5643, 0.9865, 1.8225, 3.4767" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0598, 0.0928, 0.1465, 0.2511, 0.4593", \
"0.0783, 0.1113, 0.1651, 0.2696, 0.4778", \
"0.1037, 0.1472, 0.2019, 0.3062, 0.5143", \
"0.1323, 0.1956, 0.27, 0.3795, 0.5872", \
"0.1544, 0.2482, 0.3565, 0.5095, 0.7337" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0475, 0.0933, 0.1655, 0.3076, 0.5893", \
"0.0537, 0.0946, 0.1653, 0.3078, 0.5891", \
"0.0728, 0.1102, 0.1713, 0.307, 0.589", \
"0.1044, 0.1518, 0.2081, 0.3248, 0.5891", \
"0.157, 0.2205, 0.2914, 0.4063, 0.6284" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0202275, 0.0203085, 0.0203731, 0.0204115, 0.0205331", \
"0.0201755, 0.0202541, 0.0203161, 0.0203571, 0.0204806", \
"0.0200779, 0.0201616, 0.020214, 0.0202608, 0.0203863", \
"0.0199265, 0.0199933, 0.0200511, 0.0200981, 0.0202309", \
"0.0197356, 0.0198031, 0.0198472, 0.0198961, 0.0200365" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0260883, 0.0261887, 0.0262913, 0.0263846, 0.0264573", \
"0.0260177, 0.026118, 0.0262208, 0.0263138, 0.0263858", \
"0.0259403, 0.0260483, 0.0261432, 0.0262361, 0.0263084", \
"0.0258799, 0.0259767, 0.0260775, 0.0261682, 0.0262373", \
"0.0258125, 0.0259139, 0.026006, 0.0260982, 0.026167" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0176909, 0.0177892, 0.0178558, 0.0178909, 0.0180088", \
"0.0174906, 0.017584, 0.0176537, 0.0176908, 0.0178119", \
"0.0170847, 0.0171747, 0.017237, 0.0172895, 0.0174215", \
"0.0165703, 0.0166432, 0.0167116, 0.0167533, 0.0169049", \
"0.0161239, 0.0161901, 0.0162412, 0.0162941, 0.0164407" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0193858, 0.0194798, 0.0195766, 0.0196652, 0.0197345", \
"0.0191785, 0.0192744, 0.0193716, 0.0194605, 0.0195293", \
"0.0187661, 0.0188696, 0.0189599, 0.0190485, 0.0191174", \
"0.018297, 0.0183911, 0.0184862, 0.0185724, 0.0186379", \
"0.0178764, 0.0179757, 0.0180617, 0.0181454, 0.0182059" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00339037, 0.00360954, 0.00376938, 0.003879, 0.00393948", \
"0.00323294, 0.0034515, 0.00361098, 0.00372078, 0.00378144", \
"0.00300764, 0.00322686, 0.0033867, 0.00349668, 0.00355734", \
"0.00276653, 0.00298566, 0.00314496, 0.00325512, 0.00331524", \
"0.0025978, 0.00281106, 0.00297018, 0.00307962, 0.0031401" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000564601, -0.000603977, -0.00062411, -0.000634201, -0.000638759", \
"-0.000718162, -0.000758869, -0.000779665, -0.000789118, -0.000794457", \
"-0.00094219, -0.000982296, -0.00100346, -0.00101352, -0.00101947", \
"-0.00118253, -0.00122358, -0.00124457, -0.00125541, -0.00126026", \
"-0.00135761, -0.0013988, -0.00142067, -0.00143068, -0.00143578" );
        }
      }
    }
  }
}
