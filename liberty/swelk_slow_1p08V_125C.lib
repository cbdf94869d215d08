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
      capacitance : 0.00313918;
      rise_capacitance : 0.00318967;
      fall_capacitance : 0.00308869;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.201378;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157075, 0.0261791, 0.0434976, 0.0724961, 0.120827, 0.201378");
          values ( \
            "0.031574, 0.0973175, 0.142846, 0.217918, 0.343452, 0.552563, 0.901013", \
            "0.0620862, 0.131807, 0.177651, 0.253033, 0.378823, 0.588113, 0.936692", \
            "0.0810731, 0.166784, 0.212589, 0.288035, 0.413936, 0.623343, 0.972004", \
            "0.106293, 0.232406, 0.283466, 0.358823, 0.484726, 0.694211, 1.04297", \
            "0.137379, 0.326438, 0.403718, 0.49952, 0.627343, 0.836718, 1.18546", \
            "0.173219, 0.451078, 0.568863, 0.715147, 0.896622, 1.12248, 1.47101", \
            "0.210547, 0.606958, 0.783055, 1.00566, 1.28387, 1.62503, 2.04223" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157075, 0.0261791, 0.0434976, 0.0724961, 0.120827, 0.201378");
          values ( \
            "0.0216995, 0.112662, 0.177509, 0.284811, 0.464473, 0.76392, 1.263", \
            "0.0357387, 0.112666, 0.177505, 0.284811, 0.464472, 0.76392, 1.26299", \
            "0.0526012, 0.11934, 0.178457, 0.284813, 0.464469, 0.76392, 1.26299", \
            "0.0802658, 0.151825, 0.198591, 0.290851, 0.464472, 0.763916, 1.263", \
            "0.123326, 0.229629, 0.273518, 0.343139, 0.48752, 0.765403, 1.26299", \
            "0.190358, 0.354573, 0.419449, 0.500803, 0.612591, 0.835436, 1.27707", \
            "0.299044, 0.547386, 0.649136, 0.773044, 0.926339, 1.1208, 1.46144" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157075, 0.0261791, 0.0434976, 0.0724961, 0.120827, 0.201378");
          values ( \
            "0.0292816, 0.0852344, 0.123961, 0.187832, 0.29466, 0.472622, 0.769174", \
            "0.0597713, 0.120809, 0.159838, 0.223977, 0.331009, 0.509114, 0.805759", \
            "0.079486, 0.156784, 0.19577, 0.259961, 0.367077, 0.545265, 0.841972", \
            "0.106996, 0.222079, 0.268566, 0.332746, 0.439795, 0.618, 0.914754", \
            "0.143461, 0.317001, 0.387536, 0.474834, 0.586531, 0.764367, 1.06095", \
            "0.19034, 0.448227, 0.556183, 0.689882, 0.855416, 1.05878, 1.35433", \
            "0.249656, 0.622856, 0.785734, 0.990342, 1.245, 1.55648, 1.9366" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157075, 0.0261791, 0.0434976, 0.0724961, 0.120827, 0.201378");
          values ( \
            "0.0172417, 0.0898577, 0.141662, 0.227334, 0.370803, 0.609922, 1.00847", \
            "0.03067, 0.0899594, 0.141655, 0.227326, 0.370798, 0.609926, 1.00846", \
            "0.0464756, 0.097874, 0.143459, 0.227328, 0.370799, 0.609924, 1.00847", \
            "0.0729847, 0.131895, 0.16571, 0.235844, 0.370954, 0.609925, 1.00846", \
            "0.115446, 0.205433, 0.241305, 0.292062, 0.399734, 0.614129, 1.00847", \
            "0.182548, 0.325019, 0.379285, 0.446293, 0.532315, 0.694325, 1.03142", \
            "0.291586, 0.514157, 0.600978, 0.705155, 0.832224, 0.990364, 1.23389" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157075, 0.0261791, 0.0434976, 0.0724961, 0.120827, 0.201378");
          values ( \
            "0.0018887, 0.00219515, 0.00222569, 0.00224836, 0.0022625, 0.00227216, 0.00227751", \
            "0.00168969, 0.0019813, 0.00206619, 0.00213732, 0.00219125, 0.00222792, 0.00225127", \
            "0.00170599, 0.00188764, 0.00197332, 0.00205874, 0.00213219, 0.00218712, 0.00222571", \
            "0.00183278, 0.00184782, 0.00190028, 0.001973, 0.0020532, 0.00212552, 0.00218198", \
            "0.00220464, 0.00197509, 0.00195541, 0.00196548, 0.00200658, 0.00206693, 0.00212952", \
            "0.00311273, 0.00249402, 0.00235147, 0.0022341, 0.00215604, 0.00212596, 0.00213605", \
            "0.00516701, 0.00391368, 0.00355668, 0.00320743, 0.00288809, 0.00262768, 0.00244451" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157075, 0.0261791, 0.0434976, 0.0724961, 0.120827, 0.201378");
          values ( \
            "0.00184157, 0.00216122, 0.00218565, 0.00219661, 0.00221007, 0.00221801, 0.00222235", \
            "0.00160062, 0.00194647, 0.00203232, 0.00209893, 0.00214801, 0.00218066, 0.00220131", \
            "0.00159984, 0.00183993, 0.00193642, 0.00202452, 0.00209508, 0.00214559, 0.00217918", \
            "0.00172731, 0.00178046, 0.00185114, 0.00193701, 0.00202157, 0.00209118, 0.00214266", \
            "0.00211562, 0.00190106, 0.00189358, 0.00191986, 0.00197488, 0.0020408, 0.00210045", \
            "0.00305677, 0.00245089, 0.00230802, 0.00219491, 0.00212689, 0.00210748, 0.00212212", \
            "0.00515522, 0.00396219, 0.00359858, 0.00323793, 0.00290866, 0.00264451, 0.00246201" \
          );
        }
      }
    }
  }
  cell (swinv_4) {
    area : 16.9344;
    cell_leakage_power : 1216.38;
    leakage_power () {
      value : 531.311;
      when : "!A&Y";
    }
    leakage_power () {
      value : 1901.45;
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
      capacitance : 0.011616;
      rise_capacitance : 0.0118104;
      fall_capacitance : 0.0114217;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.804698;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627664, 0.104611, 0.173815, 0.289691, 0.482819, 0.804698");
          values ( \
            "0.0238658, 0.0933906, 0.138972, 0.214152, 0.339892, 0.549364, 0.898426", \
            "0.0492525, 0.128061, 0.173924, 0.249373, 0.375331, 0.584961, 0.934131", \
            "0.0629016, 0.163123, 0.208945, 0.284442, 0.410491, 0.620214, 0.969458", \
            "0.0801496, 0.227821, 0.279865, 0.355297, 0.481341, 0.691122, 1.04044", \
            "0.100533, 0.319852, 0.398621, 0.495637, 0.623983, 0.833666, 1.18295", \
            "0.12246, 0.441497, 0.561441, 0.709506, 0.892443, 1.11936, 1.46847", \
            "0.141914, 0.593273, 0.772247, 0.997346, 1.27766, 1.62056, 2.03932" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627664, 0.104611, 0.173815, 0.289691, 0.482819, 0.804698");
          values ( \
            "0.0133025, 0.10904, 0.174088, 0.281733, 0.461957, 0.762347, 1.263", \
            "0.0295303, 0.109045, 0.174086, 0.281732, 0.461955, 0.762346, 1.263", \
            "0.0436253, 0.116592, 0.1753, 0.281735, 0.461953, 0.762345, 1.263", \
            "0.0663357, 0.150079, 0.196311, 0.288283, 0.461961, 0.76235, 1.263", \
            "0.101815, 0.22721, 0.271924, 0.341466, 0.485725, 0.763982, 1.263", \
            "0.15874, 0.350482, 0.41674, 0.499191, 0.611625, 0.834762, 1.27738", \
            "0.254688, 0.540546, 0.644377, 0.770004, 0.924756, 1.12067, 1.46237" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627664, 0.104611, 0.173815, 0.289691, 0.482819, 0.804698");
          values ( \
            "0.0224733, 0.0819641, 0.120827, 0.184931, 0.292157, 0.470799, 0.76849", \
            "0.0481166, 0.117655, 0.156785, 0.221125, 0.328531, 0.507297, 0.80507", \
            "0.0629051, 0.153711, 0.192767, 0.257141, 0.36462, 0.543452, 0.841277", \
            "0.0829378, 0.217989, 0.26544, 0.329969, 0.437355, 0.616189, 0.914044", \
            "0.108983, 0.31107, 0.383056, 0.471553, 0.584079, 0.762529, 1.06019", \
            "0.142077, 0.439541, 0.54959, 0.685045, 0.852074, 1.0568, 1.35344", \
            "0.183542, 0.610271, 0.776016, 0.983106, 1.2399, 1.55326, 1.93518" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627664, 0.104611, 0.173815, 0.289691, 0.482819, 0.804698");
          values ( \
            "0.0103604, 0.0872372, 0.139397, 0.22567, 0.370165, 0.610989, 1.01237", \
            "0.0256555, 0.0875135, 0.139384, 0.225678, 0.37017, 0.610994, 1.01237", \
            "0.0390407, 0.0961669, 0.141553, 0.225683, 0.370169, 0.610994, 1.01237", \
            "0.0610827, 0.131082, 0.16458, 0.234717, 0.370383, 0.610994, 1.01237", \
            "0.0964214, 0.203807, 0.240544, 0.291745, 0.399805, 0.61539, 1.01237", \
            "0.15344, 0.321939, 0.377526, 0.445721, 0.533001, 0.69614, 1.03557", \
            "0.249238, 0.508611, 0.597425, 0.703332, 0.832058, 0.992138, 1.23831" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627664, 0.104611, 0.173815, 0.289691, 0.482819, 0.804698");
          values ( \
            "0.00543536, 0.00692351, 0.00703018, 0.00710776, 0.00714893, 0.00717586, 0.00719119", \
            "0.00507517, 0.00618557, 0.00648435, 0.00672875, 0.0069126, 0.00703687, 0.00711691", \
            "0.00527489, 0.0058781, 0.00617357, 0.0064665, 0.00671707, 0.00690389, 0.00703221", \
            "0.00595636, 0.00578619, 0.00595357, 0.00619519, 0.006464, 0.00670587, 0.00689299", \
            "0.00768972, 0.00635754, 0.00624182, 0.00623994, 0.00635512, 0.00654224, 0.00674107", \
            "0.0116861, 0.00849549, 0.0078862, 0.00737923, 0.00702651, 0.00685824, 0.00684538", \
            "0.0203875, 0.0142534, 0.0127708, 0.0113306, 0.010016, 0.00893684, 0.00816251" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627664, 0.104611, 0.173815, 0.289691, 0.482819, 0.804698");
          values ( \
            "0.00514996, 0.00670688, 0.00680945, 0.006875, 0.00691607, 0.00694094, 0.00695623", \
            "0.00459012, 0.00597452, 0.0062869, 0.00652874, 0.00670136, 0.00681564, 0.00688835", \
            "0.00478195, 0.00562022, 0.00596231, 0.006273, 0.00652026, 0.00669629, 0.00681404", \
            "0.00548318, 0.00545772, 0.00569299, 0.00598649, 0.00627776, 0.00651763, 0.00669374", \
            "0.00727863, 0.00601557, 0.00594185, 0.0059977, 0.00616413, 0.00637562, 0.00657234", \
            "0.0113696, 0.00828894, 0.00767377, 0.00717731, 0.0068562, 0.00672466, 0.00672793", \
            "0.0201778, 0.0144197, 0.0129108, 0.0114222, 0.0100616, 0.00895882, 0.00817761" \
          );
        }
      }
    }
  }
  cell (swbuf_4) {
    area : 24.192;
    cell_leakage_power : 1636.01;
    leakage_power () {
      value : 2037.8;
      when : "!A&!X";
    }
    leakage_power () {
      value : 1234.22;
      when : "A&X";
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
      capacitance : 0.00389992;
      rise_capacitance : 0.00405155;
      fall_capacitance : 0.00374828;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.797691;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622199, 0.1037, 0.172301, 0.287169, 0.478615, 0.797691");
          values ( \
            "0.122225, 0.206136, 0.252459, 0.327684, 0.452804, 0.660809, 1.00715", \
            "0.156876, 0.240561, 0.286902, 0.362177, 0.487348, 0.695388, 1.04175", \
            "0.192742, 0.276134, 0.322471, 0.397794, 0.523034, 0.731139, 1.07755", \
            "0.261342, 0.345983, 0.392204, 0.467471, 0.592731, 0.80089, 1.14736", \
            "0.364214, 0.460426, 0.506833, 0.581619, 0.706212, 0.913993, 1.26027", \
            "0.509172, 0.626434, 0.67489, 0.749765, 0.873795, 1.0808, 1.42587", \
            "0.712693, 0.860661, 0.916311, 0.994108, 1.11742, 1.32293, 1.66711" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622199, 0.1037, 0.172301, 0.287169, 0.478615, 0.797691");
          values ( \
            "0.0356225, 0.122193, 0.184818, 0.290422, 0.468694, 0.766449, 1.26287", \
            "0.035608, 0.122222, 0.18483, 0.290426, 0.468698, 0.766448, 1.26287", \
            "0.0357367, 0.122306, 0.184853, 0.290426, 0.468698, 0.766449, 1.26287", \
            "0.0422461, 0.123198, 0.185178, 0.290502, 0.468707, 0.766449, 1.26287", \
            "0.0604431, 0.132846, 0.190544, 0.292742, 0.469331, 0.766474, 1.26287", \
            "0.0890662, 0.156529, 0.207302, 0.302799, 0.474551, 0.768954, 1.26382", \
            "0.132474, 0.202877, 0.245106, 0.328043, 0.488697, 0.776842, 1.26863" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622199, 0.1037, 0.172301, 0.287169, 0.478615, 0.797691");
          values ( \
            "0.105232, 0.18027, 0.220428, 0.284954, 0.391863, 0.569383, 0.864844", \
            "0.139683, 0.214515, 0.25474, 0.319329, 0.426287, 0.603837, 0.899317", \
            "0.174043, 0.248707, 0.288998, 0.353668, 0.4607, 0.638306, 0.933825", \
            "0.232765, 0.310456, 0.35073, 0.415356, 0.522381, 0.700013, 0.995557", \
            "0.313084, 0.400564, 0.441821, 0.506791, 0.613555, 0.790632, 1.08585", \
            "0.413749, 0.518637, 0.562151, 0.627748, 0.73436, 0.911366, 1.20602", \
            "0.528829, 0.660299, 0.710022, 0.779044, 0.885882, 1.06163, 1.35534" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622199, 0.1037, 0.172301, 0.287169, 0.478615, 0.797691");
          values ( \
            "0.0303424, 0.102874, 0.152856, 0.237087, 0.379694, 0.618303, 1.01629", \
            "0.0303471, 0.102907, 0.152876, 0.237097, 0.379698, 0.618302, 1.0163", \
            "0.0307757, 0.103027, 0.152931, 0.237114, 0.3797, 0.618302, 1.0163", \
            "0.039139, 0.105375, 0.153991, 0.237449, 0.379759, 0.618305, 1.01629", \
            "0.0558212, 0.116249, 0.161913, 0.242081, 0.381845, 0.618907, 1.0163", \
            "0.0831584, 0.138552, 0.178856, 0.253659, 0.389244, 0.62341, 1.01878", \
            "0.125148, 0.181347, 0.215082, 0.279815, 0.405247, 0.632863, 1.0254" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622199, 0.1037, 0.172301, 0.287169, 0.478615, 0.797691");
          values ( \
            "0.0169826, 0.0184224, 0.0186893, 0.0188751, 0.0189971, 0.0190701, 0.0191134", \
            "0.0166233, 0.0179096, 0.0181938, 0.0184162, 0.01857, 0.0186644, 0.0187195", \
            "0.0164889, 0.017582, 0.0178729, 0.01813, 0.0183285, 0.0184637, 0.018548", \
            "0.0165537, 0.0173233, 0.0176037, 0.0178819, 0.0181274, 0.0183156, 0.0184453", \
            "0.0171573, 0.0174077, 0.0176401, 0.0179048, 0.0181703, 0.0184023, 0.0185808", \
            "0.01887, 0.0182237, 0.018363, 0.0185662, 0.0188088, 0.0190534, 0.0192684", \
            "0.0227749, 0.0205735, 0.0205534, 0.0206323, 0.020792, 0.0210003, 0.0212176" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622199, 0.1037, 0.172301, 0.287169, 0.478615, 0.797691");
          values ( \
            "0.016647, 0.0183894, 0.0186114, 0.0187614, 0.0188564, 0.0189153, 0.0189505", \
            "0.0163852, 0.0179475, 0.0182164, 0.0184091, 0.0185381, 0.0186176, 0.0186648", \
            "0.016238, 0.0176011, 0.0179119, 0.0181612, 0.0183401, 0.0184576, 0.0185305", \
            "0.0163028, 0.0173057, 0.0176335, 0.0179314, 0.0181708, 0.0183424, 0.0184553", \
            "0.0168769, 0.017302, 0.0175977, 0.0179092, 0.018195, 0.0184228, 0.0185838", \
            "0.0185236, 0.017994, 0.0181956, 0.0184611, 0.0187497, 0.019014, 0.0192255", \
            "0.0222867, 0.0202119, 0.0202346, 0.0203723, 0.0205923, 0.0208431, 0.0210788" \
          );
        }
      }
    }
  }
  cell (swtie) {
    area : 16.9344;
    cell_leakage_power : 10.7089;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "1";
    }
    pin (LO) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "0";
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
