/* llsc__nand2_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 34a037b292828e70).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__nand2_1__ss") {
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
  cell ("llsc__nand2_1") {
    area : 6.3936;
    cell_leakage_power : 5.91366e-06;
    leakage_power () {
      when : "!A&!B";
      value : 6.4948e-07;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 6.60582e-07;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 4.92107e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 1.74235e-05;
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
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00289634;
      rise_capacitance : 0.00289754;
      fall_capacitance : 0.00289514;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00273847;
      rise_capacitance : 0.00274721;
      fall_capacitance : 0.00272974;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!(A & B)";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.15786, 0.23604, 0.36396, 0.61791, 1.12425", \
"0.1871, 0.26561, 0.39412, 0.64881, 1.15543", \
"0.24843, 0.32647, 0.45533, 0.71062, 1.2181", \
"0.37426, 0.45168, 0.58016, 0.83566, 1.34361", \
"0.62292, 0.70507, 0.83263, 1.08777, 1.5958" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12898, 0.22672, 0.38966, 0.7154, 1.36693", \
"0.12899, 0.2267, 0.38966, 0.71543, 1.36684", \
"0.12897, 0.22675, 0.38964, 0.71509, 1.36633", \
"0.13285, 0.22664, 0.3896, 0.71543, 1.36683", \
"0.1708, 0.24382, 0.39169, 0.71537, 1.36614" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09333, 0.13483, 0.20312, 0.3392, 0.61114", \
"0.11469, 0.15654, 0.22513, 0.36141, 0.63311", \
"0.15797, 0.20043, 0.26924, 0.40578, 0.67794", \
"0.22703, 0.28486, 0.35835, 0.49492, 0.7672", \
"0.32903, 0.41368, 0.51887, 0.67457, 0.94632" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07169, 0.12484, 0.21337, 0.39049, 0.74451", \
"0.07168, 0.12482, 0.21337, 0.39039, 0.74443", \
"0.08195, 0.12791, 0.21337, 0.3905, 0.74438", \
"0.11587, 0.15703, 0.22785, 0.39157, 0.74455", \
"0.17355, 0.22667, 0.29716, 0.431, 0.74915" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.17899, 0.25631, 0.38383, 0.63756, 1.14388", \
"0.20927, 0.28686, 0.4147, 0.66875, 1.17529", \
"0.27139, 0.34901, 0.47709, 0.7315, 1.23839", \
"0.39761, 0.47497, 0.60295, 0.85756, 1.36483", \
"0.65107, 0.72892, 0.85648, 1.11084, 1.61827" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.14447, 0.2425, 0.40568, 0.73176, 1.38374", \
"0.14445, 0.24249, 0.40568, 0.73174, 1.38311", \
"0.14454, 0.24242, 0.40555, 0.73174, 1.38329", \
"0.14563, 0.24257, 0.40556, 0.73175, 1.38373", \
"0.17476, 0.25415, 0.40619, 0.73187, 1.38356" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10105, 0.14238, 0.21065, 0.34663, 0.61863", \
"0.12096, 0.16262, 0.23108, 0.36731, 0.63905", \
"0.15968, 0.20221, 0.27103, 0.4076, 0.67956", \
"0.22576, 0.2774, 0.35055, 0.48763, 0.76022", \
"0.33168, 0.40225, 0.49465, 0.64677, 0.92074" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0717, 0.12488, 0.21337, 0.39039, 0.74474", \
"0.07176, 0.12483, 0.21335, 0.39043, 0.74459", \
"0.07738, 0.12694, 0.21343, 0.39047, 0.74465", \
"0.09826, 0.14411, 0.22271, 0.39177, 0.74461", \
"0.1403, 0.19086, 0.26626, 0.41703, 0.74933" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00713069, 0.00723696, 0.00729984, 0.007332, 0.00734096", \
"0.00699128, 0.00711584, 0.007212, 0.00727728, 0.00731152", \
"0.00686066, 0.0069712, 0.00708176, 0.0071856, 0.00725312", \
"0.00676478, 0.00683968, 0.00693248, 0.00704496, 0.0071552", \
"0.00670109, 0.00674608, 0.00680528, 0.0068904, 0.00701344" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000504349, -0.000444461, -0.000412104, -0.000392269, -0.000381261", \
"-0.000609814, -0.000512283, -0.000454174, -0.000415906, -0.000393765", \
"-0.000756478, -0.000623347, -0.000528296, -0.00046009, -0.000418078", \
"-0.000919856, -0.000776626, -0.000647914, -0.000537915, -0.000463122", \
"-0.00106294, -0.00094207, -0.000807464, -0.000661502, -0.000542845" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00854805, 0.0085808, 0.0085984, 0.00860304, 0.00859168", \
"0.00846397, 0.00851216, 0.00854704, 0.00856592, 0.00856592", \
"0.00837682, 0.0084272, 0.0084768, 0.00850992, 0.0085264", \
"0.00830586, 0.00834416, 0.00839024, 0.0084392, 0.00847296", \
"0.00825245, 0.00827776, 0.0083104, 0.00835408, 0.008396" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000481934, -0.000434386, -0.000408211, -0.000391606, -0.000382245", \
"-0.00057145, -0.000491861, -0.000443546, -0.000411643, -0.000392738", \
"-0.000697507, -0.000586795, -0.000507099, -0.000448946, -0.000413314", \
"-0.000840226, -0.00071847, -0.000609723, -0.000516234, -0.000452238", \
"-0.000968246, -0.000864205, -0.000748352, -0.000623139, -0.000521325" );
        }
      }
    }
  }
}
