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
  cell (swtspcn_1) {
    area : 41.1264;
    cell_leakage_power : 6.76836e+06;
    leakage_power () {
      value : 189.033;
      when : "!CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 133.854;
      when : "!CLK&!A&!B&Q";
    }
    leakage_power () {
      value : 201.099;
      when : "!CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 145.92;
      when : "!CLK&!A&B&Q";
    }
    leakage_power () {
      value : 187.712;
      when : "!CLK&A&!B&!Q";
    }
    leakage_power () {
      value : 132.537;
      when : "!CLK&A&!B&Q";
    }
    leakage_power () {
      value : 200.11;
      when : "!CLK&A&B&!Q";
    }
    leakage_power () {
      value : 144.935;
      when : "!CLK&A&B&Q";
    }
    leakage_power () {
      value : 210.632;
      when : "CLK&A&B&Q";
    }
    leakage_power () {
      value : -77.8195;
      when : "CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 8.12147e+07;
      when : "CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 4125.34;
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
      capacitance : 0.00394028;
      rise_capacitance : 0.00382434;
      fall_capacitance : 0.00405622;
      clock : true;
      min_pulse_width_high : 0.178006;
      min_pulse_width_low : 0.157031;
      internal_power () {
        rise_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0093912, 0.00833009, 0.00780226, 0.00758849, 0.00770533, 0.00834078, 0.0100788");
        }
        fall_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00277775, 0.00264694, 0.00264343, 0.00270024, 0.0028943, 0.0033857, 0.00457759");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00159975;
      rise_capacitance : 0.00132707;
      fall_capacitance : 0.00187244;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.182013, 0.213701, 0.595656", \
            "0.31168, 0.326788, 0.673528", \
            "0.524453, 0.510275, 0.845862" \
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
            "-0.167445, -0.188658, -0.335057", \
            "-0.300107, -0.311422, -0.476226", \
            "-0.516366, -0.502915, -0.705224" \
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
            "-0.038373, -0.0740625, -0.0474687", \
            "-0.155068, -0.198224, -0.219454", \
            "-0.325391, -0.400548, -0.520873" \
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
            "0.0549992, 0.114565, 0.144362", \
            "0.178936, 0.224587, 0.268582", \
            "0.522449, 0.440065, 0.553775" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00174076;
      rise_capacitance : 0.0015886;
      fall_capacitance : 0.00189293;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.187717, 0.220645, 0.610969", \
            "0.288535, 0.303227, 0.586103", \
            "0.421859, 0.405901, 0.602279" \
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
            "-0.172744, -0.19565, -0.342477", \
            "-0.276867, -0.28658, -0.404663", \
            "-0.411595, -0.396004, -0.488437" \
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
            "-0.0326689, -0.0640332, -0.0313906", \
            "-0.123438, -0.108588, -0.0606621", \
            "-0.277156, -0.142734, -0.0158997" \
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
            "0.0468887, 0.100007, 0.125269", \
            "0.149475, 0.152406, 0.160897", \
            "0.419706, 0.21767, 0.15363" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.31088;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.303779, 0.378539, 0.42399, 0.498452, 0.622626, 0.82923, 1.17335", \
            "0.329319, 0.404122, 0.449554, 0.523996, 0.648163, 0.85477, 1.1989", \
            "0.350879, 0.425685, 0.471115, 0.545563, 0.669733, 0.876341, 1.22048", \
            "0.386916, 0.461701, 0.507127, 0.581579, 0.705756, 0.912372, 1.25652", \
            "0.439192, 0.513967, 0.559388, 0.633836, 0.758011, 0.964631, 1.30879", \
            "0.508437, 0.583212, 0.628618, 0.703057, 0.827226, 1.03384, 1.37798", \
            "0.585804, 0.660557, 0.705945, 0.780369, 0.904524, 1.11111, 1.45521" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.0281784, 0.113369, 0.177077, 0.283946, 0.463657, 0.763391, 1.263", \
            "0.0287641, 0.113434, 0.177112, 0.283967, 0.463665, 0.763403, 1.26301", \
            "0.0288738, 0.113467, 0.177103, 0.283952, 0.463674, 0.763397, 1.263", \
            "0.0287497, 0.113455, 0.177104, 0.283965, 0.463674, 0.763401, 1.26301", \
            "0.0287232, 0.113443, 0.177107, 0.283958, 0.463677, 0.763403, 1.26301", \
            "0.028898, 0.113474, 0.177105, 0.283953, 0.463674, 0.763398, 1.26301", \
            "0.0289938, 0.113487, 0.17712, 0.283962, 0.463673, 0.763402, 1.263" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.189427, 0.259318, 0.296965, 0.357024, 0.456394, 0.621449, 0.896236", \
            "0.226673, 0.296494, 0.334116, 0.394162, 0.493529, 0.658585, 0.933373", \
            "0.266531, 0.336299, 0.37392, 0.433969, 0.533342, 0.698401, 0.973192", \
            "0.343435, 0.413134, 0.45076, 0.510825, 0.610215, 0.775287, 1.05009", \
            "0.481633, 0.551439, 0.589113, 0.649207, 0.748622, 0.913714, 1.18853", \
            "0.728823, 0.798693, 0.836364, 0.896485, 0.995933, 1.16107, 1.4359", \
            "1.18046, 1.25045, 1.28813, 1.34828, 1.44775, 1.61292, 1.88777" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.029145, 0.0939733, 0.139902, 0.21797, 0.35092, 0.573973, 0.946257", \
            "0.029675, 0.0941369, 0.139965, 0.217997, 0.350938, 0.573987, 0.946267", \
            "0.0296731, 0.0941472, 0.139979, 0.217997, 0.35094, 0.573986, 0.946267", \
            "0.029604, 0.094129, 0.14, 0.218011, 0.350935, 0.573987, 0.946264", \
            "0.0300687, 0.0943348, 0.140101, 0.218063, 0.350953, 0.573984, 0.946267", \
            "0.0303836, 0.0944523, 0.140143, 0.218066, 0.350974, 0.574003, 0.946283", \
            "0.0307815, 0.0945901, 0.140203, 0.218102, 0.350962, 0.573992, 0.946273" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.297899, 0.372621, 0.41805, 0.492477, 0.616601, 0.823132, 1.16715", \
            "0.334788, 0.409561, 0.454965, 0.529376, 0.65349, 0.860017, 1.20403", \
            "0.369729, 0.444506, 0.489909, 0.56432, 0.688433, 0.89496, 1.23898", \
            "0.431051, 0.50582, 0.55122, 0.625634, 0.749749, 0.956273, 1.30029", \
            "0.520345, 0.595094, 0.640494, 0.714907, 0.839022, 1.04555, 1.38956", \
            "0.642719, 0.717484, 0.762876, 0.837282, 0.961394, 1.16792, 1.51192", \
            "0.793146, 0.86787, 0.913258, 0.987662, 1.11177, 1.31829, 1.66228" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.0281828, 0.113367, 0.177077, 0.283945, 0.463657, 0.763391, 1.263", \
            "0.0288296, 0.113436, 0.177113, 0.283966, 0.463666, 0.763402, 1.26301", \
            "0.0288686, 0.113449, 0.177113, 0.283963, 0.463669, 0.763402, 1.26301", \
            "0.0288169, 0.113466, 0.177093, 0.283958, 0.463674, 0.763398, 1.263", \
            "0.0287269, 0.113488, 0.177107, 0.283958, 0.463674, 0.763397, 1.263", \
            "0.0289149, 0.113467, 0.177114, 0.283961, 0.463672, 0.763401, 1.26301", \
            "0.0287769, 0.113462, 0.17711, 0.283967, 0.463674, 0.763402, 1.26301" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.303532, 0.378252, 0.423679, 0.498103, 0.622224, 0.828755, 1.17278", \
            "0.333813, 0.40857, 0.453975, 0.528384, 0.652496, 0.859021, 1.20304", \
            "0.360753, 0.43553, 0.480929, 0.555339, 0.679449, 0.885971, 1.22999", \
            "0.407019, 0.48176, 0.527159, 0.601569, 0.72568, 0.932198, 1.27621", \
            "0.469528, 0.544273, 0.589666, 0.664069, 0.788173, 0.994685, 1.33868", \
            "0.539477, 0.614207, 0.659585, 0.733982, 0.858081, 1.06458, 1.40855", \
            "0.580864, 0.655584, 0.700945, 0.775325, 0.899408, 1.10588, 1.44979" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.0281685, 0.11337, 0.177078, 0.283946, 0.463657, 0.763392, 1.263", \
            "0.0287109, 0.113444, 0.177111, 0.283967, 0.46367, 0.763402, 1.26301", \
            "0.0288795, 0.113466, 0.177105, 0.283954, 0.463673, 0.763398, 1.26301", \
            "0.0287409, 0.113451, 0.177104, 0.283965, 0.463674, 0.763401, 1.26301", \
            "0.0287326, 0.113461, 0.177108, 0.283959, 0.463673, 0.763399, 1.26301", \
            "0.0287986, 0.113473, 0.177099, 0.283962, 0.463676, 0.7634, 1.26301", \
            "0.0289847, 0.113487, 0.17712, 0.283963, 0.463672, 0.763401, 1.26301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.0355082, 0.0359487, 0.0360769, 0.036182, 0.0362544, 0.0363006, 0.0363264", \
            "0.0351162, 0.0355511, 0.0356775, 0.0357812, 0.0358525, 0.0358992, 0.0359266", \
            "0.0347935, 0.0352269, 0.0353536, 0.0354558, 0.0355271, 0.0355715, 0.0355996", \
            "0.0345955, 0.0350243, 0.0351496, 0.0352513, 0.035321, 0.035365, 0.035393", \
            "0.0350785, 0.0355028, 0.0356262, 0.0357255, 0.0357933, 0.0358349, 0.0358607", \
            "0.0372129, 0.0376285, 0.0377485, 0.0378462, 0.0379127, 0.0379522, 0.0379749", \
            "0.0423995, 0.0428, 0.0429164, 0.0430128, 0.0430808, 0.043121, 0.0431417" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.0220107, 0.0225923, 0.0227119, 0.0227929, 0.0228422, 0.0228707, 0.0228864", \
            "0.0225207, 0.0230697, 0.0231855, 0.0232661, 0.0233156, 0.0233433, 0.023358", \
            "0.0239463, 0.0244783, 0.024593, 0.0246738, 0.0247241, 0.0247526, 0.0247668", \
            "0.027107, 0.0276074, 0.0277227, 0.0278077, 0.0278624, 0.0278947, 0.0279094", \
            "0.0330244, 0.0334797, 0.0335954, 0.033686, 0.0337484, 0.0337848, 0.033803", \
            "0.0438139, 0.0442246, 0.0443392, 0.0444346, 0.0445043, 0.0445478, 0.044569", \
            "0.063603, 0.0639671, 0.0640781, 0.0641769, 0.0642532, 0.0643037, 0.0643282" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.0108831, 0.00532576, 0.00180746, -0.00406074, -0.013949, -0.0304771, -0.058056", \
            "0.0112249, 0.0056519, 0.00213083, -0.00374456, -0.0136434, -0.0301901, -0.0577969", \
            "0.0111024, 0.00552766, 0.0020064, -0.00386784, -0.0137687, -0.030316, -0.057923", \
            "0.010609, 0.00503253, 0.00151011, -0.00436592, -0.0142675, -0.0308144, -0.0584212", \
            "0.0099387, 0.0043656, 0.000842218, -0.00503731, -0.0149382, -0.0314868, -0.0590965", \
            "0.00926586, 0.00368132, 0.000156101, -0.00572246, -0.015626, -0.0321765, -0.0597822", \
            "0.00887854, 0.00329102, -0.000237411, -0.00611643, -0.0160212, -0.0325723, -0.0601834" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0242486, 0.0404144, 0.0671501, 0.111917, 0.186528, 0.31088");
          values ( \
            "0.0342244, 0.0346626, 0.0347897, 0.0348933, 0.0349647, 0.0350077, 0.0350306", \
            "0.0342618, 0.0346949, 0.0348208, 0.0349231, 0.0349931, 0.0350359, 0.035059", \
            "0.0342955, 0.0347276, 0.0348533, 0.0349549, 0.0350238, 0.0350659, 0.03509", \
            "0.0347204, 0.0351491, 0.0352735, 0.0353742, 0.0354426, 0.035484, 0.0355084", \
            "0.0355393, 0.0359604, 0.036083, 0.0361826, 0.0362501, 0.0362907, 0.0363154", \
            "0.0373288, 0.0377455, 0.0378652, 0.0379629, 0.0380303, 0.0380695, 0.0380944", \
            "0.0409528, 0.0413559, 0.0414723, 0.0415692, 0.0416379, 0.0416794, 0.041704" \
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
