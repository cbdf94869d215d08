library (swelk_slow_1p08V_125C) {
  comment : "Swelk, corner slow: mos_ss, 1.08 V, 125 C, interconnect kit_typical. Written by scripts/liberty/characterize.tcl from ngspice runs of the extracted netlists.";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_fanout_load : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (swelk_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : swelk_slow_1p08V_125C;
  lu_table_template (swelk_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (swelk_power_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (swinv_1) {
    area : 9.6768;
    cell_leakage_power : 304.162;
    leakage_power () {
      value : 132.955;
      when : "!A&Y";
    }
    leakage_power () {
      value : 475.369;
      when : "A&!Y";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00474946;
      rise_capacitance : 0.00474636;
      fall_capacitance : 0.00475256;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.200931;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156726, 0.026121, 0.0434011, 0.0723352, 0.120559, 0.200931");
          values ( \
            "0.0338003, 0.0991865, 0.144611, 0.219508, 0.34476, 0.553406, 0.901081", \
            "0.0652991, 0.133685, 0.179422, 0.254628, 0.380133, 0.588952, 0.93676", \
            "0.085778, 0.168662, 0.214363, 0.289631, 0.415246, 0.624187, 0.972072", \
            "0.113272, 0.234799, 0.28523, 0.360415, 0.486034, 0.695054, 1.04304", \
            "0.147485, 0.330076, 0.406311, 0.501281, 0.628642, 0.837563, 1.18553", \
            "0.187454, 0.456595, 0.572832, 0.717827, 0.898257, 1.12332, 1.47108", \
            "0.230138, 0.615116, 0.789049, 1.00977, 1.28638, 1.62621, 2.0423" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156726, 0.026121, 0.0434011, 0.0723352, 0.120559, 0.200931");
          values ( \
            "0.0244547, 0.115306, 0.180021, 0.287071, 0.46634, 0.765121, 1.26309", \
            "0.0372891, 0.115303, 0.180023, 0.28707, 0.466342, 0.76512, 1.26309", \
            "0.0552144, 0.121581, 0.180856, 0.287065, 0.466342, 0.76512, 1.26309", \
            "0.084145, 0.153538, 0.20055, 0.292924, 0.466341, 0.765123, 1.26309", \
            "0.129317, 0.231648, 0.275012, 0.344776, 0.489138, 0.766572, 1.26309", \
            "0.199395, 0.357627, 0.421639, 0.502326, 0.613818, 0.836422, 1.27715", \
            "0.31194, 0.552203, 0.652526, 0.775306, 0.927728, 1.12151, 1.46151" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156726, 0.026121, 0.0434011, 0.0723352, 0.120559, 0.200931");
          values ( \
            "0.0312058, 0.0868178, 0.125458, 0.189184, 0.295773, 0.473339, 0.769232", \
            "0.0627492, 0.122405, 0.161341, 0.225332, 0.332122, 0.509832, 0.805817", \
            "0.0837771, 0.158381, 0.197268, 0.261315, 0.368191, 0.545982, 0.84203", \
            "0.113373, 0.224262, 0.270128, 0.3341, 0.440908, 0.618719, 0.914813", \
            "0.152818, 0.320322, 0.389905, 0.476437, 0.587642, 0.765084, 1.06101", \
            "0.203749, 0.453294, 0.559819, 0.692328, 0.856904, 1.0595, 1.35439", \
            "0.268392, 0.630428, 0.79126, 0.994107, 1.24729, 1.55756, 1.93667" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156726, 0.026121, 0.0434011, 0.0723352, 0.120559, 0.200931");
          values ( \
            "0.0195441, 0.0919735, 0.143642, 0.229134, 0.372285, 0.610886, 1.00854", \
            "0.032133, 0.0919888, 0.143654, 0.229142, 0.372291, 0.610886, 1.00854", \
            "0.0486679, 0.0996051, 0.145352, 0.229144, 0.372294, 0.610881, 1.00854", \
            "0.0763247, 0.133043, 0.167186, 0.237444, 0.372426, 0.610886, 1.00854", \
            "0.120695, 0.207119, 0.24253, 0.293233, 0.400964, 0.615038, 1.00854", \
            "0.190755, 0.327595, 0.381105, 0.447529, 0.533157, 0.695063, 1.03149", \
            "0.303743, 0.518304, 0.603842, 0.707041, 0.833365, 0.99092, 1.23394" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156726, 0.026121, 0.0434011, 0.0723352, 0.120559, 0.200931");
          values ( \
            "0.00225486, 0.00253841, 0.0025527, 0.00257248, 0.00260367, 0.00259615, 0.00259547", \
            "0.00203265, 0.00231454, 0.00239358, 0.00246378, 0.00252, 0.00255351, 0.00257602", \
            "0.00203769, 0.00221849, 0.0023004, 0.00238696, 0.00245863, 0.00251396, 0.0025512", \
            "0.00215208, 0.00217494, 0.00222798, 0.00230091, 0.00237908, 0.00245244, 0.00250831", \
            "0.00250846, 0.00229923, 0.00228158, 0.00229171, 0.00233268, 0.00239325, 0.00245542", \
            "0.00339162, 0.00281203, 0.00267318, 0.00255842, 0.00248138, 0.00245197, 0.00246173", \
            "0.00541007, 0.00422088, 0.0038718, 0.00352773, 0.00321141, 0.00295274, 0.00277006" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156726, 0.026121, 0.0434011, 0.0723352, 0.120559, 0.200931");
          values ( \
            "0.00208789, 0.00234723, 0.0023759, 0.00242385, 0.00240608, 0.00244156, 0.00242217", \
            "0.00182598, 0.00215981, 0.00224383, 0.00231569, 0.00235845, 0.00239627, 0.00241258", \
            "0.00181961, 0.00205727, 0.00215414, 0.0022405, 0.00230711, 0.00236006, 0.0023934", \
            "0.00193471, 0.00199626, 0.00206758, 0.00215097, 0.0022347, 0.0023041, 0.00235637", \
            "0.00230838, 0.00211364, 0.00210751, 0.00213348, 0.00218907, 0.00225408, 0.00231392", \
            "0.00322616, 0.00265606, 0.00251766, 0.00240692, 0.00233973, 0.00232118, 0.00233541", \
            "0.00529411, 0.00415682, 0.00380097, 0.00344547, 0.00311946, 0.0028571, 0.00267521" \
          );
        }
      }
    }
  }
  cell (swtap) {
    area : 4.8384;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (swfill_1) {
    area : 2.4192;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (swfill_2) {
    area : 4.8384;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (swfill_4) {
    area : 9.6768;
    cell_leakage_power : 0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
}
