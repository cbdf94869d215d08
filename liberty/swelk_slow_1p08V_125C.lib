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
  cell (swtspcn_1) {
    area : 41.1264;
    cell_leakage_power : 3.35705e+06;
    leakage_power () {
      value : 1012.19;
      when : "!CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 490.202;
      when : "!CLK&!A&!B&Q";
    }
    leakage_power () {
      value : 1090.16;
      when : "!CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 568.16;
      when : "!CLK&!A&B&Q";
    }
    leakage_power () {
      value : 1012.21;
      when : "!CLK&A&!B&!Q";
    }
    leakage_power () {
      value : 490.211;
      when : "!CLK&A&!B&Q";
    }
    leakage_power () {
      value : 1093.18;
      when : "!CLK&A&B&!Q";
    }
    leakage_power () {
      value : 571.191;
      when : "!CLK&A&B&Q";
    }
    leakage_power () {
      value : 647.69;
      when : "CLK&A&B&Q";
    }
    leakage_power () {
      value : 159.236;
      when : "CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 4.02708e+07;
      when : "CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 6668.87;
      when : "CLK&A&!B&!Q";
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
      capacitance : 0.00373;
      rise_capacitance : 0.00360273;
      fall_capacitance : 0.00385727;
      clock : true;
      min_pulse_width_high : 0.277277;
      min_pulse_width_low : 0.204083;
      internal_power () {
        rise_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00714226, 0.00675369, 0.00634315, 0.00602637, 0.00596094, 0.00614972, 0.00674269");
        }
        fall_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00224638, 0.00214793, 0.00212421, 0.00212411, 0.0021778, 0.00234107, 0.0027477");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015428;
      rise_capacitance : 0.00131373;
      fall_capacitance : 0.00177188;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.281575, 0.267705, 0.654609", \
            "0.415059, 0.393887, 0.733298", \
            "0.666094, 0.620895, 0.891017" \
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
            "-0.255178, -0.248828, -0.438675", \
            "-0.39236, -0.379489, -0.567477", \
            "-0.648819, -0.610189, -0.784246" \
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
            "-0.0440771, -0.101064, -0.0941719", \
            "-0.165869, -0.231005, -0.272087", \
            "-0.436406, -0.447829, -0.567936" \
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
            "0.0738657, 0.155309, 0.225053", \
            "0.207041, 0.273998, 0.355763", \
            "0.524639, 0.512405, 0.62912" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00163946;
      rise_capacitance : 0.00148349;
      fall_capacitance : 0.00179543;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.303873, 0.290078, 0.704375", \
            "0.418916, 0.401058, 0.735974", \
            "0.633938, 0.595916, 0.830598" \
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
            "-0.278091, -0.27272, -0.482296", \
            "-0.396495, -0.386418, -0.564731", \
            "-0.61585, -0.584208, -0.722709" \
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
            "-0.038373, -0.0925781, -0.0765625", \
            "-0.136553, -0.161345, -0.135598", \
            "-0.343766, -0.261382, -0.155817" \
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
            "0.0619997, 0.138481, 0.19978", \
            "0.178454, 0.217316, 0.255403", \
            "0.440067, 0.358303, 0.313685" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.200105;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.484325, 0.562611, 0.609277, 0.684822, 0.810274, 1.01862, 1.36536", \
            "0.514147, 0.59246, 0.639111, 0.714643, 0.840088, 1.04843, 1.39518", \
            "0.539683, 0.618001, 0.664643, 0.740183, 0.865629, 1.07398, 1.42073", \
            "0.586731, 0.665041, 0.711679, 0.787207, 0.912652, 1.121, 1.46776", \
            "0.664175, 0.742499, 0.789141, 0.864662, 0.990104, 1.19846, 1.54522", \
            "0.776358, 0.85464, 0.901268, 0.976776, 1.1022, 1.31055, 1.65731", \
            "0.922129, 1.0004, 1.04699, 1.12248, 1.24789, 1.45622, 1.80295" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.0445917, 0.124917, 0.186589, 0.291489, 0.469366, 0.766879, 1.263", \
            "0.0450283, 0.12504, 0.186621, 0.291504, 0.46938, 0.766886, 1.26301", \
            "0.044965, 0.12503, 0.186632, 0.291509, 0.469379, 0.766886, 1.26301", \
            "0.0450221, 0.125024, 0.186637, 0.291501, 0.469377, 0.76689, 1.26301", \
            "0.0449648, 0.125037, 0.186644, 0.291515, 0.469379, 0.766889, 1.26301", \
            "0.0450344, 0.125046, 0.186627, 0.2915, 0.469379, 0.766886, 1.26302", \
            "0.045047, 0.125032, 0.186656, 0.291512, 0.469375, 0.766893, 1.26301" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.305239, 0.382701, 0.424883, 0.490597, 0.597911, 0.775404, 1.07055", \
            "0.34192, 0.419301, 0.461457, 0.527152, 0.634461, 0.811958, 1.10711", \
            "0.382118, 0.459442, 0.50158, 0.567269, 0.674581, 0.852082, 1.14724", \
            "0.466453, 0.543722, 0.585842, 0.651528, 0.758849, 0.936361, 1.23153", \
            "0.628699, 0.70588, 0.747989, 0.813689, 0.921038, 1.09859, 1.39378", \
            "0.919824, 0.997157, 1.03929, 1.10505, 1.21245, 1.39004, 1.68528", \
            "1.44488, 1.52236, 1.56451, 1.63028, 1.73771, 1.91538, 2.21067" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.0464303, 0.113275, 0.161131, 0.242798, 0.382965, 0.619579, 1.01551", \
            "0.0467402, 0.113412, 0.161226, 0.242837, 0.382983, 0.619588, 1.01552", \
            "0.0467582, 0.113429, 0.161241, 0.242841, 0.382985, 0.619586, 1.01551", \
            "0.0467932, 0.11346, 0.161262, 0.242853, 0.382988, 0.619587, 1.01551", \
            "0.0468823, 0.113553, 0.161289, 0.242877, 0.382993, 0.619593, 1.01552", \
            "0.0474772, 0.113856, 0.161554, 0.243016, 0.383066, 0.619609, 1.01552", \
            "0.0480602, 0.114194, 0.161708, 0.243091, 0.383073, 0.619626, 1.01554" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.462697, 0.540934, 0.587567, 0.663062, 0.788438, 0.996675, 1.34327", \
            "0.49883, 0.577097, 0.623712, 0.699195, 0.824565, 1.0328, 1.37939", \
            "0.53386, 0.612126, 0.658746, 0.734228, 0.859598, 1.06783, 1.41442", \
            "0.599942, 0.678216, 0.724832, 0.800311, 0.925679, 1.13391, 1.4805", \
            "0.706119, 0.784379, 0.830983, 0.906458, 1.03183, 1.24007, 1.58666", \
            "0.850971, 0.929235, 0.975838, 1.05131, 1.17668, 1.38492, 1.73151", \
            "1.03363, 1.11189, 1.15847, 1.23394, 1.3593, 1.56755, 1.91415" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.044591, 0.124917, 0.186589, 0.291489, 0.469366, 0.766879, 1.263", \
            "0.0450363, 0.125039, 0.186623, 0.2915, 0.46938, 0.766888, 1.26301", \
            "0.0450198, 0.12504, 0.186623, 0.291505, 0.46938, 0.766887, 1.26301", \
            "0.0448846, 0.125011, 0.186636, 0.29151, 0.469377, 0.766888, 1.26301", \
            "0.0450234, 0.125024, 0.186641, 0.291504, 0.469376, 0.76689, 1.26301", \
            "0.0450711, 0.125057, 0.18663, 0.291505, 0.469381, 0.766889, 1.26301", \
            "0.0450942, 0.125063, 0.186642, 0.291504, 0.469381, 0.76689, 1.26301" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.485431, 0.563658, 0.610284, 0.685767, 0.811125, 1.01933, 1.36587", \
            "0.517803, 0.59606, 0.642663, 0.718133, 0.843485, 1.05169, 1.39823", \
            "0.547649, 0.625903, 0.672504, 0.747976, 0.873325, 1.08152, 1.42806", \
            "0.603613, 0.681866, 0.728477, 0.803943, 0.929286, 1.13748, 1.484", \
            "0.696254, 0.774494, 0.821084, 0.896538, 1.02187, 1.23006, 1.57656", \
            "0.819819, 0.898048, 0.944624, 1.02006, 1.14537, 1.35353, 1.69999", \
            "0.957029, 1.03524, 1.08179, 1.1572, 1.28248, 1.49059, 1.83698" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.0445972, 0.124915, 0.186589, 0.291488, 0.469365, 0.766878, 1.263", \
            "0.0450244, 0.125024, 0.186637, 0.291502, 0.469376, 0.76689, 1.26301", \
            "0.0450351, 0.125031, 0.186634, 0.291498, 0.469378, 0.76689, 1.26301", \
            "0.0450068, 0.125038, 0.186626, 0.291506, 0.46938, 0.766886, 1.26301", \
            "0.0450292, 0.125027, 0.18664, 0.291504, 0.469376, 0.76689, 1.26301", \
            "0.0450593, 0.125046, 0.186647, 0.291506, 0.469377, 0.766891, 1.26301", \
            "0.0450498, 0.125043, 0.18666, 0.291516, 0.469375, 0.766891, 1.26301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.0280458, 0.0283283, 0.0284312, 0.0285306, 0.028609, 0.0286514, 0.0285787", \
            "0.0278512, 0.0281313, 0.028234, 0.0283313, 0.0284105, 0.0284576, 0.0284267", \
            "0.0276826, 0.0279618, 0.0280643, 0.0281618, 0.0282394, 0.0282893, 0.0282836", \
            "0.027429, 0.0277064, 0.027808, 0.0279042, 0.02798, 0.028031, 0.0280497", \
            "0.0274138, 0.0276882, 0.0277879, 0.0278824, 0.027957, 0.0280057, 0.0280347", \
            "0.0281342, 0.0284058, 0.0285032, 0.0285948, 0.0286669, 0.0287136, 0.0287408", \
            "0.0303632, 0.0306285, 0.0307227, 0.0308117, 0.0308824, 0.030928, 0.0309532" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.0179521, 0.0183207, 0.0184354, 0.0185237, 0.0185797, 0.0186103, 0.0186211", \
            "0.017965, 0.0183186, 0.0184299, 0.0185159, 0.0185706, 0.0186012, 0.0186119", \
            "0.0184628, 0.0188078, 0.0189159, 0.0190005, 0.0190553, 0.0190857, 0.0190958", \
            "0.020036, 0.0203697, 0.020474, 0.0205576, 0.0206134, 0.020644, 0.0206534", \
            "0.023374, 0.0236848, 0.0237845, 0.0238689, 0.0239288, 0.0239634, 0.0239748", \
            "0.029464, 0.0297439, 0.029839, 0.0299237, 0.0299887, 0.0300288, 0.0300435", \
            "0.0404795, 0.0407302, 0.0408186, 0.0409022, 0.0409711, 0.0410173, 0.041035" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.0111815, 0.00883401, 0.00737, 0.00493241, 0.000797096, -0.00615729, -0.0178723", \
            "0.0114225, 0.00906928, 0.00760405, 0.00516315, 0.0010231, -0.00593283, -0.0176204", \
            "0.0114762, 0.00912235, 0.00765644, 0.00521505, 0.00107469, -0.00587896, -0.0175426", \
            "0.0112395, 0.00888428, 0.00741791, 0.00497545, 0.000834125, -0.00611893, -0.0177588", \
            "0.010847, 0.00848944, 0.00702181, 0.00457764, 0.000435217, -0.00651929, -0.0181476", \
            "0.0103179, 0.00795847, 0.00648839, 0.00404292, -0.000101543, -0.00705724, -0.0186858", \
            "0.00973203, 0.00736884, 0.00589803, 0.00344988, -0.000695443, -0.00765249, -0.0192843" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0156082, 0.0260137, 0.0432227, 0.0720378, 0.120063, 0.200105");
          values ( \
            "0.0270895, 0.0273698, 0.0274726, 0.027571, 0.0276473, 0.0276878, 0.0276119", \
            "0.027101, 0.02738, 0.0274815, 0.0275791, 0.0276548, 0.0277003, 0.0276659", \
            "0.027094, 0.0273722, 0.0274735, 0.0275703, 0.0276459, 0.0276932, 0.0276836", \
            "0.0271263, 0.0274033, 0.027504, 0.0275996, 0.027674, 0.0277225, 0.0277374", \
            "0.0275212, 0.0277953, 0.0278944, 0.0279882, 0.0280615, 0.0281089, 0.0281354", \
            "0.0283561, 0.0286275, 0.0287244, 0.0288158, 0.0288877, 0.0289341, 0.0289606", \
            "0.0302275, 0.0304936, 0.0305881, 0.0306772, 0.0307478, 0.0307943, 0.0308217" \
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
