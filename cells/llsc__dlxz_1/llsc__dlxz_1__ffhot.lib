/* llsc__dlxz_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 5c71b593725e23e6).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
   three_state_disable: output held at VDD/2, time for its current to fall to 10% of its enabled
   value (transition: from 90% to 10%). Setup/hold: bisection, Z beyond the spec's swing fraction.
*/
library ("llsc__dlxz_1__ffhot") {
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
    cell_leakage_power : 0.242733;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.249703;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.157336;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.231397;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.226194;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.270128;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.178413;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.347147;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.177844;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.251819;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.247274;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.328836;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.2467;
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
      capacitance : 0.00252958;
      rise_capacitance : 0.00253378;
      fall_capacitance : 0.00252538;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00329823, -0.00332769, -0.00334652");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.00357981, 0.00358615, 0.00357389");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.197754, 0.223145, 0.258057", \
"0.213623, 0.23584, 0.26123", \
"0.299316, 0.308838, 0.305664" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.359619, 0.404053, 0.584961", \
"0.308838, 0.350098, 0.53418", \
"0.102539, 0.146973, 0.327881" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.195801, -0.218018, -0.256104", \
"-0.208496, -0.233887, -0.256104", \
"-0.294189, -0.303711, -0.303711" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.357666, -0.4021, -0.583008", \
"-0.303711, -0.348145, -0.529053", \
"-0.0974121, -0.141846, -0.325928" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00700136;
      rise_capacitance : 0.00699395;
      fall_capacitance : 0.00700877;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00526585, -0.00555928, -0.00537423");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0190665, 0.0183921, 0.0187766");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00559664;
      rise_capacitance : 0.00558554;
      fall_capacitance : 0.00560774;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00296304, -0.0031878, -0.00271996");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0127591, 0.0121989, 0.0126015");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.0232211;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.38912, 0.73387, 1.99491", \
"0.41319, 0.75776, 2.0191", \
"0.4417, 0.78641, 2.04864" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.25658, 0.72562, 2.48132", \
"0.25663, 0.72562, 2.48132", \
"0.25941, 0.72638, 2.48134" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.5178, 0.6412, 0.9745", \
"0.5594, 0.6828, 1.0161", \
"0.7391, 0.8631, 1.1967" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1236, 0.2326, 0.6283", \
"0.1235, 0.2326, 0.6283", \
"0.1262, 0.2338, 0.6286" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.3763, 0.7213, 1.9821", \
"0.4153, 0.7599, 2.0214", \
"0.4597, 0.8046, 2.0671" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.2564, 0.7256, 2.4813", \
"0.2565, 0.7256, 2.4813", \
"0.26, 0.7267, 2.4814" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.5512, 0.6746, 1.008", \
"0.5847, 0.7082, 1.0415", \
"0.6127, 0.7339, 1.0664" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1236, 0.2327, 0.6283", \
"0.1236, 0.2327, 0.6284", \
"0.1199, 0.23, 0.6278" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.03359, 0.04172, 0.13608");
        }
        rise_transition (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0609, 0.17555, 0.69171");
        }
        cell_fall (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.17438, 0.2311, 0.44481");
        }
        fall_transition (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0802, 0.09876, 0.21255");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.2253, 0.5751, 1.8381", \
"0.2609, 0.6107, 1.8736", \
"0.2734, 0.6205, 1.8823" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.25, 0.7223, 2.4812", \
"0.2486, 0.7222, 2.4812", \
"0.2224, 0.7058, 2.4811" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0547, 0.136, 0.4327", \
"0.078, 0.1795, 0.4757", \
"0.0331, 0.2455, 0.6439" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0504, 0.1691, 0.5983", \
"0.0784, 0.1807, 0.5982", \
"0.1594, 0.3086, 0.6669" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0265842, 0.0268117, 0.0269646", \
"0.0264767, 0.0266973, 0.0268648", \
"0.0271159, 0.0273008, 0.0275049" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0363269, 0.0362029, 0.0360957", \
"0.0361154, 0.035991, 0.0358845", \
"0.0368513, 0.0366924, 0.0365746" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0228887, 0.0231383, 0.0232787", \
"0.0224398, 0.0226701, 0.0228423", \
"0.0232682, 0.0234489, 0.023666" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0275053, 0.0273813, 0.0272768", \
"0.0267403, 0.026615, 0.0265093", \
"0.0261357, 0.0260325, 0.0259442" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00373491, 0.00436234, 0.00464237", \
"0.00345624, 0.00408779, 0.00436956", \
"0.00379111, 0.00442338, 0.00470574" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "-0.00125079, -0.00132379, -0.00135413", \
"-0.00148091, -0.00157408, -0.0016028", \
"-0.00113194, -0.00123043, -0.00126404" );
        }
      }
    }
  }
}
