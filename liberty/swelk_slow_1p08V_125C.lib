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
      capacitance : 0.00314306;
      rise_capacitance : 0.00319212;
      fall_capacitance : 0.00309399;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.201377;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157074, 0.026179, 0.0434974, 0.0724957, 0.120826, 0.201377");
          values ( \
            "0.0315807, 0.0973232, 0.14285, 0.217923, 0.343456, 0.552565, 0.901014", \
            "0.0620963, 0.131813, 0.177657, 0.253038, 0.378828, 0.588131, 0.936694", \
            "0.0810882, 0.166789, 0.212595, 0.28804, 0.413941, 0.623345, 0.972006", \
            "0.106315, 0.232413, 0.283472, 0.358828, 0.48473, 0.694213, 1.04297", \
            "0.137411, 0.326449, 0.403726, 0.499526, 0.627328, 0.83672, 1.18546", \
            "0.173264, 0.451086, 0.568876, 0.715156, 0.896627, 1.12248, 1.47102", \
            "0.210609, 0.606983, 0.783075, 1.00568, 1.28388, 1.62503, 2.04223" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157074, 0.026179, 0.0434974, 0.0724957, 0.120826, 0.201377");
          values ( \
            "0.0217094, 0.11267, 0.177517, 0.284818, 0.464479, 0.763923, 1.263", \
            "0.0357448, 0.112674, 0.177513, 0.284819, 0.464478, 0.763923, 1.263", \
            "0.052609, 0.119347, 0.178465, 0.28482, 0.464475, 0.763922, 1.263", \
            "0.0802777, 0.15183, 0.198598, 0.290858, 0.464478, 0.763918, 1.263", \
            "0.123346, 0.229635, 0.273523, 0.343145, 0.48752, 0.765405, 1.263", \
            "0.190386, 0.354573, 0.419456, 0.500808, 0.612595, 0.835438, 1.27707", \
            "0.299085, 0.547401, 0.649147, 0.773051, 0.926344, 1.1208, 1.46144" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157074, 0.026179, 0.0434974, 0.0724957, 0.120826, 0.201377");
          values ( \
            "0.0292876, 0.0852392, 0.123966, 0.187837, 0.294664, 0.472623, 0.769175", \
            "0.0597806, 0.120814, 0.159843, 0.223982, 0.331013, 0.509115, 0.80576", \
            "0.0794995, 0.156789, 0.195774, 0.259965, 0.367081, 0.545266, 0.841973", \
            "0.107017, 0.222086, 0.268572, 0.33275, 0.439799, 0.618002, 0.914756", \
            "0.143491, 0.317011, 0.387544, 0.474839, 0.586534, 0.764368, 1.06095", \
            "0.190382, 0.448242, 0.556195, 0.68989, 0.855421, 1.05879, 1.35433", \
            "0.249715, 0.622879, 0.785752, 0.990355, 1.24501, 1.55648, 1.9366" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157074, 0.026179, 0.0434974, 0.0724957, 0.120826, 0.201377");
          values ( \
            "0.0172501, 0.0898644, 0.141669, 0.22734, 0.370808, 0.609924, 1.00847", \
            "0.0306757, 0.0899658, 0.141661, 0.227332, 0.370803, 0.609928, 1.00846", \
            "0.0464829, 0.0978793, 0.143465, 0.227334, 0.370804, 0.609927, 1.00847", \
            "0.0729949, 0.131899, 0.165715, 0.235849, 0.370959, 0.609927, 1.00846", \
            "0.115462, 0.205438, 0.241309, 0.292066, 0.399738, 0.614131, 1.00847", \
            "0.182573, 0.325027, 0.379291, 0.446297, 0.532318, 0.694327, 1.03142", \
            "0.291624, 0.51417, 0.600987, 0.705162, 0.832228, 0.990365, 1.23389" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157074, 0.026179, 0.0434974, 0.0724957, 0.120826, 0.201377");
          values ( \
            "0.00188901, 0.00219669, 0.00222598, 0.00224858, 0.00226401, 0.00227266, 0.00227746", \
            "0.00168992, 0.00198125, 0.0020664, 0.00213775, 0.00219106, 0.00222787, 0.00225185", \
            "0.0017062, 0.00188784, 0.00197339, 0.0020588, 0.0021324, 0.00218762, 0.00222604", \
            "0.00183296, 0.00184809, 0.0019004, 0.0019732, 0.00205348, 0.00212602, 0.00218224", \
            "0.00220477, 0.00197528, 0.0019556, 0.00196567, 0.00200678, 0.00206743, 0.00213001", \
            "0.00311278, 0.00249418, 0.00235165, 0.00223432, 0.00215622, 0.00212592, 0.00213598", \
            "0.00516694, 0.00391384, 0.00355685, 0.00320761, 0.00288829, 0.00262764, 0.00244451" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157074, 0.026179, 0.0434974, 0.0724957, 0.120826, 0.201377");
          values ( \
            "0.00184312, 0.00216263, 0.00218709, 0.00219807, 0.00221149, 0.00221913, 0.00222348", \
            "0.0016021, 0.00194794, 0.00203373, 0.00210034, 0.00214943, 0.00218232, 0.00220297", \
            "0.00160131, 0.0018414, 0.00193783, 0.00202599, 0.0020965, 0.00214726, 0.00218085", \
            "0.00172874, 0.00178193, 0.00185255, 0.00193848, 0.00202305, 0.00209285, 0.00214379", \
            "0.00211699, 0.00190247, 0.00189505, 0.00192133, 0.00197636, 0.00204192, 0.00210212", \
            "0.00305808, 0.00245229, 0.00230947, 0.00219637, 0.00212837, 0.00210914, 0.00212325", \
            "0.00515643, 0.00396357, 0.00359997, 0.00323939, 0.00291007, 0.00264563, 0.00246313" \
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
