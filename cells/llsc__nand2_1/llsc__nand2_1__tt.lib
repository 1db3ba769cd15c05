/* llsc__nand2_1 at corner tt (tt, 1.8 V, 27 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/tt.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 34a037b292828e70).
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
    cell_leakage_power : 2.71131e-05;
    leakage_power () {
      when : "!A&!B";
      value : 3.31454e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 9.70787e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 1.45025e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 8.09275e-05;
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
      capacitance : 0.00314146;
      rise_capacitance : 0.00314301;
      fall_capacitance : 0.00313992;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00299416;
      rise_capacitance : 0.00300366;
      fall_capacitance : 0.00298467;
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
          values ( "0.08965, 0.12908, 0.19303, 0.31943, 0.5711", \
"0.11445, 0.15384, 0.21816, 0.34509, 0.59686", \
"0.16602, 0.20501, 0.26925, 0.39651, 0.64899", \
"0.25292, 0.30687, 0.37332, 0.50032, 0.7535", \
"0.39048, 0.47303, 0.57109, 0.71019, 0.96302" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.068, 0.11923, 0.20453, 0.3751, 0.71638", \
"0.06799, 0.11925, 0.2046, 0.37533, 0.71629", \
"0.079, 0.12195, 0.20459, 0.37512, 0.71641", \
"0.11623, 0.1502, 0.21658, 0.37521, 0.71648", \
"0.17803, 0.2242, 0.28235, 0.40731, 0.71908" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07299, 0.10536, 0.15793, 0.26199, 0.46923", \
"0.08962, 0.12219, 0.17514, 0.27955, 0.48706", \
"0.11685, 0.15672, 0.21025, 0.31495, 0.52286", \
"0.14822, 0.20538, 0.27713, 0.38674, 0.59471", \
"0.17649, 0.25992, 0.36373, 0.51609, 0.7399" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05656, 0.09854, 0.1685, 0.30847, 0.5877", \
"0.06009, 0.09893, 0.16842, 0.30843, 0.58836", \
"0.08002, 0.11218, 0.17286, 0.30843, 0.58826", \
"0.11518, 0.15436, 0.20829, 0.32314, 0.58796", \
"0.17308, 0.22488, 0.29272, 0.40161, 0.62569" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.10109, 0.13984, 0.20336, 0.32943, 0.58076", \
"0.1264, 0.16528, 0.22902, 0.35532, 0.60685", \
"0.17835, 0.21707, 0.28085, 0.40736, 0.65911", \
"0.2731, 0.3213, 0.38561, 0.51203, 0.76394", \
"0.42276, 0.49637, 0.58769, 0.72268, 0.9743" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0783, 0.12953, 0.21494, 0.38569, 0.72716", \
"0.07827, 0.12949, 0.21497, 0.38557, 0.72691", \
"0.08535, 0.13095, 0.215, 0.38566, 0.72686", \
"0.1197, 0.15496, 0.2246, 0.38575, 0.72699", \
"0.182, 0.22731, 0.28528, 0.41543, 0.729" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07832, 0.11046, 0.16289, 0.2668, 0.47399", \
"0.09162, 0.12412, 0.17694, 0.28121, 0.48868", \
"0.11381, 0.15086, 0.20491, 0.30968, 0.51755", \
"0.14372, 0.1918, 0.25643, 0.3665, 0.57511", \
"0.17356, 0.24334, 0.33089, 0.46646, 0.68976" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0566, 0.09854, 0.16855, 0.30842, 0.5883", \
"0.05865, 0.0989, 0.16849, 0.30843, 0.58824", \
"0.07055, 0.10673, 0.17163, 0.30828, 0.58791", \
"0.0966, 0.13432, 0.19323, 0.31825, 0.58853", \
"0.14469, 0.18858, 0.25157, 0.3688, 0.61307" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00948202, 0.00969444, 0.0098325, 0.00991116, 0.00991854", \
"0.00924962, 0.00946548, 0.00964998, 0.00979002, 0.00984618", \
"0.00906802, 0.00922806, 0.00941166, 0.00960264, 0.0097209", \
"0.00898798, 0.00906606, 0.00918162, 0.00935604, 0.00953172", \
"0.00901804, 0.00904032, 0.00906714, 0.0091395, 0.00928728" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.0012622, -0.00106585, -0.000943061, -0.000861959, -0.00081549", \
"-0.00153833, -0.00128699, -0.00109712, -0.000954799, -0.000866299", \
"-0.00181402, -0.00156752, -0.00132833, -0.00111196, -0.000959731", \
"-0.00199651, -0.00182435, -0.00160405, -0.00134201, -0.00111502", \
"-0.00201762, -0.00194479, -0.0018146, -0.00159553, -0.00133325" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0115618, 0.0116356, 0.0116762, 0.0116782, 0.011621", \
"0.0114058, 0.0114993, 0.0115681, 0.0116078, 0.0115801", \
"0.011269, 0.0113499, 0.0114314, 0.0114977, 0.011506", \
"0.0111974, 0.0112365, 0.01129, 0.0113494, 0.0113908", \
"0.0112207, 0.0112311, 0.0112199, 0.0112374, 0.0112432" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00118213, -0.00101903, -0.000917132, -0.000849677, -0.000810248", \
"-0.0014354, -0.00121396, -0.00105104, -0.000929642, -0.000854037", \
"-0.00170455, -0.00147416, -0.00125908, -0.00106893, -0.000936319", \
"-0.001921, -0.00173792, -0.00152444, -0.00128254, -0.00107747", \
"-0.00203324, -0.00192049, -0.00176615, -0.00154038, -0.00128773" );
        }
      }
    }
  }
}
