/* llsc__nand2_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 6d6ee7c58d836513).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__nand2_1__tt") {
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
  cell ("llsc__nand2_1") {
    area : 6.3936;
    cell_leakage_power : 0.000687093;
    leakage_power () {
      when : "!A&!B";
      value : 2.73983e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.000204874;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.000156912;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.00235919;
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
      capacitance : 0.00322827;
      rise_capacitance : 0.00322973;
      fall_capacitance : 0.00322681;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00307021;
      rise_capacitance : 0.00308228;
      fall_capacitance : 0.00305813;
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
          values ( "0.13752, 0.21012, 0.3271, 0.5575, 1.0129", \
"0.16097, 0.23268, 0.3501, 0.5811, 1.0379", \
"0.21241, 0.28284, 0.3994, 0.6304, 1.0892", \
"0.31737, 0.38828, 0.504, 0.734, 1.1922", \
"0.49253, 0.5941, 0.7174, 0.9464, 1.4037" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1169, 0.20807, 0.36, 0.664, 1.2719", \
"0.11694, 0.2081, 0.3601, 0.664, 1.2718", \
"0.11815, 0.2081, 0.36, 0.6639, 1.2718", \
"0.14275, 0.21635, 0.36, 0.6636, 1.2719", \
"0.21251, 0.2745, 0.3883, 0.6654, 1.2717" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05047, 0.06984, 0.10156, 0.16461, 0.29038", \
"0.06542, 0.08721, 0.119, 0.18209, 0.30791", \
"0.08218, 0.11398, 0.15351, 0.21731, 0.34314", \
"0.09607, 0.14315, 0.2005, 0.28472, 0.41394", \
"0.09484, 0.1647, 0.24928, 0.37131, 0.54629" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03524, 0.06006, 0.10278, 0.18794, 0.35832", \
"0.04424, 0.06484, 0.10358, 0.18794, 0.35826", \
"0.06198, 0.08541, 0.1183, 0.19232, 0.35826", \
"0.0929, 0.1223, 0.16144, 0.22673, 0.37039", \
"0.14433, 0.184, 0.2348, 0.31473, 0.44432" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1735, 0.24384, 0.3591, 0.5876, 1.0423", \
"0.19781, 0.26818, 0.3838, 0.6128, 1.0681", \
"0.24962, 0.31966, 0.4351, 0.6643, 1.1204", \
"0.35614, 0.42568, 0.5407, 0.7697, 1.2258", \
"0.55293, 0.6387, 0.755, 0.9831, 1.4388" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.14592, 0.23739, 0.3897, 0.6939, 1.3008", \
"0.1459, 0.23747, 0.3897, 0.6939, 1.301", \
"0.14587, 0.23742, 0.3897, 0.6939, 1.3008", \
"0.15961, 0.24089, 0.3898, 0.6938, 1.3016", \
"0.22312, 0.2871, 0.4099, 0.6941, 1.301" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05551, 0.0748, 0.10645, 0.16941, 0.29513", \
"0.06762, 0.08854, 0.12041, 0.18349, 0.30931", \
"0.08393, 0.11033, 0.14683, 0.21121, 0.33723", \
"0.10036, 0.1381, 0.18606, 0.26244, 0.3927", \
"0.10515, 0.16216, 0.23225, 0.33563, 0.49307" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.03497, 0.06017, 0.10281, 0.18787, 0.35825", \
"0.03977, 0.06282, 0.10345, 0.1878, 0.3583", \
"0.05239, 0.07533, 0.11186, 0.19089, 0.35816", \
"0.07717, 0.10262, 0.14044, 0.21196, 0.36638", \
"0.12066, 0.15263, 0.19655, 0.27223, 0.41318" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00906244, 0.00936342, 0.00960192, 0.00977436, 0.0098406", \
"0.00879262, 0.00903816, 0.00929844, 0.00953856, 0.0096984", \
"0.00860812, 0.00876852, 0.00897066, 0.009225, 0.00946818", \
"0.008519, 0.00859842, 0.00872082, 0.00890676, 0.0091431", \
"0.00854689, 0.00855162, 0.00858204, 0.00867438, 0.00883548" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00125894, -0.00113612, -0.0010668, -0.00102437, -0.0010006", \
"-0.0014442, -0.00126615, -0.00114991, -0.00107169, -0.00102607", \
"-0.00166361, -0.00145284, -0.00128584, -0.00115528, -0.00107317", \
"-0.00184484, -0.00166197, -0.00147042, -0.001288, -0.0011534", \
"-0.00189482, -0.00179712, -0.0016488, -0.00145416, -0.00127372" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0124175, 0.0125305, 0.012623, 0.0126754, 0.0126614", \
"0.0122211, 0.012339, 0.0124564, 0.0125509, 0.0125813", \
"0.0120658, 0.0121631, 0.0122686, 0.012386, 0.0124582", \
"0.0119768, 0.0120337, 0.0121095, 0.0122036, 0.0122954", \
"0.011981, 0.0119956, 0.0120199, 0.0120638, 0.0121172" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00118577, -0.0010958, -0.00104558, -0.00101426, -0.000996266", \
"-0.00134123, -0.00120066, -0.00111116, -0.00105126, -0.00101627", \
"-0.00154184, -0.00136108, -0.00122435, -0.00111972, -0.00105396", \
"-0.00173582, -0.00156208, -0.00139185, -0.00123547, -0.001123", \
"-0.0018569, -0.00173522, -0.00158204, -0.00139888, -0.00123515" );
        }
      }
    }
  }
}
