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
  default_max_transition : 1.263;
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
      capacitance : 0.00332287;
      rise_capacitance : 0.00337049;
      fall_capacitance : 0.00327526;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.312188;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0225589, 0.0889645, 0.134012, 0.208338, 0.332668, 0.539805, 0.884981", \
            "0.0454159, 0.122035, 0.167271, 0.241802, 0.366306, 0.573568, 0.918831", \
            "0.0574256, 0.155544, 0.200734, 0.275277, 0.399842, 0.607164, 0.952482", \
            "0.072696, 0.214265, 0.268146, 0.342886, 0.467414, 0.674759, 1.02012", \
            "0.0909614, 0.294925, 0.374734, 0.47416, 0.603394, 0.810654, 1.15593", \
            "0.110804, 0.39888, 0.516899, 0.66524, 0.851195, 1.08276, 1.42805", \
            "0.128367, 0.527093, 0.696956, 0.91538, 1.19333, 1.5393, 1.96771" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0138154, 0.107515, 0.172687, 0.280475, 0.460961, 0.761768, 1.26312", \
            "0.031297, 0.108009, 0.172715, 0.280484, 0.460971, 0.761774, 1.26312", \
            "0.0445968, 0.117508, 0.175128, 0.28049, 0.460969, 0.76177, 1.26312", \
            "0.0657861, 0.153342, 0.199113, 0.289734, 0.461093, 0.761774, 1.26312", \
            "0.0988024, 0.227223, 0.276349, 0.3477, 0.490563, 0.765491, 1.26312", \
            "0.152187, 0.340983, 0.413433, 0.503925, 0.623733, 0.846307, 1.28434", \
            "0.242271, 0.513002, 0.622137, 0.757942, 0.927339, 1.14196, 1.487" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0207382, 0.0737935, 0.109736, 0.169056, 0.268301, 0.433656, 0.709216", \
            "0.0441667, 0.108688, 0.144801, 0.204274, 0.30364, 0.46908, 0.744696", \
            "0.0575175, 0.143868, 0.179964, 0.23944, 0.33884, 0.504318, 0.779964", \
            "0.0755799, 0.202068, 0.249292, 0.310453, 0.409753, 0.575197, 0.850841", \
            "0.0994639, 0.284846, 0.355582, 0.443044, 0.552621, 0.717738, 0.993177", \
            "0.130218, 0.397293, 0.503445, 0.635495, 0.799634, 1.0022, 1.27863", \
            "0.169223, 0.545974, 0.701851, 0.899516, 1.14804, 1.45444, 1.83088" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0102748, 0.0800919, 0.128661, 0.208989, 0.343496, 0.567672, 0.941299", \
            "0.0263297, 0.0812397, 0.128699, 0.209, 0.343509, 0.567679, 0.941304", \
            "0.0390697, 0.0921126, 0.132724, 0.209024, 0.343506, 0.567681, 0.941305", \
            "0.0595738, 0.128841, 0.159339, 0.222105, 0.344935, 0.56768, 0.941304", \
            "0.0924063, 0.196892, 0.235018, 0.284869, 0.381562, 0.576555, 0.941304", \
            "0.145913, 0.304751, 0.362371, 0.433101, 0.523164, 0.669971, 0.97638", \
            "0.236497, 0.47293, 0.562265, 0.671077, 0.804392, 0.970092, 1.20137" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.00221534, 0.00272751, 0.00277512, 0.00280641, 0.00282645, 0.0028392, 0.00284647", \
            "0.00211457, 0.00243485, 0.0025482, 0.00264389, 0.00271662, 0.00276777, 0.00280174", \
            "0.00228072, 0.00235564, 0.00245016, 0.00255327, 0.00264587, 0.00271778, 0.00276893", \
            "0.00274947, 0.00243535, 0.00244812, 0.00250143, 0.0025793, 0.00265813, 0.00272405", \
            "0.00387528, 0.00295093, 0.0027986, 0.0026987, 0.00266043, 0.00267341, 0.00271196", \
            "0.00638289, 0.00449502, 0.0040515, 0.00364566, 0.00331045, 0.00307524, 0.00293934", \
            "0.0117179, 0.00838912, 0.00743875, 0.00647607, 0.00554886, 0.00473025, 0.0040764" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.00213939, 0.00265013, 0.00268948, 0.00271478, 0.00273111, 0.00274067, 0.00274698", \
            "0.00194157, 0.00237619, 0.00248835, 0.00257562, 0.00263981, 0.00268186, 0.00270897", \
            "0.00207915, 0.00226983, 0.00238539, 0.00249227, 0.00257929, 0.0026417, 0.00268413", \
            "0.00252047, 0.00229819, 0.00234755, 0.00242804, 0.00251589, 0.00259222, 0.00264933", \
            "0.00362268, 0.00274496, 0.00262876, 0.00257183, 0.00257095, 0.00260387, 0.00264462", \
            "0.00611006, 0.00420892, 0.00378732, 0.00342068, 0.00313845, 0.00295494, 0.00285337", \
            "0.0114295, 0.00801147, 0.00705263, 0.00610543, 0.00522208, 0.00447155, 0.00389302" \
          );
        }
      }
    }
  }
  cell (swinv_4) {
    area : 16.9344;
    cell_leakage_power : 240.366;
    leakage_power () {
      value : 162.63;
      when : "!A&Y";
    }
    leakage_power () {
      value : 318.101;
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
      capacitance : 0.01233;
      rise_capacitance : 0.0125226;
      fall_capacitance : 0.0121373;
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
            "0.0179178, 0.0864706, 0.131471, 0.205744, 0.330005, 0.537042, 0.882063", \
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
            "0.00896185, 0.105305, 0.170596, 0.278579, 0.459389, 0.760742, 1.263", \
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
            "0.0168787, 0.0719855, 0.108031, 0.167534, 0.267094, 0.432982, 0.709432", \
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
            "0.0068738, 0.0789548, 0.127982, 0.209062, 0.344827, 0.571104, 0.948234", \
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
            "0.00649779, 0.0086994, 0.00885638, 0.00896521, 0.0090315, 0.00907295, 0.0090995", \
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
            "0.00601246, 0.0083792, 0.00851974, 0.00860948, 0.00866557, 0.00869993, 0.00872274", \
            "0.00584969, 0.00741824, 0.00781868, 0.00813077, 0.00835361, 0.00850121, 0.00859863", \
            "0.00667218, 0.00709067, 0.00748474, 0.00785576, 0.00815643, 0.00837301, 0.00851559", \
            "0.00875239, 0.00730299, 0.00743507, 0.00769, 0.0079788, 0.00823151, 0.00842077", \
            "0.0135837, 0.00918736, 0.00866694, 0.00837693, 0.00830556, 0.00836978, 0.0084765", \
            "0.0240568, 0.0151445, 0.0134023, 0.0118829, 0.0106972, 0.00989984, 0.00942918", \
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
      capacitance : 0.00416403;
      rise_capacitance : 0.00430888;
      fall_capacitance : 0.00401917;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 1.23595;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964041, 0.160674, 0.266965, 0.444942, 0.74157, 1.23595");
          values ( \
            "0.0780641, 0.15657, 0.201807, 0.275991, 0.399813, 0.605935, 0.94932", \
            "0.112388, 0.190602, 0.235879, 0.310125, 0.434001, 0.640163, 0.983571", \
            "0.146162, 0.224459, 0.269725, 0.343996, 0.467914, 0.674116, 1.01755", \
            "0.198394, 0.281899, 0.326879, 0.40091, 0.524709, 0.730859, 1.07428", \
            "0.272903, 0.366916, 0.411961, 0.485699, 0.60904, 0.814704, 1.15785", \
            "0.3782, 0.489373, 0.535414, 0.608621, 0.731318, 0.936554, 1.27901", \
            "0.530593, 0.66611, 0.717212, 0.791569, 0.91339, 1.11758, 1.45932" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964041, 0.160674, 0.266965, 0.444942, 0.74157, 1.23595");
          values ( \
            "0.0223631, 0.112412, 0.176525, 0.283595, 0.463384, 0.763186, 1.26292", \
            "0.0226936, 0.112471, 0.176553, 0.283607, 0.463389, 0.763192, 1.26292", \
            "0.0251684, 0.112608, 0.176595, 0.283616, 0.463386, 0.763193, 1.26292", \
            "0.034226, 0.114961, 0.177488, 0.283789, 0.463401, 0.763188, 1.26292", \
            "0.0483588, 0.122843, 0.182112, 0.286082, 0.464392, 0.763488, 1.26292", \
            "0.0697151, 0.14012, 0.19322, 0.292201, 0.467775, 0.765507, 1.26401", \
            "0.102046, 0.174503, 0.219497, 0.308353, 0.476127, 0.770351, 1.2673" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964041, 0.160674, 0.266965, 0.444942, 0.74157, 1.23595");
          values ( \
            "0.0700865, 0.137287, 0.173968, 0.23364, 0.332996, 0.498257, 0.77349", \
            "0.102952, 0.169971, 0.20672, 0.266454, 0.365856, 0.531147, 0.806399", \
            "0.132012, 0.200138, 0.236908, 0.296668, 0.396099, 0.561414, 0.836683", \
            "0.172662, 0.246209, 0.283303, 0.342884, 0.442107, 0.607305, 0.882509", \
            "0.224333, 0.307322, 0.344872, 0.404672, 0.503996, 0.668825, 0.943591", \
            "0.28434, 0.382812, 0.422098, 0.482114, 0.580826, 0.745423, 1.0202", \
            "0.345367, 0.466494, 0.511153, 0.573903, 0.672852, 0.836761, 1.11057" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964041, 0.160674, 0.266965, 0.444942, 0.74157, 1.23595");
          values ( \
            "0.0193162, 0.0886907, 0.136358, 0.216341, 0.35116, 0.576257, 0.951538", \
            "0.0195444, 0.0887643, 0.136406, 0.216363, 0.351163, 0.576263, 0.95154", \
            "0.0233898, 0.0892132, 0.136576, 0.216406, 0.351174, 0.57626, 0.951542", \
            "0.0317224, 0.0934069, 0.138927, 0.217436, 0.351368, 0.576269, 0.951544", \
            "0.0453565, 0.102088, 0.145163, 0.221557, 0.3538, 0.57748, 0.951799", \
            "0.0663255, 0.119841, 0.158051, 0.229518, 0.358647, 0.580958, 0.954174", \
            "0.0985087, 0.154035, 0.186577, 0.249635, 0.370745, 0.587702, 0.958874" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964041, 0.160674, 0.266965, 0.444942, 0.74157, 1.23595");
          values ( \
            "0.0214611, 0.0235283, 0.0238058, 0.0239852, 0.024096, 0.0241618, 0.0241981", \
            "0.0209584, 0.0226811, 0.023025, 0.0232884, 0.0234686, 0.0235815, 0.0236474", \
            "0.0210433, 0.0223276, 0.0226974, 0.023016, 0.0232588, 0.0234242, 0.0235316", \
            "0.0217836, 0.0223231, 0.0226736, 0.0230185, 0.0233166, 0.0235421, 0.0236979", \
            "0.0238503, 0.0231077, 0.0233741, 0.0236887, 0.0240058, 0.024279, 0.0244887", \
            "0.0285063, 0.0256175, 0.0257136, 0.0259201, 0.0261905, 0.0264689, 0.0267115", \
            "0.0380228, 0.0318182, 0.0316219, 0.0316045, 0.0317273, 0.0319337, 0.0321671" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0964041, 0.160674, 0.266965, 0.444942, 0.74157, 1.23595");
          values ( \
            "0.0210516, 0.0235016, 0.0237225, 0.0238677, 0.0239547, 0.0240108, 0.0240442", \
            "0.0206267, 0.0227683, 0.0230993, 0.0233343, 0.0234897, 0.0235874, 0.0236457", \
            "0.0207343, 0.0224417, 0.0228313, 0.0231341, 0.0233511, 0.0234928, 0.0235801", \
            "0.0214909, 0.0224101, 0.0228218, 0.0231851, 0.023469, 0.0236698, 0.0238005", \
            "0.0235692, 0.0231398, 0.0235002, 0.023875, 0.0242075, 0.0244713, 0.0246533", \
            "0.0282679, 0.0256147, 0.0258225, 0.0261235, 0.0264543, 0.0267514, 0.0269883", \
            "0.0378911, 0.0318481, 0.0317548, 0.0318516, 0.032072, 0.0323399, 0.0325924" \
          );
        }
      }
    }
  }
  cell (swtie) {
    area : 16.9344;
    cell_leakage_power : 45.732;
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
    cell_leakage_power : 204.073;
    leakage_power () {
      value : 199.269;
      when : "!CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 142.994;
      when : "!CLK&!A&!B&Q";
    }
    leakage_power () {
      value : 211.34;
      when : "!CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 155.065;
      when : "!CLK&!A&B&Q";
    }
    leakage_power () {
      value : 197.957;
      when : "!CLK&A&!B&!Q";
    }
    leakage_power () {
      value : 141.682;
      when : "!CLK&A&!B&Q";
    }
    leakage_power () {
      value : 210.351;
      when : "!CLK&A&B&!Q";
    }
    leakage_power () {
      value : 154.076;
      when : "!CLK&A&B&Q";
    }
    leakage_power () {
      value : 249.925;
      when : "CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 292.239;
      when : "CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 262.222;
      when : "CLK&A&!B&!Q";
    }
    leakage_power () {
      value : 231.754;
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
      capacitance : 0.00645789;
      rise_capacitance : 0.00638826;
      fall_capacitance : 0.00652751;
      clock : true;
      min_pulse_width_high : 0.243199;
      min_pulse_width_low : 0.172904;
      internal_power () {
        rise_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.01231, 0.0110823, 0.0105506, 0.0104415, 0.0108168, 0.0120153, 0.0150252");
        }
        fall_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00446761, 0.0040109, 0.00396248, 0.00405466, 0.00445175, 0.00548788, 0.00795326");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00167814;
      rise_capacitance : 0.00147249;
      fall_capacitance : 0.00188379;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.217793, 0.267705, 0.744953", \
            "0.401172, 0.404131, 0.822507", \
            "1.0803, 0.830536, 1.20774" \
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
            "-0.203792, -0.247526, -0.533162", \
            "-0.353147, -0.391384, -0.668203", \
            "-0.762371, -0.789499, -1.10944" \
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
            "-0.0331875, -0.0802344, -0.0604844", \
            "-0.102607, -0.138808, -0.154332", \
            "-0.286344, -0.169497, -0.103666" \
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
            "0.0672825, 0.135986, 0.184133", \
            "0.185204, 0.200725, 0.251334", \
            "0.49396, 0.289497, 0.248308" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017612;
      rise_capacitance : 0.00161788;
      fall_capacitance : 0.00190451;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.233868, 0.283906, 0.776344", \
            "0.405801, 0.404644, 0.843025", \
            "1.06192, 0.785039, 1.17657" \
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
            "-0.217728, -0.262606, -0.558141", \
            "-0.349482, -0.390452, -0.679785", \
            "-0.715859, -0.74523, -1.07037" \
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
            "-0.028002, -0.0624902, -0.0290937", \
            "-0.107236, -0.108588, -0.0588779", \
            "-0.301656, -0.149871, -0.0127197" \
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
            "0.057041, 0.120707, 0.159178", \
            "0.183083, 0.186363, 0.200685", \
            "0.519312, 0.303109, 0.21237" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.310845;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.367739, 0.442523, 0.487939, 0.562364, 0.686495, 0.893042, 1.23708", \
            "0.396679, 0.471524, 0.516916, 0.591326, 0.715449, 0.92199, 1.26603", \
            "0.424899, 0.499736, 0.545135, 0.619545, 0.743666, 0.950208, 1.29425", \
            "0.481586, 0.556415, 0.601803, 0.676216, 0.800341, 1.00688, 1.35092", \
            "0.588804, 0.663676, 0.709063, 0.783472, 0.907595, 1.11414, 1.45818", \
            "0.784675, 0.859492, 0.904876, 0.979288, 1.10341, 1.30996, 1.654", \
            "1.14008, 1.21491, 1.26029, 1.3347, 1.45882, 1.66537, 2.00941" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.028456, 0.113434, 0.17711, 0.283956, 0.463658, 0.763392, 1.263", \
            "0.0291333, 0.113537, 0.17713, 0.283966, 0.463675, 0.763398, 1.263", \
            "0.0291566, 0.113525, 0.177144, 0.283973, 0.463671, 0.763401, 1.26301", \
            "0.029026, 0.113528, 0.17713, 0.283973, 0.463675, 0.763401, 1.263", \
            "0.0291933, 0.113533, 0.177149, 0.283975, 0.463672, 0.763402, 1.26301", \
            "0.0290211, 0.113529, 0.177133, 0.283973, 0.463676, 0.763401, 1.26301", \
            "0.0291602, 0.113522, 0.177148, 0.283977, 0.463672, 0.763405, 1.26301" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.199334, 0.269313, 0.30698, 0.367053, 0.466431, 0.631492, 0.906283", \
            "0.236873, 0.306782, 0.344423, 0.404481, 0.503854, 0.668917, 0.943709", \
            "0.277161, 0.347007, 0.384646, 0.444706, 0.544084, 0.709149, 0.983944", \
            "0.355901, 0.425683, 0.463321, 0.523394, 0.622786, 0.787863, 1.06267", \
            "0.497989, 0.56787, 0.605538, 0.665635, 0.765055, 0.930153, 1.20497", \
            "0.750133, 0.820085, 0.857769, 0.917894, 1.01734, 1.18248, 1.45732", \
            "1.20725, 1.27738, 1.31508, 1.37523, 1.47471, 1.63985, 1.91472" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.029356, 0.0940659, 0.139962, 0.218002, 0.350933, 0.573982, 0.94627", \
            "0.0298778, 0.0942255, 0.140028, 0.218023, 0.350952, 0.573995, 0.94628", \
            "0.0298313, 0.0942211, 0.140043, 0.218023, 0.350953, 0.573992, 0.946279", \
            "0.0299045, 0.0942593, 0.140042, 0.218029, 0.350953, 0.573996, 0.94628", \
            "0.0302183, 0.0943896, 0.140155, 0.218083, 0.350953, 0.573998, 0.946276", \
            "0.0305574, 0.0945204, 0.140219, 0.218101, 0.350982, 0.57401, 0.946292", \
            "0.0311462, 0.09472, 0.140309, 0.218131, 0.350979, 0.573992, 0.946279" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.347552, 0.422337, 0.467753, 0.542178, 0.666311, 0.87286, 1.21691", \
            "0.380366, 0.455211, 0.500601, 0.575012, 0.699135, 0.90568, 1.24972", \
            "0.418482, 0.493312, 0.538705, 0.613115, 0.737239, 0.943785, 1.28783", \
            "0.497341, 0.572161, 0.617555, 0.691964, 0.816091, 1.02263, 1.36667", \
            "0.643785, 0.718624, 0.76401, 0.838418, 0.962541, 1.16909, 1.51313", \
            "0.904276, 0.97911, 1.02449, 1.0989, 1.22303, 1.42957, 1.77361", \
            "1.38048, 1.45532, 1.5007, 1.57511, 1.69923, 1.90577, 2.24981" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.0284562, 0.113434, 0.177109, 0.283956, 0.463658, 0.763392, 1.263", \
            "0.0291549, 0.113524, 0.177144, 0.283973, 0.463671, 0.763402, 1.26301", \
            "0.0289836, 0.113509, 0.177144, 0.283978, 0.463669, 0.763403, 1.26301", \
            "0.0289866, 0.113517, 0.17714, 0.283977, 0.463673, 0.763402, 1.26301", \
            "0.029157, 0.113524, 0.177145, 0.283974, 0.463671, 0.763402, 1.26301", \
            "0.0290934, 0.113539, 0.177126, 0.283972, 0.463676, 0.763401, 1.263", \
            "0.0291875, 0.113534, 0.177147, 0.283973, 0.463672, 0.763398, 1.263" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.364196, 0.438982, 0.484396, 0.558822, 0.682954, 0.889502, 1.23355", \
            "0.395359, 0.470205, 0.515595, 0.590005, 0.714127, 0.920671, 1.26471", \
            "0.427271, 0.502096, 0.547486, 0.621902, 0.746028, 0.952569, 1.29661", \
            "0.494849, 0.569696, 0.615084, 0.689494, 0.813616, 1.02016, 1.3642", \
            "0.624738, 0.699579, 0.744964, 0.819373, 0.943497, 1.15004, 1.49408", \
            "0.858561, 0.933401, 0.978783, 1.05319, 1.17732, 1.38386, 1.7279", \
            "1.28232, 1.35715, 1.40253, 1.47694, 1.60106, 1.8076, 2.15165" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.0284507, 0.113437, 0.177109, 0.283956, 0.463658, 0.763392, 1.263", \
            "0.0291546, 0.113524, 0.177144, 0.283973, 0.463671, 0.763402, 1.26301", \
            "0.0289944, 0.113524, 0.177133, 0.283974, 0.463675, 0.763401, 1.26301", \
            "0.0291669, 0.113533, 0.177141, 0.283968, 0.463673, 0.7634, 1.263", \
            "0.0291676, 0.113539, 0.177138, 0.283964, 0.463674, 0.763398, 1.263", \
            "0.0291653, 0.113544, 0.177136, 0.283965, 0.463675, 0.763398, 1.263", \
            "0.0291, 0.113542, 0.17713, 0.283973, 0.463676, 0.763403, 1.26301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.0467308, 0.0471513, 0.0472757, 0.0473792, 0.0474523, 0.0474966, 0.0475178", \
            "0.0465833, 0.0469959, 0.0471205, 0.0472218, 0.0472936, 0.0473384, 0.0473617", \
            "0.04706, 0.0474724, 0.0475961, 0.0476971, 0.0477696, 0.0478137, 0.0478383", \
            "0.0487414, 0.0491526, 0.0492738, 0.0493748, 0.0494453, 0.0494884, 0.0495133", \
            "0.0530847, 0.0534945, 0.0536146, 0.0537142, 0.0537837, 0.0538254, 0.0538499", \
            "0.0619284, 0.062333, 0.0624516, 0.0625494, 0.0626168, 0.0626572, 0.0626799", \
            "0.0782057, 0.0786056, 0.0787226, 0.0788191, 0.0788857, 0.0789248, 0.0789445" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.0259564, 0.026514, 0.0266296, 0.0267052, 0.026746, 0.0267602, 0.0267594", \
            "0.026377, 0.0269081, 0.0270204, 0.027096, 0.0271382, 0.0271552, 0.0271547", \
            "0.0278328, 0.0283468, 0.0284588, 0.0285357, 0.02858, 0.0285981, 0.0285981", \
            "0.0311635, 0.0316494, 0.031762, 0.0318438, 0.0318932, 0.0319159, 0.031918", \
            "0.0374833, 0.0379159, 0.0380294, 0.0381177, 0.0381757, 0.0382055, 0.0382121", \
            "0.0490377, 0.0494319, 0.0495451, 0.0496386, 0.0497059, 0.049744, 0.0497559", \
            "0.0703355, 0.0706844, 0.0707945, 0.0708916, 0.070967, 0.0710123, 0.0710301" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.0415526, 0.0419718, 0.0420965, 0.0422004, 0.0422752, 0.0423216, 0.0423465", \
            "0.0420548, 0.0424685, 0.0425919, 0.0426946, 0.0427678, 0.0428141, 0.0428407", \
            "0.0432366, 0.0436495, 0.0437724, 0.0438753, 0.0439474, 0.0439925, 0.0440194", \
            "0.0463596, 0.0467712, 0.0468932, 0.0469942, 0.0470654, 0.0471099, 0.0471369", \
            "0.0526636, 0.0530709, 0.0531912, 0.0532905, 0.0533606, 0.0534039, 0.0534298", \
            "0.0637762, 0.0641813, 0.0642995, 0.0643973, 0.0644655, 0.0645067, 0.0645298", \
            "0.0836158, 0.0840176, 0.0841347, 0.0842313, 0.0842975, 0.0843359, 0.0843567" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242459, 0.0404098, 0.0671425, 0.111904, 0.186507, 0.310845");
          values ( \
            "0.0428117, 0.0432307, 0.0433554, 0.0434594, 0.0435335, 0.0435804, 0.0436049", \
            "0.0429703, 0.0433838, 0.0435073, 0.0436103, 0.0436835, 0.0437297, 0.0437553", \
            "0.0436056, 0.0440187, 0.0441417, 0.044244, 0.0443161, 0.0443617, 0.0443884", \
            "0.0458478, 0.0462595, 0.0463815, 0.0464826, 0.0465537, 0.0465982, 0.0466245", \
            "0.0510872, 0.0514949, 0.0516144, 0.0517137, 0.0517838, 0.051827, 0.0518529", \
            "0.0607201, 0.0611247, 0.0612422, 0.0613398, 0.0614087, 0.0614494, 0.0614731", \
            "0.0777116, 0.0781109, 0.0782273, 0.0783239, 0.078391, 0.0784302, 0.0784511" \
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
