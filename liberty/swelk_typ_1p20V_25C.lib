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
      capacitance : 0.00331333;
      rise_capacitance : 0.00335709;
      fall_capacitance : 0.00326957;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.312157;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243482, 0.0405804, 0.0674259, 0.112377, 0.187294, 0.312157");
          values ( \
            "0.0224998, 0.0888342, 0.133871, 0.208177, 0.332498, 0.539611, 0.884753", \
            "0.0454249, 0.122032, 0.167264, 0.241788, 0.36628, 0.573519, 0.918749", \
            "0.0574384, 0.155541, 0.200727, 0.275263, 0.399805, 0.607115, 0.952401", \
            "0.0727135, 0.214261, 0.268139, 0.342871, 0.467387, 0.67471, 1.02003", \
            "0.090985, 0.294919, 0.374723, 0.474145, 0.603367, 0.810606, 1.15585", \
            "0.110836, 0.398875, 0.516883, 0.665214, 0.85116, 1.08271, 1.42797", \
            "0.12841, 0.52708, 0.696932, 0.915342, 1.19328, 1.53923, 1.96762" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243482, 0.0405804, 0.0674259, 0.112377, 0.187294, 0.312157");
          values ( \
            "0.0141734, 0.107558, 0.172683, 0.280464, 0.460931, 0.761704, 1.263", \
            "0.0313022, 0.108005, 0.172705, 0.280463, 0.460932, 0.761703, 1.263", \
            "0.0446039, 0.117504, 0.175119, 0.280469, 0.46093, 0.761699, 1.263", \
            "0.0657967, 0.153339, 0.199105, 0.289715, 0.461055, 0.761703, 1.263", \
            "0.0988193, 0.227219, 0.276342, 0.347686, 0.49053, 0.765423, 1.263", \
            "0.152209, 0.340982, 0.413423, 0.503909, 0.623704, 0.84625, 1.28423", \
            "0.242302, 0.512994, 0.622122, 0.757919, 0.927307, 1.14192, 1.48691" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243482, 0.0405804, 0.0674259, 0.112377, 0.187294, 0.312157");
          values ( \
            "0.0207056, 0.073655, 0.10959, 0.168898, 0.26813, 0.433467, 0.708999", \
            "0.0441744, 0.108686, 0.144795, 0.204263, 0.303619, 0.469042, 0.74463", \
            "0.0575282, 0.143865, 0.179958, 0.239429, 0.338819, 0.504279, 0.779899", \
            "0.0755956, 0.202064, 0.249285, 0.310442, 0.409732, 0.575159, 0.850776", \
            "0.0994858, 0.284841, 0.355572, 0.443029, 0.5526, 0.717699, 0.993112", \
            "0.130248, 0.397285, 0.50343, 0.635473, 0.799604, 1.00216, 1.27857", \
            "0.169265, 0.545962, 0.701829, 0.899482, 1.148, 1.45438, 1.83081" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243482, 0.0405804, 0.0674259, 0.112377, 0.187294, 0.312157");
          values ( \
            "0.010647, 0.080121, 0.128689, 0.208979, 0.343481, 0.567624, 0.941213", \
            "0.0263333, 0.0812369, 0.128691, 0.208984, 0.343481, 0.567626, 0.941215", \
            "0.0390759, 0.0921099, 0.132717, 0.209008, 0.343477, 0.567628, 0.941216", \
            "0.0595827, 0.128839, 0.159334, 0.222091, 0.344907, 0.567627, 0.941216", \
            "0.0924199, 0.19689, 0.235012, 0.284859, 0.381539, 0.576506, 0.941215", \
            "0.145934, 0.304746, 0.362363, 0.433089, 0.523147, 0.669933, 0.976301", \
            "0.236525, 0.472923, 0.562253, 0.671058, 0.804368, 0.970058, 1.20131" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243482, 0.0405804, 0.0674259, 0.112377, 0.187294, 0.312157");
          values ( \
            "0.00217083, 0.00270689, 0.00276164, 0.00279329, 0.00281248, 0.00282431, 0.00283046", \
            "0.00211484, 0.00243537, 0.00254805, 0.00264394, 0.00271712, 0.00276808, 0.00280169", \
            "0.00228094, 0.00235591, 0.00245033, 0.00255347, 0.00264627, 0.00271793, 0.00276879", \
            "0.00274963, 0.00243561, 0.00244847, 0.0025017, 0.00257924, 0.00265807, 0.00272399", \
            "0.00387534, 0.00295129, 0.0027989, 0.00269892, 0.00266098, 0.00267331, 0.00271191", \
            "0.00638283, 0.00449539, 0.00405175, 0.00364596, 0.00331098, 0.00307555, 0.00293981", \
            "0.0117177, 0.00838947, 0.00743911, 0.00647643, 0.00554893, 0.00473063, 0.00407705" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243482, 0.0405804, 0.0674259, 0.112377, 0.187294, 0.312157");
          values ( \
            "0.00207599, 0.00264784, 0.00268065, 0.00269715, 0.00271483, 0.00272447, 0.00273043", \
            "0.00194337, 0.00237796, 0.00249014, 0.00257748, 0.00264113, 0.00268413, 0.00271089", \
            "0.00208092, 0.00227163, 0.00238718, 0.00249403, 0.0025806, 0.00264338, 0.00268604", \
            "0.00252217, 0.00229999, 0.00234934, 0.0024298, 0.0025178, 0.00259389, 0.00265125", \
            "0.00362428, 0.00274677, 0.00263057, 0.00257366, 0.00257287, 0.00260555, 0.00264654", \
            "0.00611153, 0.00421074, 0.00378921, 0.00342247, 0.00314039, 0.00295663, 0.0028553", \
            "0.0114308, 0.00801337, 0.00705455, 0.00610739, 0.00522407, 0.00447329, 0.00389498" \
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
