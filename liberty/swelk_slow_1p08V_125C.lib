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
  default_max_transition : 1.263;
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
  lu_table_template (swelk_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.3294, 1.263");
    index_2 ("0.0186, 0.3294, 1.263");
  }
  power_lut_template (swelk_passive_power_7) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
      capacitance : 0.00315157;
      rise_capacitance : 0.00320473;
      fall_capacitance : 0.00309841;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.201387;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.031631, 0.0974613, 0.143003, 0.21808, 0.34362, 0.552741, 0.901209", \
            "0.0620862, 0.13181, 0.177657, 0.253041, 0.378837, 0.588135, 0.936731", \
            "0.0810731, 0.166787, 0.212595, 0.288044, 0.41395, 0.623365, 0.972043", \
            "0.106293, 0.23241, 0.283471, 0.358832, 0.48474, 0.694232, 1.04301", \
            "0.137379, 0.326444, 0.403725, 0.49953, 0.62736, 0.83674, 1.1855", \
            "0.173219, 0.451083, 0.568875, 0.715162, 0.896639, 1.1225, 1.47105", \
            "0.210547, 0.606971, 0.783073, 1.00568, 1.2839, 1.62506, 2.04227" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.0215361, 0.112626, 0.177504, 0.28481, 0.464485, 0.763945, 1.26305", \
            "0.0357387, 0.112671, 0.177513, 0.284824, 0.464492, 0.763951, 1.26305", \
            "0.0526012, 0.119344, 0.178465, 0.284825, 0.464488, 0.76395, 1.26305", \
            "0.0802658, 0.151828, 0.198597, 0.290863, 0.464492, 0.763947, 1.26305", \
            "0.123326, 0.229632, 0.273523, 0.343148, 0.487538, 0.765433, 1.26305", \
            "0.190358, 0.354574, 0.419455, 0.500811, 0.612604, 0.835462, 1.27712", \
            "0.299044, 0.547394, 0.649146, 0.773056, 0.926354, 1.12082, 1.46148" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.0293555, 0.0853757, 0.124114, 0.187994, 0.294827, 0.472798, 0.769365", \
            "0.0597713, 0.120812, 0.159843, 0.223985, 0.331021, 0.509132, 0.805792", \
            "0.079486, 0.156787, 0.195774, 0.259968, 0.367089, 0.545283, 0.842005", \
            "0.106996, 0.222083, 0.268571, 0.332753, 0.439807, 0.618019, 0.914788", \
            "0.143461, 0.317006, 0.387544, 0.474843, 0.586542, 0.764385, 1.06098", \
            "0.19034, 0.448235, 0.556194, 0.689895, 0.855432, 1.0588, 1.35436", \
            "0.249656, 0.622868, 0.78575, 0.990363, 1.24503, 1.5565, 1.93664" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.0170778, 0.089821, 0.141634, 0.227325, 0.370807, 0.609942, 1.00851", \
            "0.03067, 0.0899628, 0.141661, 0.227336, 0.370814, 0.60995, 1.00851", \
            "0.0464756, 0.0978768, 0.143465, 0.227338, 0.370815, 0.609949, 1.00851", \
            "0.0729847, 0.131897, 0.165715, 0.235853, 0.37097, 0.60995, 1.00851", \
            "0.115446, 0.205436, 0.241309, 0.292069, 0.399747, 0.614153, 1.00851", \
            "0.182548, 0.325023, 0.379291, 0.4463, 0.532324, 0.694344, 1.03146", \
            "0.291586, 0.514164, 0.600986, 0.705166, 0.832236, 0.990378, 1.23392" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00190396, 0.00220261, 0.00223468, 0.0022568, 0.0022697, 0.00227907, 0.00228308", \
            "0.00168969, 0.00198109, 0.00206621, 0.00213757, 0.00219098, 0.00222771, 0.0022515", \
            "0.00170599, 0.00188767, 0.00197332, 0.00205857, 0.00213217, 0.00218746, 0.00222541", \
            "0.00183278, 0.00184792, 0.00190029, 0.00197297, 0.00205322, 0.00212566, 0.00218214", \
            "0.00220464, 0.00197511, 0.00195542, 0.0019655, 0.0020066, 0.00206726, 0.00212982", \
            "0.00311273, 0.002494, 0.00235147, 0.00223414, 0.002156, 0.00212574, 0.00213621", \
            "0.00516701, 0.00391363, 0.00355668, 0.00320737, 0.00288805, 0.00262747, 0.00244466" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00186716, 0.00215983, 0.002188, 0.00220639, 0.00221815, 0.00222565, 0.0022298", \
            "0.00160062, 0.0019465, 0.00203234, 0.0020989, 0.00214803, 0.00218045, 0.00220146", \
            "0.00159984, 0.00183996, 0.00193642, 0.00202455, 0.00209505, 0.00214538, 0.00217934", \
            "0.00172731, 0.00178049, 0.00185114, 0.00193704, 0.0020216, 0.00209151, 0.00214282", \
            "0.00211562, 0.00190103, 0.00189359, 0.00191988, 0.00197491, 0.00204058, 0.00210061", \
            "0.00305677, 0.00245086, 0.00230801, 0.00219487, 0.00212691, 0.00210781, 0.00212173", \
            "0.00515522, 0.00396215, 0.00359852, 0.00323794, 0.00290861, 0.00264428, 0.00246215" \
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
      capacitance : 0.011651;
      rise_capacitance : 0.0118653;
      fall_capacitance : 0.0114367;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.804699;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627665, 0.104611, 0.173815, 0.289692, 0.482819, 0.804699");
          values ( \
            "0.0238868, 0.0935348, 0.139123, 0.214306, 0.340048, 0.549524, 0.898593", \
            "0.0492525, 0.128061, 0.173924, 0.249373, 0.375332, 0.584961, 0.934132", \
            "0.0629016, 0.163123, 0.208945, 0.284442, 0.410492, 0.620214, 0.969459", \
            "0.0801496, 0.227821, 0.279865, 0.355297, 0.481342, 0.691122, 1.04044", \
            "0.100533, 0.319851, 0.398621, 0.495637, 0.623984, 0.833666, 1.18295", \
            "0.12246, 0.441498, 0.561441, 0.709506, 0.892444, 1.11936, 1.46847", \
            "0.141914, 0.593273, 0.772247, 0.997346, 1.27766, 1.62056, 2.03932" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627665, 0.104611, 0.173815, 0.289692, 0.482819, 0.804699");
          values ( \
            "0.012977, 0.108995, 0.174077, 0.281717, 0.461952, 0.762344, 1.263", \
            "0.0295303, 0.109045, 0.174086, 0.281732, 0.461957, 0.762346, 1.263", \
            "0.0436253, 0.116593, 0.1753, 0.281735, 0.461954, 0.762345, 1.263", \
            "0.0663357, 0.150079, 0.196311, 0.288283, 0.461962, 0.76235, 1.263", \
            "0.101815, 0.227208, 0.271924, 0.341466, 0.485726, 0.763982, 1.263", \
            "0.15874, 0.350482, 0.41674, 0.499191, 0.611626, 0.834762, 1.27738", \
            "0.254688, 0.540546, 0.644377, 0.770004, 0.924757, 1.12067, 1.46237" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627665, 0.104611, 0.173815, 0.289692, 0.482819, 0.804699");
          values ( \
            "0.0225559, 0.082106, 0.120974, 0.185082, 0.292313, 0.470956, 0.768649", \
            "0.0481166, 0.117655, 0.156785, 0.221125, 0.328531, 0.507297, 0.805071", \
            "0.0629051, 0.153711, 0.192767, 0.257141, 0.364621, 0.543452, 0.841278", \
            "0.0829378, 0.217989, 0.26544, 0.329969, 0.437356, 0.616189, 0.914045", \
            "0.108983, 0.31107, 0.383056, 0.471553, 0.584081, 0.762529, 1.06019", \
            "0.142077, 0.439541, 0.54959, 0.685045, 0.852075, 1.0568, 1.35344", \
            "0.183542, 0.610271, 0.776016, 0.983106, 1.23991, 1.55326, 1.93518" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627665, 0.104611, 0.173815, 0.289692, 0.482819, 0.804699");
          values ( \
            "0.0102231, 0.0871872, 0.139367, 0.225661, 0.370159, 0.610987, 1.01237", \
            "0.0256555, 0.0875136, 0.139384, 0.225678, 0.370171, 0.610994, 1.01237", \
            "0.0390407, 0.096167, 0.141553, 0.225683, 0.37017, 0.610994, 1.01237", \
            "0.0610827, 0.131082, 0.16458, 0.234717, 0.370384, 0.610994, 1.01237", \
            "0.0964214, 0.203807, 0.240544, 0.291745, 0.399806, 0.61539, 1.01237", \
            "0.15344, 0.321939, 0.377526, 0.445721, 0.533002, 0.69614, 1.03557", \
            "0.249238, 0.508611, 0.597425, 0.703332, 0.832059, 0.992138, 1.23831" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627665, 0.104611, 0.173815, 0.289692, 0.482819, 0.804699");
          values ( \
            "0.00547871, 0.00694806, 0.00706001, 0.00713308, 0.0071797, 0.00720467, 0.00722495", \
            "0.00507517, 0.00618439, 0.00648435, 0.00672875, 0.00691256, 0.00703687, 0.00711687", \
            "0.00527489, 0.00587809, 0.00617357, 0.0064665, 0.00671703, 0.00690389, 0.00703216", \
            "0.00595636, 0.00578618, 0.00595357, 0.00619519, 0.00646396, 0.00670587, 0.00689348", \
            "0.00768972, 0.00635753, 0.00624182, 0.00623994, 0.00635508, 0.00654224, 0.00674103", \
            "0.0116861, 0.00849549, 0.0078862, 0.00737923, 0.00702646, 0.00685824, 0.00684533", \
            "0.0203875, 0.0142534, 0.0127708, 0.0113306, 0.0100159, 0.00893684, 0.00816246" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0627665, 0.104611, 0.173815, 0.289692, 0.482819, 0.804699");
          values ( \
            "0.00520602, 0.00673636, 0.00683845, 0.00690451, 0.00694563, 0.00697116, 0.00698646", \
            "0.00459012, 0.00597452, 0.0062869, 0.00652874, 0.00670132, 0.00681564, 0.00688831", \
            "0.00478195, 0.00562021, 0.00596231, 0.006273, 0.00652022, 0.00669629, 0.006814", \
            "0.00548318, 0.00545771, 0.00569299, 0.00598649, 0.00627772, 0.00651763, 0.00669369", \
            "0.00727863, 0.00601557, 0.00594185, 0.0059977, 0.00616408, 0.00637562, 0.00657229", \
            "0.0113696, 0.00828893, 0.00767377, 0.00717731, 0.00685615, 0.00672466, 0.00672789", \
            "0.0201778, 0.0144197, 0.0129108, 0.0114222, 0.0100615, 0.00895882, 0.00817757" \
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
      capacitance : 0.00391273;
      rise_capacitance : 0.00407045;
      fall_capacitance : 0.00375501;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.797696;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622203, 0.1037, 0.172302, 0.287171, 0.478618, 0.797696");
          values ( \
            "0.12235, 0.206258, 0.252591, 0.327821, 0.452944, 0.660949, 1.00729", \
            "0.156876, 0.240562, 0.286902, 0.362178, 0.48735, 0.695391, 1.04175", \
            "0.192742, 0.276135, 0.322471, 0.397795, 0.523037, 0.731142, 1.07755", \
            "0.261342, 0.345983, 0.392204, 0.467472, 0.592733, 0.800894, 1.14736", \
            "0.364214, 0.460427, 0.506833, 0.58162, 0.706214, 0.913997, 1.26027", \
            "0.509172, 0.626434, 0.67489, 0.749767, 0.873797, 1.08081, 1.42587", \
            "0.712693, 0.860662, 0.916311, 0.994109, 1.11743, 1.32294, 1.66711" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622203, 0.1037, 0.172302, 0.287171, 0.478618, 0.797696");
          values ( \
            "0.0353961, 0.122161, 0.184789, 0.29041, 0.468696, 0.766447, 1.26288", \
            "0.035608, 0.122222, 0.18483, 0.290427, 0.468701, 0.766453, 1.26288", \
            "0.0357367, 0.122307, 0.184853, 0.290427, 0.468701, 0.766454, 1.26288", \
            "0.0422461, 0.123199, 0.185178, 0.290503, 0.46871, 0.766454, 1.26288", \
            "0.0604431, 0.132847, 0.190544, 0.292743, 0.469334, 0.766479, 1.26288", \
            "0.0890662, 0.156529, 0.207302, 0.3028, 0.474554, 0.768958, 1.26383", \
            "0.132474, 0.202877, 0.245106, 0.328044, 0.4887, 0.776847, 1.26863" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622203, 0.1037, 0.172302, 0.287171, 0.478618, 0.797696");
          values ( \
            "0.105359, 0.180404, 0.220566, 0.285096, 0.392009, 0.56953, 0.864994", \
            "0.139683, 0.214515, 0.25474, 0.31933, 0.426289, 0.60384, 0.899322", \
            "0.174043, 0.248707, 0.288998, 0.353668, 0.460702, 0.638309, 0.933829", \
            "0.232765, 0.310457, 0.35073, 0.415357, 0.522383, 0.700015, 0.995561", \
            "0.313084, 0.40056, 0.441821, 0.506792, 0.613557, 0.790635, 1.08586", \
            "0.413749, 0.518638, 0.562151, 0.627749, 0.734362, 0.911369, 1.20602", \
            "0.528829, 0.660299, 0.710022, 0.779045, 0.885884, 1.06163, 1.35534" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622203, 0.1037, 0.172302, 0.287171, 0.478618, 0.797696");
          values ( \
            "0.0301376, 0.102825, 0.152834, 0.237085, 0.379692, 0.618299, 1.0163", \
            "0.0303471, 0.102907, 0.152876, 0.237098, 0.3797, 0.618306, 1.0163", \
            "0.0307757, 0.103027, 0.152931, 0.237116, 0.379703, 0.618306, 1.0163", \
            "0.039139, 0.105376, 0.153991, 0.237451, 0.379762, 0.618309, 1.0163", \
            "0.0558212, 0.116249, 0.161913, 0.242082, 0.381848, 0.618911, 1.01631", \
            "0.0831584, 0.138552, 0.178856, 0.253661, 0.389247, 0.623414, 1.01879", \
            "0.125148, 0.181347, 0.215082, 0.279816, 0.405249, 0.632866, 1.0254" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622203, 0.1037, 0.172302, 0.287171, 0.478618, 0.797696");
          values ( \
            "0.0170023, 0.01842, 0.0186906, 0.0188797, 0.0190011, 0.0190739, 0.019117", \
            "0.0166233, 0.0179096, 0.0181938, 0.0184162, 0.01857, 0.0186649, 0.0187198", \
            "0.0164889, 0.017582, 0.0178729, 0.0181299, 0.0183285, 0.0184636, 0.0185483", \
            "0.0165537, 0.0173234, 0.0176037, 0.0178818, 0.0181273, 0.0183155, 0.0184451", \
            "0.0171573, 0.0174077, 0.0176401, 0.0179048, 0.0181702, 0.0184022, 0.0185805", \
            "0.01887, 0.0182238, 0.018363, 0.0185661, 0.0188087, 0.0190539, 0.0192687", \
            "0.0227749, 0.0205735, 0.0205534, 0.0206323, 0.0207919, 0.0210002, 0.0212174" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0622203, 0.1037, 0.172302, 0.287171, 0.478618, 0.797696");
          values ( \
            "0.0166782, 0.0183947, 0.0181881, 0.0187695, 0.0188644, 0.0189226, 0.0189581", \
            "0.0163852, 0.0179465, 0.0182164, 0.0184091, 0.018538, 0.0186175, 0.0186651", \
            "0.016238, 0.0176004, 0.0179119, 0.0181611, 0.0183391, 0.0184575, 0.0185303", \
            "0.0163028, 0.0173057, 0.0176335, 0.0179319, 0.0181712, 0.0183421, 0.0184556", \
            "0.0168769, 0.0173019, 0.0175977, 0.0179097, 0.0181951, 0.0184227, 0.0185859", \
            "0.0185236, 0.017994, 0.0181956, 0.0184611, 0.0187499, 0.019014, 0.0192258", \
            "0.0222867, 0.0202119, 0.0202346, 0.0203723, 0.0205922, 0.0208429, 0.0210785" \
          );
        }
      }
    }
  }
  cell (swtie) {
    area : 16.9344;
    cell_leakage_power : 10.5938;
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
  cell (swtspcn_1) {
    area : 48.384;
    cell_leakage_power : 909.872;
    leakage_power () {
      value : 1039.63;
      when : "!CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 517.257;
      when : "!CLK&!A&!B&Q";
    }
    leakage_power () {
      value : 1117.6;
      when : "!CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 595.226;
      when : "!CLK&!A&B&Q";
    }
    leakage_power () {
      value : 1039.64;
      when : "!CLK&A&!B&!Q";
    }
    leakage_power () {
      value : 517.265;
      when : "!CLK&A&!B&Q";
    }
    leakage_power () {
      value : 1120.62;
      when : "!CLK&A&B&!Q";
    }
    leakage_power () {
      value : 598.241;
      when : "!CLK&A&B&Q";
    }
    leakage_power () {
      value : 1127.79;
      when : "CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 1250.28;
      when : "CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 1209.29;
      when : "CLK&A&!B&!Q";
    }
    leakage_power () {
      value : 785.62;
      when : "CLK&A&B&Q";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch (IQ,IQN) {
      enable : "CLK";
      data_in : "(A&B)";
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00613086;
      rise_capacitance : 0.00601689;
      fall_capacitance : 0.00624483;
      clock : true;
      min_pulse_width_high : 0.358845;
      min_pulse_width_low : 0.235262;
      internal_power () {
        rise_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00961794, 0.00911222, 0.00868996, 0.00836741, 0.00836521, 0.00871291, 0.00965705");
        }
        fall_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00371134, 0.00334721, 0.00324213, 0.00318871, 0.00324825, 0.00352768, 0.00426823");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00160293;
      rise_capacitance : 0.00142217;
      fall_capacitance : 0.0017837;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.338616, 0.340225, 0.816922", \
            "0.51998, 0.483011, 0.907255", \
            "1.225, 1.05445, 1.28469" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.312911, -0.323951, -0.639816", \
            "-0.456309, -0.46662, -0.766668", \
            "-0.893724, -0.891588, -1.20074" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0668936, -0.0910352, -0.126328", \
            "-0.0655762, -0.169541, -0.251569", \
            "-0.196, -0.248893, -0.262026" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0918855, 0.184795, 0.291033", \
            "0.212484, 0.272718, 0.377654", \
            "0.48713, 0.424175, 0.42775" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00165732;
      rise_capacitance : 0.00150741;
      fall_capacitance : 0.00180722;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.363507, 0.366455, 0.854437", \
            "0.547754, 0.499402, 0.940263", \
            "1.24031, 1.03126, 1.27452" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.335375, -0.346131, -0.674951", \
            "-0.467845, -0.478913, -0.793995", \
            "-0.868625, -0.869118, -1.18761" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "-0.0259277, -0.0817773, -0.0880469", \
            "-0.0810059, -0.145979, -0.144519", \
            "-0.217437, -0.238188, -0.163448" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0759764, 0.165098, 0.257875", \
            "0.21249, 0.261626, 0.31994", \
            "0.54016, 0.463228, 0.401906" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.200088;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.576208, 0.654525, 0.70114, 0.776617, 0.901992, 1.11024, 1.45684", \
            "0.607339, 0.685694, 0.732288, 0.807751, 0.933119, 1.14136, 1.48796", \
            "0.637171, 0.715522, 0.762125, 0.837579, 0.962949, 1.17119, 1.51779", \
            "0.697313, 0.77566, 0.822254, 0.89772, 1.02309, 1.23133, 1.57793", \
            "0.81747, 0.895817, 0.942414, 1.01788, 1.14324, 1.35148, 1.69808", \
            "1.03772, 1.11605, 1.16265, 1.23811, 1.36347, 1.57172, 1.91832", \
            "1.43942, 1.51776, 1.56435, 1.6398, 1.76516, 1.97341, 2.32002" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.0449461, 0.12505, 0.186665, 0.291523, 0.469374, 0.766878, 1.26299", \
            "0.0453433, 0.12515, 0.186717, 0.291539, 0.469383, 0.766889, 1.263", \
            "0.0453622, 0.125159, 0.186715, 0.291537, 0.469385, 0.766889, 1.263", \
            "0.0453815, 0.125171, 0.186709, 0.29153, 0.469387, 0.766888, 1.263", \
            "0.0453792, 0.125177, 0.186698, 0.291537, 0.469389, 0.766887, 1.263", \
            "0.0451839, 0.125157, 0.186726, 0.291558, 0.469394, 0.76689, 1.263", \
            "0.0453837, 0.125184, 0.186708, 0.291543, 0.469393, 0.766887, 1.263" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.322284, 0.399864, 0.44208, 0.507825, 0.615159, 0.792665, 1.08781", \
            "0.35966, 0.437163, 0.479351, 0.545076, 0.652402, 0.82991, 1.12506", \
            "0.399919, 0.477369, 0.519539, 0.585254, 0.692579, 0.870093, 1.16525", \
            "0.484932, 0.562323, 0.604471, 0.67018, 0.777512, 0.955035, 1.2502", \
            "0.650914, 0.728191, 0.770317, 0.83603, 0.943392, 1.12094, 1.41614", \
            "0.949747, 1.02718, 1.06933, 1.1351, 1.24251, 1.42011, 1.71534", \
            "1.48493, 1.56256, 1.60473, 1.6705, 1.77794, 1.9556, 2.2509" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.0467973, 0.113476, 0.161267, 0.242873, 0.382997, 0.619587, 1.01551", \
            "0.0471083, 0.113627, 0.161339, 0.242913, 0.383012, 0.619599, 1.01552", \
            "0.0471061, 0.113639, 0.161353, 0.242918, 0.383016, 0.6196, 1.01552", \
            "0.0471236, 0.113655, 0.161375, 0.242924, 0.383019, 0.619599, 1.01552", \
            "0.0471847, 0.11369, 0.161419, 0.242936, 0.383022, 0.619596, 1.01551", \
            "0.0478266, 0.11403, 0.16167, 0.243076, 0.383089, 0.619608, 1.01551", \
            "0.0484963, 0.114412, 0.161854, 0.243169, 0.383103, 0.619631, 1.01553" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.545119, 0.623437, 0.670052, 0.745529, 0.870904, 1.07915, 1.42576", \
            "0.575469, 0.653825, 0.700426, 0.775889, 0.901257, 1.1095, 1.4561", \
            "0.61096, 0.689318, 0.735916, 0.811379, 0.936746, 1.14499, 1.4916", \
            "0.688581, 0.76693, 0.813534, 0.888998, 1.01436, 1.22261, 1.56921", \
            "0.844137, 0.922493, 0.969092, 1.04455, 1.16992, 1.37816, 1.72476", \
            "1.12342, 1.20179, 1.24838, 1.32384, 1.4492, 1.65745, 2.00405", \
            "1.62151, 1.69987, 1.74646, 1.82191, 1.94727, 2.15552, 2.50213" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.0449445, 0.12505, 0.186665, 0.291523, 0.469375, 0.766878, 1.26299", \
            "0.0452858, 0.125159, 0.186711, 0.291544, 0.469387, 0.766885, 1.263", \
            "0.0452617, 0.125126, 0.186717, 0.291544, 0.469382, 0.766888, 1.263", \
            "0.0453539, 0.125174, 0.186705, 0.291541, 0.469389, 0.766885, 1.263", \
            "0.0452696, 0.125155, 0.186711, 0.291544, 0.469387, 0.766886, 1.263", \
            "0.0452822, 0.125137, 0.186723, 0.291546, 0.469383, 0.766888, 1.263", \
            "0.045303, 0.125139, 0.186726, 0.291547, 0.469386, 0.76689, 1.263" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.571646, 0.649964, 0.696578, 0.772055, 0.897429, 1.10568, 1.45228", \
            "0.603944, 0.682297, 0.728892, 0.804356, 0.929724, 1.13797, 1.48457", \
            "0.635858, 0.714216, 0.760814, 0.836276, 0.961643, 1.16989, 1.51649", \
            "0.703003, 0.781352, 0.827952, 0.903416, 1.02878, 1.23703, 1.58363", \
            "0.841807, 0.920154, 0.966746, 1.04221, 1.16758, 1.37582, 1.72242", \
            "1.09906, 1.17742, 1.22401, 1.29946, 1.42483, 1.63307, 1.97968", \
            "1.56135, 1.6397, 1.68629, 1.76174, 1.8871, 2.09535, 2.44197" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.0449472, 0.12505, 0.186665, 0.291523, 0.469374, 0.766878, 1.26299", \
            "0.0453783, 0.125176, 0.186698, 0.291536, 0.469388, 0.766887, 1.263", \
            "0.0452492, 0.12513, 0.186717, 0.291544, 0.469383, 0.766888, 1.263", \
            "0.0453769, 0.125176, 0.186697, 0.291537, 0.469389, 0.766887, 1.263", \
            "0.0453821, 0.125172, 0.186709, 0.29153, 0.469387, 0.766888, 1.263", \
            "0.0453365, 0.12515, 0.186723, 0.291543, 0.469382, 0.766889, 1.263", \
            "0.0452855, 0.125188, 0.186726, 0.291548, 0.469385, 0.76689, 1.263" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.036085, 0.0363566, 0.0364543, 0.0365501, 0.0366257, 0.0366597, 0.0365637", \
            "0.0358166, 0.0360848, 0.0361845, 0.0362793, 0.0363558, 0.0364008, 0.0363546", \
            "0.0358771, 0.0361458, 0.0362433, 0.0363377, 0.0364146, 0.0364626, 0.0364461", \
            "0.0363267, 0.0365944, 0.0366919, 0.0367854, 0.0368607, 0.0369107, 0.0369237", \
            "0.0379798, 0.0382458, 0.0383422, 0.0384344, 0.0385083, 0.0385573, 0.0385837", \
            "0.0418498, 0.0421158, 0.0422109, 0.0423012, 0.0423735, 0.042421, 0.0424483", \
            "0.0494749, 0.0497365, 0.0498303, 0.0499193, 0.0499903, 0.0500365, 0.0500625" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.0212057, 0.0215562, 0.0216657, 0.0217503, 0.0218002, 0.0218197, 0.0218135", \
            "0.0211427, 0.0214812, 0.0215875, 0.0216707, 0.0217208, 0.0217414, 0.0217364", \
            "0.0216043, 0.0219351, 0.0220393, 0.0221216, 0.0221723, 0.0221938, 0.0221892", \
            "0.0231695, 0.0234904, 0.0235917, 0.0236732, 0.0237254, 0.0237484, 0.0237459", \
            "0.0266405, 0.026941, 0.0270382, 0.0271203, 0.0271772, 0.0272055, 0.0272061", \
            "0.03303, 0.0333001, 0.0333927, 0.0334757, 0.0335385, 0.0335744, 0.0335808", \
            "0.0446028, 0.0448432, 0.04493, 0.0450123, 0.0450796, 0.0451229, 0.0451343" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.0319741, 0.032246, 0.032346, 0.0324424, 0.0325212, 0.0325619, 0.032479", \
            "0.032048, 0.0323179, 0.0324172, 0.0325129, 0.0325908, 0.0326387, 0.0326009", \
            "0.0324104, 0.0326797, 0.0327785, 0.0328736, 0.0329514, 0.0330019, 0.0329914", \
            "0.0335535, 0.0338217, 0.0339197, 0.0340139, 0.0340904, 0.0341421, 0.0341583", \
            "0.0364174, 0.0366841, 0.036781, 0.0368737, 0.0369483, 0.0369986, 0.037028", \
            "0.0418172, 0.0420816, 0.0421772, 0.042268, 0.0423412, 0.0423899, 0.0424189", \
            "0.0513425, 0.0516048, 0.0516991, 0.0517884, 0.0518598, 0.0519066, 0.0519337" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156069, 0.0260114, 0.043219, 0.0720317, 0.120053, 0.200088");
          values ( \
            "0.0329233, 0.033195, 0.0332953, 0.0333918, 0.0334702, 0.0335099, 0.0334217", \
            "0.0329324, 0.0332029, 0.0333017, 0.0333974, 0.0334757, 0.0335226, 0.0334811", \
            "0.0330697, 0.0333392, 0.0334377, 0.0335329, 0.0336106, 0.0336609, 0.033648", \
            "0.0337088, 0.0339771, 0.034075, 0.0341692, 0.0342457, 0.0342973, 0.0343131", \
            "0.0358287, 0.0360954, 0.0361923, 0.036285, 0.0363596, 0.0364101, 0.0364395", \
            "0.0403759, 0.0406405, 0.0407359, 0.0408266, 0.0408997, 0.0409484, 0.0409779", \
            "0.0486023, 0.0488641, 0.0489579, 0.0490471, 0.0491184, 0.0491658, 0.049193" \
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
