/* llsc__dlxz_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 5c71b593725e23e6).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
   three_state_disable: output held at VDD/2, time for its current to fall to 10% of its enabled
   value (transition: from 90% to 10%). Setup/hold: bisection, Z beyond the spec's swing fraction.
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
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  lu_table_template (delay_3) {
    variable_1 : input_net_transition;
    index_1 ("0.05, 0.2, 0.8");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.05, 0.2, 0.8");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 0.8");
    index_2 ("0.002, 0.01, 0.04");
  }
  power_lut_template (energy_3) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.2, 0.8");
  }
  cell ("llsc__dlxz_1") {
    area : 25.5744;
    cell_leakage_power : 0.00498096;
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
      value : 0.0054013;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.00539987;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.00554679;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.0054;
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
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00252368, -0.00255477, -0.00256486");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.00268153, 0.00270613, 0.00271724");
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
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00409599, -0.00438151, -0.00484808");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0154421, 0.0148974, 0.0145937");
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
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00215279, -0.00246379, -0.00280808");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0102408, 0.00977914, 0.00945274");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0159673;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.53146, 1.05082, 2.95927", \
"0.57022, 1.08929, 2.99814", \
"0.67176, 1.19028, 3.10033" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.34297, 1.00679, 3.48595", \
"0.34295, 1.00678, 3.48595", \
"0.34383, 1.00689, 3.48594" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.7587, 0.9003, 1.2692", \
"0.8236, 0.9651, 1.334", \
"1.0689, 1.2104, 1.5793" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1263, 0.2445, 0.6544", \
"0.1263, 0.2446, 0.6544", \
"0.1265, 0.2445, 0.6544" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.519, 1.0388, 2.9468", \
"0.5696, 1.089, 2.998", \
"0.6859, 1.2045, 3.1152" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.3429, 1.0067, 3.486", \
"0.3428, 1.0067, 3.4859", \
"0.3444, 1.0069, 3.4859" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.7905, 0.9321, 1.301", \
"0.8357, 0.9772, 1.3462", \
"0.9208, 1.0623, 1.4312" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1263, 0.2444, 0.6545", \
"0.1264, 0.2444, 0.6545", \
"0.1263, 0.2444, 0.6545" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0153, 0.01585, 0.04178");
        }
        rise_transition (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.04545, 0.15707, 0.62242");
        }
        cell_fall (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.22641, 0.29265, 0.57313");
        }
        fall_transition (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.11021, 0.1085, 0.20163");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.3239, 0.8501, 2.7615", \
"0.3768, 0.9027, 2.814", \
"0.4541, 0.9773, 2.8886" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.3383, 1.0036, 3.486", \
"0.3381, 1.0035, 3.4859", \
"0.3091, 0.9921, 3.4857" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0604, 0.1494, 0.4715", \
"0.1019, 0.2033, 0.5251", \
"0.1371, 0.3451, 0.7352" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.051, 0.174, 0.6173", \
"0.0765, 0.18, 0.6172", \
"0.1575, 0.2998, 0.6573" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0213181, 0.0214814, 0.0215831", \
"0.0212119, 0.0213678, 0.0214796", \
"0.0208355, 0.0209718, 0.0211145" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0278887, 0.0280019, 0.0280733", \
"0.0277328, 0.0278458, 0.0279173", \
"0.0275526, 0.0276604, 0.0277364" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0187324, 0.0189121, 0.0190012", \
"0.0182128, 0.0183807, 0.0184975", \
"0.0171889, 0.0173255, 0.0174856" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0211365, 0.0212472, 0.0213205", \
"0.0205135, 0.0206228, 0.0206951", \
"0.0194765, 0.0195876, 0.0196565" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00346849, 0.00391428, 0.00409968", \
"0.00312574, 0.00357228, 0.00376776", \
"0.00271395, 0.0031617, 0.00335736" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "-0.000603313, -0.000658285, -0.000676726", \
"-0.000925848, -0.000992479, -0.00100869", \
"-0.00134179, -0.00140597, -0.00142365" );
        }
      }
    }
  }
}
