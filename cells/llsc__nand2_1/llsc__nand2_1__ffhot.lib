/* llsc__nand2_1 at corner ffhot (ff, 1.95 V, 125 C).
   Written by char/liberty.py from build/char/llsc__nand2_1/ffhot.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__nand2_1.spice (sha256 of its sorted cards 34a037b292828e70).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__nand2_1__ffhot") {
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
    cell_leakage_power : 0.0292831;
    leakage_power () {
      when : "!A&!B";
      value : 0.0216171;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A&B";
      value : 0.0354988;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&!B";
      value : 0.0435696;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A&B";
      value : 0.016447;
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
      capacitance : 0.00336779;
      rise_capacitance : 0.00336939;
      fall_capacitance : 0.00336618;
      max_transition : 1.5;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00322439;
      rise_capacitance : 0.00322967;
      fall_capacitance : 0.00321911;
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
          values ( "0.06633, 0.09421, 0.1395, 0.22881, 0.40616", \
"0.08699, 0.1145, 0.15983, 0.2493, 0.42702", \
"0.1202, 0.15589, 0.20172, 0.2911, 0.46881", \
"0.16852, 0.21869, 0.28181, 0.37631, 0.55363", \
"0.24405, 0.31172, 0.39968, 0.5326, 0.72561" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05162, 0.0901, 0.15408, 0.28229, 0.53819", \
"0.0577, 0.09125, 0.15412, 0.28206, 0.53833", \
"0.08034, 0.10753, 0.16038, 0.28219, 0.53862", \
"0.1118, 0.14999, 0.19742, 0.29973, 0.53894", \
"0.15929, 0.21079, 0.27767, 0.37789, 0.57941" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06385, 0.09279, 0.13968, 0.23212, 0.41591", \
"0.0769, 0.10613, 0.15314, 0.2459, 0.42992", \
"0.09225, 0.13127, 0.18165, 0.27425, 0.45842", \
"0.1048, 0.15791, 0.22709, 0.33312, 0.51663", \
"0.10879, 0.17881, 0.27185, 0.41729, 0.63541" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05208, 0.09097, 0.15581, 0.2853, 0.54441", \
"0.05933, 0.09318, 0.15556, 0.28538, 0.54427", \
"0.08, 0.11264, 0.16601, 0.28617, 0.54432", \
"0.11092, 0.15281, 0.21002, 0.31344, 0.54849", \
"0.15985, 0.21363, 0.28599, 0.40325, 0.60984" );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.07404, 0.10149, 0.14639, 0.23531, 0.41248", \
"0.09485, 0.12216, 0.16709, 0.25614, 0.43343", \
"0.13238, 0.16471, 0.20946, 0.29835, 0.47562", \
"0.18702, 0.23252, 0.29191, 0.38417, 0.56089", \
"0.27196, 0.3332, 0.41588, 0.5437, 0.73362" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06041, 0.09882, 0.16279, 0.29091, 0.54713", \
"0.06458, 0.09944, 0.16282, 0.29087, 0.54689", \
"0.08541, 0.11355, 0.168, 0.29089, 0.54697", \
"0.11897, 0.15552, 0.20317, 0.30708, 0.54715", \
"0.16687, 0.21749, 0.283, 0.38315, 0.58642" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.06636, 0.09529, 0.14213, 0.23451, 0.4182", \
"0.07403, 0.10376, 0.1509, 0.24368, 0.42771", \
"0.08352, 0.11868, 0.16918, 0.26229, 0.44682", \
"0.09053, 0.1358, 0.19679, 0.29962, 0.48518", \
"0.08541, 0.14618, 0.22602, 0.35267, 0.56048" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.05226, 0.09095, 0.15575, 0.28495, 0.54425", \
"0.05696, 0.09289, 0.1557, 0.28537, 0.54421", \
"0.07181, 0.10539, 0.16283, 0.28675, 0.54439", \
"0.09888, 0.13529, 0.19175, 0.30392, 0.54832", \
"0.14515, 0.18778, 0.2504, 0.36469, 0.58589" );
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0116862, 0.0119687, 0.0121733, 0.0122969, 0.0123061", \
"0.0115299, 0.011739, 0.0119607, 0.0121393, 0.0122066", \
"0.0117229, 0.0117402, 0.0118326, 0.0119872, 0.0120799", \
"0.0126122, 0.0123903, 0.0122082, 0.0120968, 0.012058", \
"0.0149506, 0.014376, 0.0138314, 0.0132222, 0.0126729" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00214757, -0.00185098, -0.0016323, -0.00147102, -0.00137165", \
"-0.00240082, -0.00212146, -0.00185831, -0.00162582, -0.00146376", \
"-0.00236484, -0.00223125, -0.00202999, -0.00178749, -0.00157896", \
"-0.00161284, -0.00175509, -0.00179877, -0.00173322, -0.00159722", \
"0.000639641, 0.000111874, -0.000368917, -0.00079597, -0.00106535" );
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0142999, 0.0144228, 0.0145006, 0.0145273, 0.0144727", \
"0.0141905, 0.0142882, 0.0143797, 0.0144372, 0.014422", \
"0.0143787, 0.0143526, 0.0143618, 0.0143859, 0.0143647", \
"0.0152759, 0.0150345, 0.0148093, 0.0146215, 0.0144594", \
"0.0176851, 0.0171169, 0.0165257, 0.0158449, 0.0152131" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "-0.00210604, -0.00180945, -0.00160005, -0.00145127, -0.00136118", \
"-0.00242765, -0.00211903, -0.00184417, -0.00161185, -0.00145438", \
"-0.00251848, -0.00231695, -0.00207363, -0.00180307, -0.00158218", \
"-0.00195938, -0.0020063, -0.00196071, -0.00182191, -0.00163935", \
"0.000122102, -0.000332502, -0.000720708, -0.00102561, -0.00119259" );
        }
      }
    }
  }
}
