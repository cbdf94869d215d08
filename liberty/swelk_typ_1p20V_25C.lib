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
      capacitance : 0.0049425;
      rise_capacitance : 0.00493882;
      fall_capacitance : 0.00494617;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.311696;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243123, 0.0405205, 0.0673263, 0.112211, 0.187018, 0.311696");
          values ( \
            "0.0239612, 0.0900242, 0.134987, 0.209186, 0.333315, 0.540125, 0.884755", \
            "0.0482243, 0.123215, 0.16838, 0.242788, 0.367097, 0.574033, 0.918751", \
            "0.0613106, 0.156721, 0.20184, 0.276265, 0.400639, 0.607629, 0.952402", \
            "0.0781497, 0.215886, 0.269303, 0.343877, 0.468207, 0.675224, 1.02004", \
            "0.0984846, 0.297331, 0.376446, 0.475307, 0.604186, 0.811119, 1.15585", \
            "0.121015, 0.402403, 0.519451, 0.666957, 0.852224, 1.08323, 1.42797", \
            "0.142074, 0.532108, 0.700666, 0.917935, 1.19487, 1.53997, 1.96763" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243123, 0.0405205, 0.0673263, 0.112211, 0.187018, 0.311696");
          values ( \
            "0.0157127, 0.109234, 0.17431, 0.281922, 0.462108, 0.762445, 1.263", \
            "0.032935, 0.109658, 0.174291, 0.281916, 0.462114, 0.762446, 1.263", \
            "0.0470477, 0.118934, 0.176612, 0.281905, 0.462116, 0.762444, 1.263", \
            "0.0692271, 0.154367, 0.200379, 0.291021, 0.462226, 0.762442, 1.263", \
            "0.10382, 0.228674, 0.27743, 0.348708, 0.491544, 0.766137, 1.263", \
            "0.15922, 0.343178, 0.414975, 0.504989, 0.624485, 0.846846, 1.28423", \
            "0.251864, 0.516271, 0.624486, 0.759505, 0.928276, 1.14239, 1.48691" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243123, 0.0405205, 0.0673263, 0.112211, 0.187018, 0.311696");
          values ( \
            "0.0218368, 0.0746039, 0.110479, 0.169699, 0.268784, 0.433877, 0.709", \
            "0.0466803, 0.10964, 0.145687, 0.205065, 0.304273, 0.469452, 0.744632", \
            "0.0609784, 0.144845, 0.180848, 0.24023, 0.339473, 0.50469, 0.779901", \
            "0.0805728, 0.203499, 0.250303, 0.31124, 0.410385, 0.575568, 0.850777", \
            "0.106486, 0.286986, 0.357096, 0.444054, 0.553251, 0.718109, 0.993113", \
            "0.139962, 0.400487, 0.505728, 0.637017, 0.800539, 1.0026, 1.27857", \
            "0.182494, 0.550609, 0.705232, 0.901814, 1.14941, 1.45504, 1.83081" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243123, 0.0405205, 0.0673263, 0.112211, 0.187018, 0.311696");
          values ( \
            "0.0118163, 0.0814083, 0.129885, 0.210074, 0.344359, 0.568179, 0.941212", \
            "0.0276392, 0.082421, 0.129884, 0.210076, 0.344357, 0.56818, 0.941214", \
            "0.0408871, 0.0931099, 0.133786, 0.210083, 0.344353, 0.568181, 0.941215", \
            "0.0624552, 0.129672, 0.160165, 0.222996, 0.345759, 0.568178, 0.941215", \
            "0.0967586, 0.198039, 0.235826, 0.285531, 0.382236, 0.577018, 0.941214", \
            "0.152286, 0.306523, 0.363587, 0.433925, 0.523675, 0.670335, 0.976301", \
            "0.245469, 0.475634, 0.564163, 0.672317, 0.80513, 0.970418, 1.20131" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243123, 0.0405205, 0.0673263, 0.112211, 0.187018, 0.311696");
          values ( \
            "0.00263055, 0.00312302, 0.00318061, 0.00321011, 0.00321707, 0.00323452, 0.00323843", \
            "0.00252532, 0.0028437, 0.00295572, 0.0030496, 0.00312086, 0.00317176, 0.00320412", \
            "0.0026748, 0.00275939, 0.00285594, 0.00295597, 0.00305008, 0.0031206, 0.00317101", \
            "0.00312309, 0.00283636, 0.00285069, 0.00290284, 0.00298231, 0.00306, 0.00312605", \
            "0.0042206, 0.00334769, 0.00319794, 0.00310018, 0.00306211, 0.00307568, 0.00311436", \
            "0.00668932, 0.0048819, 0.00444553, 0.00404397, 0.00371153, 0.00347751, 0.0033419", \
            "0.0119778, 0.00876003, 0.0078224, 0.00686827, 0.00594631, 0.00513078, 0.00447909" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243123, 0.0405205, 0.0673263, 0.112211, 0.187018, 0.311696");
          values ( \
            "0.00238401, 0.00287122, 0.00295037, 0.00293858, 0.00298969, 0.00299674, 0.0029964", \
            "0.00220809, 0.00263752, 0.00275525, 0.00283601, 0.00290576, 0.00294757, 0.0029737", \
            "0.00233503, 0.00253576, 0.00264838, 0.00275429, 0.00284433, 0.00290355, 0.00294622", \
            "0.0027568, 0.00256335, 0.00261112, 0.00269125, 0.00277879, 0.00285486, 0.00291188", \
            "0.00382972, 0.00300406, 0.00289095, 0.00283534, 0.00283419, 0.0028677, 0.00290802", \
            "0.00627554, 0.0044573, 0.00404276, 0.00368037, 0.0034011, 0.00321805, 0.00311631", \
            "0.0115466, 0.00824315, 0.00729743, 0.00635919, 0.0054812, 0.00473372, 0.00415667" \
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
