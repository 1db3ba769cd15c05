/* llsc__dlxz_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/ss.json, measured by char/characterise.py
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
library ("llsc__dlxz_1__ss") {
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
    cell_leakage_power : 0.00111349;
    leakage_power () {
      when : "!D&GATE&!TE&!IQ";
      value : 0.00121036;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&!TE&IQ";
      value : 0.0012077;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&GATE&TE&!IQ";
      value : 0.00179808;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&GATE&TE&IQ";
      value : 0.00179954;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&!IQ";
      value : 0.00062436;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&!TE&IQ";
      value : 0.000623088;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&!IQ";
      value : 0.000624411;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&!TE&IQ";
      value : 0.000623131;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&!IQ";
      value : 0.00121207;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!D&!GATE&TE&IQ";
      value : 0.00121351;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&!IQ";
      value : 0.00121212;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "D&!GATE&TE&IQ";
      value : 0.00121355;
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
      capacitance : 0.00222601;
      rise_capacitance : 0.00223652;
      fall_capacitance : 0.00221551;
      max_transition : 1.5;
      internal_power () {
        when : "!GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.0017645, -0.00177313, -0.00177689, -0.00177939, -0.00178165");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.00186306, 0.00188238, 0.0018887, 0.00189703, 0.00189952");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.289795, 0.346924, 0.546875", \
"0.305664, 0.362793, 0.55957", \
"0.518311, 0.569092, 0.730957" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "0.937256, 1.02295, 1.36572", \
"0.861084, 0.946777, 1.28638", \
"0.45166, 0.556396, 0.905518" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.281494, -0.335449, -0.5354", \
"-0.300537, -0.357666, -0.55127", \
"-0.513184, -0.563965, -0.72583" );
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.05, 0.2, 0.8");
          values ( "-0.932129, -1.01782, -1.35742", \
"-0.855957, -0.94165, -1.28442", \
"-0.446533, -0.55127, -0.900391" );
        }
      }
    }
    pin ("GATE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00625777;
      rise_capacitance : 0.00624059;
      fall_capacitance : 0.00627494;
      clock : true;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00301025, -0.00305403, -0.00313366, -0.00324206, -0.00338185");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0115409, 0.0113244, 0.0111531, 0.0110343, 0.0109566");
        }
      }
    }
    pin ("TE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00490723;
      rise_capacitance : 0.0048835;
      fall_capacitance : 0.00493096;
      max_transition : 1.5;
      internal_power () {
        related_pg_pin : "VPWR";
        rise_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("-0.00144664, -0.00151863, -0.00159856, -0.00173751, -0.00186949");
        }
        fall_power (energy_5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          values ("0.0075664, 0.00737064, 0.00723263, 0.00713709, 0.00706582");
        }
      }
    }
    pin ("Z") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "IQ";
      three_state : "!TE";
      max_capacitance : 0.00797098;
      timing () {
        related_pin : "D";
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.88549, 1.26001, 1.87334, 3.09038, 5.51714", \
"0.90478, 1.27924, 1.8926, 3.10971, 5.53651", \
"0.94115, 1.31533, 1.92867, 3.14598, 5.57301", \
"1.01253, 1.3864, 1.99968, 3.21732, 5.64484", \
"1.1377, 1.51119, 2.12436, 3.34234, 5.77052" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5927, 1.04966, 1.80748, 3.31985, 6.3488", \
"0.5927, 1.04967, 1.80747, 3.31984, 6.34875", \
"0.59271, 1.04965, 1.80748, 3.31984, 6.34883", \
"0.59273, 1.0496, 1.80746, 3.31983, 6.34873", \
"0.59273, 1.04959, 1.80745, 3.31983, 6.34881" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "1.36262, 1.44762, 1.5607, 1.7411, 2.0436", \
"1.38979, 1.47474, 1.5879, 1.7682, 2.0706", \
"1.44654, 1.53194, 1.6448, 1.8251, 2.1277", \
"1.55953, 1.64457, 1.7579, 1.9384, 2.2409", \
"1.78199, 1.8673, 1.9803, 2.1607, 2.4634" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.15641, 0.21949, 0.3112, 0.4751, 0.7964", \
"0.15647, 0.21945, 0.3113, 0.475, 0.7964", \
"0.15641, 0.2194, 0.3113, 0.4751, 0.7965", \
"0.15641, 0.2194, 0.3112, 0.475, 0.7965", \
"0.15634, 0.2194, 0.3113, 0.4751, 0.7965" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.8727, 1.2479, 1.8614, 3.0779, 5.5041", \
"0.8943, 1.2693, 1.883, 3.0998, 5.5261", \
"0.936, 1.3105, 1.9243, 3.1417, 5.5686", \
"1.0174, 1.3914, 2.0053, 3.2235, 5.6515", \
"1.1521, 1.5255, 2.139, 3.3576, 5.7865" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5926, 1.0496, 1.8076, 3.3199, 6.3488", \
"0.5926, 1.0496, 1.8075, 3.3198, 6.3488", \
"0.5927, 1.0495, 1.8075, 3.3199, 6.3488", \
"0.5927, 1.0494, 1.8075, 3.3199, 6.3487", \
"0.5926, 1.0494, 1.8075, 3.3199, 6.3488" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "1.3987, 1.4825, 1.5942, 1.7732, 2.0745", \
"1.4221, 1.5062, 1.6178, 1.7967, 2.0981", \
"1.4585, 1.5426, 1.6543, 1.8331, 2.1343", \
"1.528, 1.612, 1.7236, 1.9026, 2.2037", \
"1.6393, 1.7233, 1.8349, 2.0137, 2.3148" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.1562, 0.2193, 0.3111, 0.4749, 0.7966", \
"0.1561, 0.2192, 0.311, 0.4748, 0.7965", \
"0.156, 0.2193, 0.311, 0.4748, 0.7965", \
"0.156, 0.2193, 0.311, 0.4748, 0.7965", \
"0.156, 0.2193, 0.311, 0.4748, 0.7965" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.01192, 0.00399, 0.0015, -0.00176, -0.00809, -0.01367, -0.02445, -0.03487, -0.04536, -0.05588, -0.0663, -0.07673");
        }
        rise_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.04358, 0.04519, 0.05222, 0.06802, 0.09974, 0.13216, 0.19717, 0.26229, 0.32718, 0.39201, 0.45692, 0.52182");
        }
        cell_fall (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.33846, 0.34137, 0.34545, 0.35574, 0.38079, 0.40864, 0.46776, 0.52886, 0.59087, 0.65341, 0.71635, 0.77962");
        }
        fall_transition (delay_12) {
          index_1 ("0.05, 0.0625, 0.075, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8");
          values ("0.16422, 0.16409, 0.16397, 0.16377, 0.16343, 0.16312, 0.16243, 0.16152, 0.16019, 0.17365, 0.18094, 0.19019");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5834, 0.9641, 1.5808, 2.8, 5.2277", \
"0.6093, 0.9898, 1.6064, 2.8255, 5.2533", \
"0.6578, 1.0383, 1.6548, 2.8738, 5.3015", \
"0.7332, 1.1136, 1.7301, 2.9491, 5.3767", \
"0.842, 1.2226, 1.8392, 3.0583, 5.4859" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.5881, 1.0449, 1.8039, 3.3196, 6.349", \
"0.5879, 1.0447, 1.8037, 3.3195, 6.3489", \
"0.5879, 1.0446, 1.8036, 3.3193, 6.3487", \
"0.5878, 1.0447, 1.8036, 3.3193, 6.3486", \
"0.5706, 1.0448, 1.8035, 3.3192, 6.3486" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0732, 0.1149, 0.1843, 0.319, 0.5876", \
"0.0959, 0.1375, 0.2071, 0.3419, 0.6104", \
"0.1366, 0.1815, 0.2509, 0.3857, 0.6542", \
"0.1954, 0.2596, 0.3381, 0.4724, 0.7407", \
"0.2772, 0.3714, 0.4845, 0.6451, 0.9133" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0597, 0.1173, 0.2073, 0.3836, 0.7367", \
"0.0622, 0.1172, 0.2075, 0.3837, 0.7366", \
"0.0772, 0.1245, 0.2079, 0.3836, 0.7366", \
"0.1081, 0.1586, 0.228, 0.3858, 0.7364", \
"0.1584, 0.2253, 0.3025, 0.4328, 0.7444" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0154651, 0.0155395, 0.0156144, 0.0156846, 0.015744", \
"0.0154339, 0.0155077, 0.0155829, 0.0156539, 0.0157138", \
"0.0154022, 0.0154798, 0.0155486, 0.0156221, 0.0156843", \
"0.0153227, 0.0153888, 0.0154619, 0.0155373, 0.0156014", \
"0.0152042, 0.0152709, 0.0153355, 0.015413, 0.01548" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.020169, 0.0202341, 0.0203011, 0.0203646, 0.0204219", \
"0.0201136, 0.0201802, 0.0202467, 0.0203102, 0.0203675", \
"0.020053, 0.0201272, 0.0201859, 0.0202488, 0.0203053", \
"0.0200074, 0.0200714, 0.0201358, 0.0201973, 0.0202518", \
"0.0199662, 0.0200358, 0.0200922, 0.0201523, 0.0202054" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0137016, 0.0137886, 0.0138691, 0.0139403, 0.014", \
"0.0136552, 0.0137398, 0.0138211, 0.0138939, 0.0139542", \
"0.0135194, 0.0136038, 0.0136782, 0.013756, 0.0138205", \
"0.0132563, 0.0133256, 0.0134038, 0.0134859, 0.013555", \
"0.0129376, 0.0130046, 0.013072, 0.0131547, 0.0132282" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0152897, 0.0153518, 0.0154147, 0.0154749, 0.0155299", \
"0.0152296, 0.0152911, 0.015353, 0.0154125, 0.0154668", \
"0.0150175, 0.0150916, 0.0151406, 0.0151984, 0.0152507", \
"0.0147523, 0.014811, 0.0148664, 0.0149207, 0.0149681", \
"0.014441, 0.0145065, 0.0145557, 0.0146081, 0.0146521" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00282715, 0.00299416, 0.0030976, 0.00316496, 0.00318976", \
"0.00275379, 0.00292098, 0.00302464, 0.00309216, 0.00312496", \
"0.00266482, 0.00283214, 0.00293584, 0.00300352, 0.00303648", \
"0.00252856, 0.00269605, 0.00279984, 0.00286752, 0.0029", \
"0.0023939, 0.00256147, 0.00266528, 0.00273296, 0.00276448" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.000212082, -0.000235173, -0.000247424, -0.000253622, -0.000257421", \
"-0.000292166, -0.000316488, -0.000329403, -0.000337699, -0.000342528", \
"-0.000383267, -0.000407014, -0.000420163, -0.000425971, -0.000429856", \
"-0.000516115, -0.000542891, -0.000555989, -0.000563706, -0.000566472", \
"-0.00065139, -0.000677507, -0.000691178, -0.000698419, -0.000702613" );
        }
      }
    }
  }
}
