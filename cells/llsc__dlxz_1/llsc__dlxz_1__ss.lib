/* llsc__dlxz_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__dlxz_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__dlxz_1.spice (sha256 83e49e684fcd3086).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   three_state_disable: output held at VDD/2, time for its current to fall to 10% of its enabled
   value (transition: from 90% to 10%). Setup/hold: bisection, Z beyond the spec's swing fraction.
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
      value : 0.00062441;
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
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00169356, -0.00170593, -0.00171051");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.00191974, 0.00194534, 0.001956");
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
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00301025, -0.00313366, -0.00338062");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.0115408, 0.0111531, 0.0109566");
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
        rise_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("-0.00144664, -0.00159856, -0.00186905");
        }
        fall_power (energy_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.00756628, 0.00723262, 0.00706582");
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
          values ( "0.88549, 1.87334, 5.51714", \
"0.94115, 1.92867, 5.57301", \
"1.1377, 2.12436, 5.77052" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.5927, 1.80748, 6.3488", \
"0.59271, 1.80748, 6.34883", \
"0.59273, 1.80745, 6.34881" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.3692, 1.5644, 2.0436", \
"1.4534, 1.6486, 2.1277", \
"1.789, 1.9842, 2.4634" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1557, 0.311, 0.7964", \
"0.1558, 0.3111, 0.7965", \
"0.1558, 0.311, 0.7965" );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.87228, 1.86093, 5.50364", \
"0.93543, 1.92374, 5.56806", \
"1.15144, 2.13837, 5.78584" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.59263, 1.80755, 6.34881", \
"0.59266, 1.80755, 6.34878", \
"0.59268, 1.80751, 6.34879" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "1.3985, 1.5937, 2.0728", \
"1.4584, 1.6537, 2.1329", \
"1.6391, 1.8343, 2.3135" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1559, 0.311, 0.7965", \
"0.1559, 0.311, 0.7965", \
"0.1558, 0.3109, 0.7965" );
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_disable;
        timing_sense : negative_unate;
        cell_rise (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.01192, -0.01367, -0.07673");
        }
        rise_transition (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.04358, 0.13216, 0.52182");
        }
        cell_fall (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.33846, 0.40864, 0.77962");
        }
        fall_transition (delay_3) {
          index_1 ("0.05, 0.2, 0.8");
          values ("0.16422, 0.16312, 0.19019");
        }
      }
      timing () {
        related_pin : "TE";
        timing_type : three_state_enable;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.58448, 1.58204, 5.22917", \
"0.65772, 1.65481, 5.30162", \
"0.84088, 1.8381, 5.4849" );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.58907, 1.80413, 6.34921", \
"0.58825, 1.80375, 6.34885", \
"0.57051, 1.80365, 6.34867" );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.3571, 0.553, 1.0326", \
"0.2448, 0.4374, 0.9142", \
"0.2867, 0.4965, 0.9306" );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.1613, 0.3149, 0.7982", \
"0.1526, 0.3102, 0.7964", \
"0.1611, 0.3053, 0.7515" );
        }
      }
      internal_power () {
        related_pin : "D";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.015585, 0.0156886, 0.015744", \
"0.015524, 0.0156237, 0.0156843", \
"0.0153117, 0.0154016, 0.01548" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0203192, 0.0203832, 0.0204219", \
"0.0202014, 0.0202658, 0.0203053", \
"0.0200984, 0.0201634, 0.0202054" );
        }
      }
      internal_power () {
        related_pin : "GATE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0138338, 0.0139472, 0.0139906", \
"0.0136491, 0.0137582, 0.0138187", \
"0.0130664, 0.0131602, 0.0132526" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0153934, 0.0154549, 0.0154939", \
"0.015122, 0.0151852, 0.0152242", \
"0.0145408, 0.0146043, 0.0146425" );
        }
      }
      internal_power () {
        related_pin : "TE";
        related_pg_pin : "VPWR";
        rise_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.00405493, 0.00432528, 0.00441728", \
"0.00389909, 0.00416992, 0.00427056", \
"0.0036539, 0.00392528, 0.00402448" );
        }
        fall_power (energy_3x3) {
          index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.002, 0.01, 0.04");
          values ( "0.0101035, 0.0100608, 0.0100481", \
"0.00994618, 0.0099052, 0.00989306", \
"0.00969848, 0.00965747, 0.0096452" );
        }
      }
    }
  }
}
