/* llsc__o21ai_1 at corner ss (ss, 1.6 V, -40 C).
   Written by char/liberty.py from build/char/llsc__o21ai_1/ss.json, measured by char/characterise.py
   with ngspice-45 : Circuit level simulation program on build/pex/llsc__o21ai_1.spice (sha256 of its sorted cards 7abc003c7f08b69d).
   Delays 50%-50%, transitions 20%-80%, internal energy in pJ (supply energy less C*VDD^2 on a rising
   output). cell_leakage_power: mean of the state leakages (VPWR and VPB current times VDD).
   max_capacitance: least load, over the pin's transition tables with a load axis and their input
   slews, at which the transition reaches the spec's max_transition (linear interpolation in the
   table, at most the largest load of the grid).
*/
library ("llsc__o21ai_1__ss") {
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
  cell ("llsc__o21ai_1") {
    area : 7.992;
    cell_leakage_power : 8.92775e-06;
    leakage_power () {
      when : "!A1&!A2&!B1";
      value : 2.57227e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&!A2&B1";
      value : 8.05218e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&!B1";
      value : 2.58306e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "!A1&A2&B1";
      value : 1.50949e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&!B1";
      value : 2.58158e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&!A2&B1";
      value : 1.89738e-05;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&!B1";
      value : 2.58779e-06;
      related_pg_pin : "VPWR";
    }
    leakage_power () {
      when : "A1&A2&B1";
      value : 1.89765e-05;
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
    pin ("A1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00261653;
      rise_capacitance : 0.00262529;
      fall_capacitance : 0.00260777;
      max_transition : 1.5;
    }
    pin ("A2") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00270899;
      rise_capacitance : 0.00271835;
      fall_capacitance : 0.00269963;
      max_transition : 1.5;
    }
    pin ("B1") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00282058;
      rise_capacitance : 0.00282154;
      fall_capacitance : 0.00281963;
      max_transition : 1.5;
    }
    pin ("Y") {
      direction : output;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      function : "!((A1 | A2) & B1)";
      max_capacitance : 0.0177564;
      timing () {
        related_pin : "A1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.41994, 0.59204, 0.87639, 1.44232, 2.57133", \
"0.44552, 0.6182, 0.90316, 1.4697, 2.59915", \
"0.50118, 0.67412, 0.95964, 1.52694, 2.65708", \
"0.61779, 0.79049, 1.07607, 1.64388, 2.77487", \
"0.85578, 1.02804, 1.31312, 1.88075, 3.01218" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.38585, 0.59878, 0.95217, 1.65825, 3.06806", \
"0.38587, 0.59845, 0.95193, 1.65819, 3.06795", \
"0.38581, 0.59872, 0.95195, 1.65799, 3.06918", \
"0.38586, 0.59865, 0.95208, 1.65833, 3.0677", \
"0.38588, 0.59875, 0.9521, 1.65841, 3.06776" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.12236, 0.16572, 0.23737, 0.38024, 0.66573", \
"0.14342, 0.18707, 0.25893, 0.40198, 0.68753", \
"0.18259, 0.22668, 0.2989, 0.44224, 0.72807", \
"0.25244, 0.30271, 0.37699, 0.52091, 0.80712", \
"0.36592, 0.43167, 0.5224, 0.67697, 0.96414" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.08894, 0.14488, 0.23797, 0.42409, 0.79621", \
"0.08894, 0.14484, 0.23791, 0.42417, 0.79612", \
"0.09152, 0.14548, 0.23798, 0.42419, 0.7963", \
"0.10872, 0.15783, 0.24373, 0.42453, 0.79635", \
"0.14855, 0.20015, 0.28055, 0.44414, 0.79936" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.47132, 0.64323, 0.92741, 1.49325, 2.62218", \
"0.50054, 0.6729, 0.95761, 1.52391, 2.65321", \
"0.56146, 0.73401, 1.01913, 1.58606, 2.71592", \
"0.68262, 0.8549, 1.14004, 1.70735, 2.8379", \
"0.91575, 1.0877, 1.37247, 1.93963, 3.07052" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.38593, 0.59864, 0.95235, 1.65826, 3.06868", \
"0.38599, 0.59879, 0.95206, 1.65823, 3.06885", \
"0.38598, 0.59872, 0.95204, 1.65838, 3.06803", \
"0.38593, 0.59865, 0.95229, 1.65843, 3.06867", \
"0.38598, 0.59863, 0.95232, 1.65815, 3.06877" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.13537, 0.1777, 0.24693, 0.38403, 0.6569", \
"0.15656, 0.19894, 0.26821, 0.40533, 0.67823", \
"0.19699, 0.23945, 0.30883, 0.44605, 0.71901", \
"0.27262, 0.31879, 0.389, 0.52661, 0.79983", \
"0.39752, 0.45667, 0.54071, 0.68645, 0.96084" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09572, 0.14846, 0.23657, 0.41323, 0.76717", \
"0.09562, 0.14842, 0.23652, 0.41322, 0.76714", \
"0.09652, 0.14835, 0.23648, 0.41322, 0.76702", \
"0.11032, 0.15775, 0.24065, 0.41337, 0.76729", \
"0.14626, 0.19669, 0.27409, 0.43138, 0.76974" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.18202, 0.2636, 0.39764, 0.664, 1.19534", \
"0.21119, 0.29317, 0.4278, 0.69472, 1.22665", \
"0.27216, 0.35395, 0.48885, 0.75645, 1.28907", \
"0.39729, 0.47846, 0.6131, 0.88094, 1.41421", \
"0.64917, 0.73091, 0.86479, 1.13213, 1.66554" );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.16683, 0.26974, 0.4414, 0.78436, 1.46999", \
"0.16676, 0.26974, 0.44138, 0.78426, 1.47009", \
"0.16683, 0.26979, 0.4414, 0.7843, 1.47008", \
"0.16836, 0.26977, 0.44141, 0.78434, 1.47027", \
"0.19998, 0.28233, 0.44173, 0.78435, 1.46998" );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.121, 0.16362, 0.23306, 0.37031, 0.64329", \
"0.14282, 0.18559, 0.25517, 0.39254, 0.66559", \
"0.18715, 0.22979, 0.29949, 0.43703, 0.71022", \
"0.27046, 0.31915, 0.38874, 0.52628, 0.79961", \
"0.39506, 0.4655, 0.55919, 0.70593, 0.97889" );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.09573, 0.14846, 0.23652, 0.41325, 0.76714", \
"0.09548, 0.14839, 0.23648, 0.41325, 0.76719", \
"0.09711, 0.14788, 0.23642, 0.41319, 0.76694", \
"0.12316, 0.16541, 0.24291, 0.41294, 0.76709", \
"0.17739, 0.22951, 0.29986, 0.44191, 0.76916" );
        }
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00994563, 0.00996464, 0.00997392, 0.00997616, 0.00995664", \
"0.00986973, 0.00990256, 0.00992784, 0.0099424, 0.00993824", \
"0.00978381, 0.00982336, 0.00986048, 0.00989024, 0.009908", \
"0.00970781, 0.00974144, 0.00977984, 0.0098256, 0.00985232", \
"0.00964971, 0.00967424, 0.00970384, 0.00974464, 0.00978192" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.000938557, 0.000975134, 0.000997846, 0.00101355, 0.00102237", \
"0.00090124, 0.000963789, 0.00100626, 0.00103631, 0.00105451", \
"0.000804978, 0.000905678, 0.000977722, 0.00103216, 0.00106617", \
"0.000645594, 0.000781597, 0.000894016, 0.000986098, 0.00104782", \
"0.000456058, 0.000598838, 0.000743962, 0.000884202, 0.000989866" );
        }
      }
      internal_power () {
        related_pin : "A2";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.0117005, 0.011716, 0.0117237, 0.0117218, 0.0117011", \
"0.0116379, 0.0116643, 0.0116837, 0.0116934, 0.0116866", \
"0.0115677, 0.011599, 0.0116282, 0.0116523, 0.0116587", \
"0.0115093, 0.0115346, 0.0115646, 0.0115973, 0.0116158", \
"0.011465, 0.0114826, 0.0115045, 0.0115344, 0.011561" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00185669, 0.00185938, 0.00186102, 0.00186198, 0.00186197", \
"0.00179962, 0.00180666, 0.00181173, 0.00181538, 0.00181726", \
"0.00172894, 0.00174725, 0.00176181, 0.00177291, 0.00177974", \
"0.00163384, 0.00166854, 0.00170115, 0.00172784, 0.00174634", \
"0.00151495, 0.00156498, 0.00161515, 0.0016657, 0.00170531" );
        }
      }
      internal_power () {
        related_pin : "B1";
        related_pg_pin : "VPWR";
        rise_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00941718, 0.0095064, 0.00956304, 0.00958784, 0.0095704", \
"0.00928882, 0.00939744, 0.00948384, 0.00954016, 0.00954448", \
"0.00915699, 0.0092568, 0.0093608, 0.00945072, 0.00948976", \
"0.00905517, 0.00912656, 0.00921632, 0.00931888, 0.00939808", \
"0.00898786, 0.00902992, 0.00908672, 0.009168, 0.00925488" );
        }
        fall_power (energy_5x5) {
          index_1 ("0.05, 0.1, 0.2, 0.4, 0.8");
          index_2 ("0.002, 0.005, 0.01, 0.02, 0.04");
          values ( "0.00188066, 0.00191123, 0.00193296, 0.00194853, 0.00195824", \
"0.00181805, 0.00186368, 0.00190002, 0.00192859, 0.00194728", \
"0.00171906, 0.00178301, 0.00184016, 0.00189026, 0.00192466", \
"0.00158059, 0.00165995, 0.00174106, 0.00182085, 0.00188248", \
"0.0014182, 0.00150058, 0.00159589, 0.00170742, 0.00180618" );
        }
      }
    }
  }
}
