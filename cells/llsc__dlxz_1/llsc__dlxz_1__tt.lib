/* llsc__dlxz_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 83e49e684fcd3086).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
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
      value : 0.00306058;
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
      value : 0.00539986;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.00554679;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.00539993;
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
          values ("-0.00244826, -0.00247931, -0.00248918");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.00275097, 0.00277559, 0.0027865");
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
          values ("-0.00409599, -0.00438151, -0.00484654");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.015442, 0.0148974, 0.0145937");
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
          values ("-0.00215278, -0.00246379, -0.00280753");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0102407, 0.0097791, 0.00945274");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.04;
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
          values ( "0.51925, 1.03909, 2.94708", \
"0.56983, 1.08924, 2.9983", \
"0.68657, 1.20512, 3.11587" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.34292, 1.00676, 3.48595", \
"0.34288, 1.00676, 3.48595", \
"0.34439, 1.00688, 3.48593" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.7891, 0.9306, 1.2995", \
"0.8341, 0.9757, 1.3446", \
"0.9193, 1.0608, 1.4297" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1265, 0.2445, 0.6546", \
"0.1265, 0.2445, 0.6546", \
"0.1264, 0.2445, 0.6545" );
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
          values ( "0.32354, 0.84975, 2.76127", \
"0.37619, 0.90216, 2.81351", \
"0.45344, 0.97667, 2.88809" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.33841, 1.00367, 3.48612", \
"0.33815, 1.00349, 3.48601", \
"0.30904, 0.99216, 3.48585" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0647, 0.1628, 0.4971", \
"0.1042, 0.2082, 0.5358", \
"0.1375, 0.3456, 0.7358" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0578, 0.1873, 0.6289", \
"0.0787, 0.185, 0.6228", \
"0.1578, 0.2999, 0.6575" );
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
          values ( "0.0187594, 0.0189392, 0.0190285", \
"0.018261, 0.0184289, 0.0185461", \
"0.0172847, 0.0174208, 0.0175811" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0210875, 0.0211955, 0.0212675", \
"0.0204793, 0.0205882, 0.02066", \
"0.0194933, 0.0196027, 0.0196706" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00372539, 0.0041625, 0.004356", \
"0.00340051, 0.00384696, 0.00404226", \
"0.00303203, 0.00347976, 0.00367524" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00342934, 0.00337262, 0.00335522", \
"0.00311571, 0.00305089, 0.00303271", \
"0.00273976, 0.00267547, 0.00265583" );
        }
      }
    }
  }
}
