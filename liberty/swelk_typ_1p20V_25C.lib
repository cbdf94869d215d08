library (swelk_typ_1p20V_25C) {
  comment : "Swelk, corner typ: mos_tt, 1.2 V, 25 C, interconnect kit_typical. Written by scripts/liberty/characterize.tcl from ngspice runs of the extracted netlists.";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (swelk_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : swelk_typ_1p20V_25C;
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
    cell_leakage_power : 60.0935;
    leakage_power () {
      value : 40.6587;
      when : "!A&Y";
    }
    leakage_power () {
      value : 79.5282;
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
      capacitance : 0.00331084;
      rise_capacitance : 0.00335464;
      fall_capacitance : 0.00326705;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.312159;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243484, 0.0405807, 0.0674263, 0.112377, 0.187295, 0.312159");
          values ( \
            "0.0224957, 0.0888309, 0.133868, 0.208176, 0.332494, 0.53961, 0.884755", \
            "0.0454159, 0.122029, 0.167261, 0.241785, 0.366276, 0.573518, 0.918751", \
            "0.0574256, 0.155537, 0.200724, 0.27526, 0.399802, 0.607114, 0.952402", \
            "0.072696, 0.214256, 0.268136, 0.342869, 0.467383, 0.674709, 1.02004", \
            "0.0909614, 0.294912, 0.374718, 0.474135, 0.603364, 0.810605, 1.15585", \
            "0.110804, 0.398864, 0.516875, 0.665209, 0.851155, 1.08271, 1.42797", \
            "0.128367, 0.527066, 0.696921, 0.915335, 1.19327, 1.53923, 1.96763" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243484, 0.0405807, 0.0674263, 0.112377, 0.187295, 0.312159");
          values ( \
            "0.014168, 0.107553, 0.172679, 0.28046, 0.460926, 0.761703, 1.263", \
            "0.031297, 0.108, 0.1727, 0.280459, 0.460926, 0.761701, 1.263", \
            "0.0445968, 0.1175, 0.175114, 0.280465, 0.460924, 0.761698, 1.263", \
            "0.0657861, 0.153336, 0.199102, 0.289711, 0.46105, 0.761702, 1.263", \
            "0.0988024, 0.227215, 0.276339, 0.347679, 0.490525, 0.765422, 1.263", \
            "0.152187, 0.340975, 0.413418, 0.503906, 0.6237, 0.846248, 1.28423", \
            "0.242271, 0.512984, 0.622115, 0.757914, 0.927303, 1.14192, 1.48691" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243484, 0.0405807, 0.0674263, 0.112377, 0.187295, 0.312159");
          values ( \
            "0.0207021, 0.0736523, 0.109588, 0.168896, 0.268126, 0.433466, 0.709", \
            "0.0441667, 0.108683, 0.144792, 0.204261, 0.303616, 0.469041, 0.744632", \
            "0.0575175, 0.143862, 0.179956, 0.239426, 0.338816, 0.504279, 0.7799", \
            "0.0755799, 0.20206, 0.249283, 0.31044, 0.409729, 0.575158, 0.850777", \
            "0.0994639, 0.284834, 0.355568, 0.443026, 0.552596, 0.717698, 0.993113", \
            "0.130218, 0.397276, 0.503424, 0.635468, 0.799599, 1.00216, 1.27857", \
            "0.169223, 0.545949, 0.70182, 0.899475, 1.14799, 1.45438, 1.83081" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243484, 0.0405807, 0.0674263, 0.112377, 0.187295, 0.312159");
          values ( \
            "0.0106437, 0.0801176, 0.128685, 0.208976, 0.343477, 0.567623, 0.941215", \
            "0.0263297, 0.0812337, 0.128688, 0.208981, 0.343477, 0.567625, 0.941217", \
            "0.0390697, 0.092107, 0.132714, 0.209005, 0.343473, 0.567627, 0.941218", \
            "0.0595738, 0.128836, 0.159331, 0.222089, 0.344903, 0.567626, 0.941218", \
            "0.0924063, 0.196886, 0.23501, 0.284857, 0.381536, 0.576504, 0.941217", \
            "0.145913, 0.304741, 0.36236, 0.433087, 0.523144, 0.669932, 0.976303", \
            "0.236497, 0.472915, 0.562248, 0.671055, 0.804364, 0.970057, 1.20131" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243484, 0.0405807, 0.0674263, 0.112377, 0.187295, 0.312159");
          values ( \
            "0.00217047, 0.00270846, 0.0027614, 0.00278948, 0.00281205, 0.00282436, 0.0028317", \
            "0.00211457, 0.00243476, 0.00254819, 0.00264384, 0.00271729, 0.00276757, 0.00280106", \
            "0.00228072, 0.00235562, 0.0024503, 0.00255323, 0.00264584, 0.00271792, 0.00276872", \
            "0.00274947, 0.00243533, 0.00244819, 0.00250146, 0.00257881, 0.00265812, 0.00272461", \
            "0.00387528, 0.00295098, 0.00279868, 0.00269867, 0.00266055, 0.00267317, 0.00271165", \
            "0.00638289, 0.00449519, 0.00405154, 0.00364573, 0.00331055, 0.0030756, 0.00293914", \
            "0.0117179, 0.0083893, 0.00743891, 0.00647626, 0.00554911, 0.00473008, 0.00407664" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243484, 0.0405807, 0.0674263, 0.112377, 0.187295, 0.312159");
          values ( \
            "0.00207418, 0.00264609, 0.00267887, 0.00269512, 0.00271303, 0.00272255, 0.00272839", \
            "0.00194157, 0.00237613, 0.00248837, 0.00257565, 0.00263993, 0.00268221, 0.00270945", \
            "0.00207915, 0.0022698, 0.00238534, 0.00249224, 0.0025788, 0.00264206, 0.002684", \
            "0.00252047, 0.00229823, 0.00234756, 0.00242801, 0.002516, 0.00259197, 0.00264921", \
            "0.00362268, 0.00274501, 0.00262879, 0.00257187, 0.00257107, 0.00260363, 0.0026451", \
            "0.00611006, 0.004209, 0.00378744, 0.00342075, 0.0031386, 0.00295531, 0.00285326", \
            "0.0114295, 0.00801165, 0.0070528, 0.00610561, 0.00522229, 0.00447137, 0.00389294" \
          );
        }
      }
    }
  }
  cell (swinv_4) {
    area : 16.9344;
    cell_leakage_power : 240.371;
    leakage_power () {
      value : 162.635;
      when : "!A&Y";
    }
    leakage_power () {
      value : 318.107;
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
      capacitance : 0.0122925;
      rise_capacitance : 0.0124648;
      fall_capacitance : 0.0121203;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 1.24287;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0969439, 0.161573, 0.26846, 0.447433, 0.745722, 1.24287");
          values ( \
            "0.0178701, 0.0863479, 0.131333, 0.205603, 0.329872, 0.536895, 0.881918", \
            "0.0350631, 0.119679, 0.164838, 0.23928, 0.363684, 0.570827, 0.915917", \
            "0.0433429, 0.153202, 0.198335, 0.272789, 0.39724, 0.604436, 0.94957", \
            "0.0535625, 0.211132, 0.265613, 0.340418, 0.46484, 0.672036, 1.0172", \
            "0.0650896, 0.290474, 0.371117, 0.471211, 0.600761, 0.807901, 1.15297", \
            "0.0760875, 0.392549, 0.511652, 0.660898, 0.847609, 1.07979, 1.42494", \
            "0.0824144, 0.518262, 0.689442, 0.908969, 1.18785, 1.53462, 1.9638" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0969439, 0.161573, 0.26846, 0.447433, 0.745722, 1.24287");
          values ( \
            "0.00920386, 0.105343, 0.170623, 0.278597, 0.459394, 0.760745, 1.263", \
            "0.0255252, 0.106009, 0.170606, 0.278589, 0.459398, 0.760747, 1.263", \
            "0.0365364, 0.115919, 0.17329, 0.278581, 0.459399, 0.760748, 1.263", \
            "0.0538076, 0.152208, 0.197849, 0.288263, 0.459567, 0.760746, 1.263", \
            "0.0818503, 0.225368, 0.275155, 0.346724, 0.489585, 0.764664, 1.263", \
            "0.128697, 0.337868, 0.411223, 0.502589, 0.62319, 0.846077, 1.28463", \
            "0.211044, 0.508121, 0.618387, 0.75526, 0.92577, 1.14179, 1.48791" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0969439, 0.161573, 0.26846, 0.447433, 0.745722, 1.24287");
          values ( \
            "0.0167968, 0.0718529, 0.107886, 0.167387, 0.266946, 0.43283, 0.709281", \
            "0.0349565, 0.106939, 0.143121, 0.20276, 0.302426, 0.468386, 0.744884", \
            "0.0447154, 0.142042, 0.178292, 0.237922, 0.33761, 0.503602, 0.780125", \
            "0.057874, 0.199476, 0.247338, 0.308897, 0.408482, 0.57443, 0.850942", \
            "0.0749809, 0.281071, 0.352687, 0.440906, 0.551193, 0.716836, 0.993143", \
            "0.096852, 0.3918, 0.499113, 0.63218, 0.797263, 1.00082, 1.27827", \
            "0.124566, 0.538155, 0.695482, 0.894426, 1.14414, 1.45171, 1.82948" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0969439, 0.161573, 0.26846, 0.447433, 0.745722, 1.24287");
          values ( \
            "0.00745708, 0.0790196, 0.127991, 0.209079, 0.344841, 0.571113, 0.948239", \
            "0.0219306, 0.0803838, 0.127998, 0.209074, 0.344839, 0.571111, 0.948239", \
            "0.0324492, 0.0916389, 0.132361, 0.209121, 0.344836, 0.571108, 0.948239", \
            "0.0495287, 0.128516, 0.159409, 0.222584, 0.346385, 0.571111, 0.948236", \
            "0.0775047, 0.19587, 0.234797, 0.285644, 0.383361, 0.580166, 0.948239", \
            "0.124415, 0.302661, 0.361293, 0.433183, 0.524826, 0.673831, 0.983522", \
            "0.206932, 0.469213, 0.559809, 0.669949, 0.804909, 0.973013, 1.20837" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0969439, 0.161573, 0.26846, 0.447433, 0.745722, 1.24287");
          values ( \
            "0.0063089, 0.00863805, 0.0087985, 0.00891052, 0.00899303, 0.00903695, 0.00906679", \
            "0.0066645, 0.00772975, 0.00811058, 0.0084334, 0.00867612, 0.00884535, 0.00895395", \
            "0.00754112, 0.00749984, 0.00781195, 0.00815199, 0.00845821, 0.00869437, 0.00885799", \
            "0.00969544, 0.00790296, 0.00790126, 0.00804942, 0.0082874, 0.00853467, 0.00873945", \
            "0.0145917, 0.0100413, 0.00938723, 0.00893907, 0.00872609, 0.00870797, 0.00879444", \
            "0.0251144, 0.0162958, 0.0144726, 0.0128088, 0.0114283, 0.0104385, 0.00983479", \
            "0.047013, 0.0319754, 0.0281023, 0.0242011, 0.0204581, 0.0171567, 0.014514" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0969439, 0.161573, 0.26846, 0.447433, 0.745722, 1.24287");
          values ( \
            "0.00560582, 0.00830892, 0.00844977, 0.00853881, 0.00859488, 0.00862861, 0.00864781", \
            "0.00584969, 0.00741824, 0.00781868, 0.00813077, 0.00835361, 0.00850121, 0.00859863", \
            "0.00667218, 0.00709067, 0.00748474, 0.00785576, 0.00815643, 0.00837301, 0.00851559", \
            "0.00875239, 0.00730299, 0.00743507, 0.00769, 0.0079788, 0.00823151, 0.00842077", \
            "0.0135837, 0.00918736, 0.00866694, 0.00837693, 0.00830556, 0.00836978, 0.0084765", \
            "0.0240568, 0.0151445, 0.0134023, 0.0118829, 0.0106972, 0.00989984, 0.00942919", \
            "0.0459235, 0.0304831, 0.0265727, 0.0227289, 0.01915, 0.0161015, 0.0137359" \
          );
        }
      }
    }
  }
  cell (swbuf_4) {
    area : 24.192;
    cell_leakage_power : 317.076;
    leakage_power () {
      value : 370.328;
      when : "!A&!X";
    }
    leakage_power () {
      value : 263.825;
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
      capacitance : 0.00415278;
      rise_capacitance : 0.00428917;
      fall_capacitance : 0.00401639;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.23594;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964033, 0.160672, 0.266963, 0.444938, 0.741564, 1.23594");
          values ( \
            "0.0779666, 0.156461, 0.201688, 0.275869, 0.399686, 0.605805, 0.949186", \
            "0.112388, 0.190602, 0.235878, 0.310124, 0.433998, 0.640159, 0.983564", \
            "0.146162, 0.224458, 0.269723, 0.343994, 0.467911, 0.674112, 1.01755", \
            "0.198394, 0.281899, 0.326878, 0.400909, 0.524706, 0.730855, 1.07427", \
            "0.272903, 0.366915, 0.411959, 0.485698, 0.609037, 0.8147, 1.15784", \
            "0.3782, 0.489373, 0.535413, 0.60862, 0.731315, 0.93655, 1.279", \
            "0.530593, 0.666109, 0.717211, 0.791568, 0.913387, 1.11758, 1.45931" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964033, 0.160672, 0.266963, 0.444938, 0.741564, 1.23594");
          values ( \
            "0.0227053, 0.112453, 0.176537, 0.283597, 0.463388, 0.763184, 1.26291", \
            "0.0226936, 0.11247, 0.176551, 0.283605, 0.463385, 0.763186, 1.26291", \
            "0.0251684, 0.112607, 0.176593, 0.283614, 0.463382, 0.763187, 1.26291", \
            "0.034226, 0.11496, 0.177486, 0.283787, 0.463397, 0.763182, 1.26291", \
            "0.0483588, 0.122842, 0.18211, 0.28608, 0.464388, 0.763482, 1.26291", \
            "0.0697151, 0.140119, 0.193218, 0.292199, 0.467771, 0.765501, 1.264", \
            "0.102046, 0.174502, 0.219495, 0.308351, 0.476123, 0.770345, 1.26729" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964033, 0.160672, 0.266963, 0.444938, 0.741564, 1.23594");
          values ( \
            "0.069984, 0.137166, 0.17384, 0.233508, 0.332861, 0.498121, 0.773352", \
            "0.102952, 0.16997, 0.206719, 0.266453, 0.365854, 0.531144, 0.806393", \
            "0.132012, 0.200138, 0.236907, 0.296667, 0.396097, 0.561411, 0.836677", \
            "0.172662, 0.246216, 0.283302, 0.342883, 0.442105, 0.607302, 0.882503", \
            "0.224333, 0.307322, 0.344871, 0.404671, 0.503992, 0.668822, 0.943586", \
            "0.28434, 0.382812, 0.422097, 0.482113, 0.580824, 0.745419, 1.02019", \
            "0.345367, 0.466494, 0.511152, 0.573902, 0.672849, 0.836757, 1.11057" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964033, 0.160672, 0.266963, 0.444938, 0.741564, 1.23594");
          values ( \
            "0.0196578, 0.0887506, 0.136366, 0.216356, 0.35117, 0.576259, 0.951536", \
            "0.0195444, 0.0887637, 0.136405, 0.216361, 0.35116, 0.576258, 0.951533", \
            "0.0233898, 0.0892126, 0.136574, 0.216404, 0.351171, 0.576255, 0.951535", \
            "0.0317224, 0.0934071, 0.138925, 0.217434, 0.351365, 0.576264, 0.951536", \
            "0.0453565, 0.102088, 0.145161, 0.221556, 0.353797, 0.577475, 0.951791", \
            "0.0663255, 0.119841, 0.15805, 0.229517, 0.358644, 0.580954, 0.954167", \
            "0.0985087, 0.154035, 0.186576, 0.249633, 0.370742, 0.587698, 0.958866" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964033, 0.160672, 0.266963, 0.444938, 0.741564, 1.23594");
          values ( \
            "0.0214114, 0.0235243, 0.0237903, 0.0239709, 0.0240823, 0.0241485, 0.0241896", \
            "0.0209584, 0.022681, 0.0230252, 0.0232886, 0.0234685, 0.0235816, 0.0236486", \
            "0.0210433, 0.0223276, 0.0226977, 0.0230162, 0.0232587, 0.0234243, 0.0235268", \
            "0.0217836, 0.0223231, 0.0226738, 0.0230187, 0.0233165, 0.0235423, 0.0236991", \
            "0.0238503, 0.0231077, 0.0233737, 0.0236889, 0.0240057, 0.0242785, 0.0244839", \
            "0.0285063, 0.0256175, 0.0257139, 0.0259197, 0.0261903, 0.0264691, 0.0267127", \
            "0.0380228, 0.0318182, 0.0316222, 0.0316047, 0.0317272, 0.0319338, 0.0321623" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964033, 0.160672, 0.266963, 0.444938, 0.741564, 1.23594");
          values ( \
            "0.0210572, 0.0234849, 0.0237046, 0.0238483, 0.023938, 0.0239922, 0.0240257", \
            "0.0206267, 0.0227697, 0.0230995, 0.0233325, 0.0234898, 0.0235875, 0.0236501", \
            "0.0207343, 0.0224423, 0.022831, 0.0231349, 0.0233504, 0.0234935, 0.0235831", \
            "0.0214909, 0.02241, 0.022822, 0.0231847, 0.0234699, 0.0236699, 0.0238027", \
            "0.0235692, 0.0231397, 0.0235004, 0.0238746, 0.0242102, 0.0244713, 0.024655", \
            "0.0282679, 0.0256146, 0.0258219, 0.0261238, 0.0264539, 0.0267517, 0.0269835", \
            "0.0378911, 0.0318481, 0.0317549, 0.0318513, 0.0320718, 0.0323394, 0.0325937" \
          );
        }
      }
    }
  }
  cell (swtie) {
    area : 16.9344;
    cell_leakage_power : 45.8726;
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
