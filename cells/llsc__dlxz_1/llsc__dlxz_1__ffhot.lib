/* llsc__dlxz_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 83e49e684fcd3086).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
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
          values ("-0.00321151, -0.00324098, -0.00325952");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.00366087, 0.0036672, 0.00365469");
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
          values ("-0.00526566, -0.00555928, -0.00537241");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0190662, 0.018392, 0.0187766");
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
          values ("-0.00296303, -0.00318779, -0.00271931");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0127589, 0.0121988, 0.0126015");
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
          values ( "0.37699, 0.72204, 1.98286", \
"0.41609, 0.7607, 2.02219", \
"0.46129, 0.80616, 2.06868" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.25646, 0.72555, 2.48132", \
"0.25654, 0.72557, 2.48132", \
"0.25997, 0.72678, 2.48134" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.5508, 0.6742, 1.0075", \
"0.5837, 0.7071, 1.0405", \
"0.6115, 0.7328, 1.0653" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1236, 0.2328, 0.6284", \
"0.1238, 0.2327, 0.6284", \
"0.1201, 0.23, 0.6278" );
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
          values ( "0.22599, 0.5754, 1.83839", \
"0.26138, 0.61072, 1.87368", \
"0.27402, 0.62062, 1.88241" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.25002, 0.72234, 2.48132", \
"0.24867, 0.72225, 2.48127", \
"0.22246, 0.70585, 2.48115" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0554, 0.1384, 0.4375", \
"0.0785, 0.1804, 0.4778", \
"0.0332, 0.2457, 0.644" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.052, 0.1718, 0.6007", \
"0.0793, 0.1818, 0.5993", \
"0.1599, 0.3088, 0.667" );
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
          values ( "0.0229611, 0.0232112, 0.0233528", \
"0.0225356, 0.0227655, 0.0229382", \
"0.0234055, 0.0235856, 0.0238027" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0274925, 0.027364, 0.0272573", \
"0.0267331, 0.026607, 0.0265001", \
"0.0261747, 0.0260695, 0.0259795" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00403305, 0.00463788, 0.00491498", \
"0.00377939, 0.00438906, 0.00466772", \
"0.00416836, 0.00477848, 0.00505772" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.000631615, 0.000555949, 0.000524269", \
"0.000423372, 0.000329121, 0.000300177", \
"0.000821211, 0.000719431, 0.000687615" );
        }
      }
    }
  }
}
