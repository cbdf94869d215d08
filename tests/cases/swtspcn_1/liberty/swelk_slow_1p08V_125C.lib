/* Hand-written test input (tests/cases/swtspcn_1/liberty/): NOT a characterization. A Liberty file of
   the one cell swtspcn_1 in the form agreed for it (modelled on the kit's sg13g2_dlhq_1), written so
   that the model, extracted-netlist and datasheet scripts of swtspcn_1 can be developed and tested
   before the characterizer writes the cell into liberty/. Its numbers: the cell_rise of the CLK, A
   and B arcs and the cell_fall of the CLK arc at the reference point of bench/reference.tsv (input
   slew 0.0966 ns, the second load point) are the stand-in netlist's (tests/cases/swtspcn_1/
   stand_in.spice, no parasitics), as scripts/pex/latch_against_model.tcl measured them; every other
   table value is one of those or a made-up figure, plus made-up linear slopes; the constraints,
   pulse widths, capacitances, leakage, power and area are rough made-up figures, not measurements.
   Use it for nothing but the tests that name it. */
library (swelk_slow_1p08V_125C) {
  comment : "Hand-written test input for swtspcn_1, corner slow (not a characterization).";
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
  cell (swtspcn_1) {
    area : 24.192;
    cell_leakage_power : 1250.0;
    leakage_power () {
      value : 1100.0;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 1400.0;
      when : "!A&B&CLK";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    latch ("IQ", "IQN") {
      enable : "CLK";
      data_in : "(A&B)";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00250;
      rise_capacitance : 0.00250;
      fall_capacitance : 0.00250;
      min_pulse_width_high : 0.55;
      min_pulse_width_low : 0.40;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00115;
      rise_capacitance : 0.00115;
      fall_capacitance : 0.00115;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2422, 0.21112, 0.11776", \
            "0.30436, 0.27328, 0.17992", \
            "0.49108, 0.46, 0.36664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0722, 0.04112, -0.05224", \
            "0.13436, 0.10328, 0.00992", \
            "0.32108, 0.29, 0.19664" \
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
            "-0.0878, -0.11888, -0.21224", \
            "-0.02564, -0.05672, -0.15008", \
            "0.16108, 0.13, 0.03664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0222, -0.00888, -0.10224", \
            "0.08436, 0.05328, -0.04008", \
            "0.27108, 0.24, 0.14664" \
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
            "0.1122, 0.08112, -0.01224", \
            "0.17436, 0.14328, 0.04992", \
            "0.36108, 0.33, 0.23664" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00118;
      rise_capacitance : 0.00118;
      fall_capacitance : 0.00118;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.2622, 0.23112, 0.13776", \
            "0.32436, 0.29328, 0.19992", \
            "0.51108, 0.48, 0.38664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0722, 0.04112, -0.05224", \
            "0.13436, 0.10328, 0.00992", \
            "0.32108, 0.29, 0.19664" \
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
            "-0.0978, -0.12888, -0.22224", \
            "-0.03564, -0.06672, -0.16008", \
            "0.15108, 0.12, 0.02664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0222, -0.00888, -0.10224", \
            "0.08436, 0.05328, -0.04008", \
            "0.27108, 0.24, 0.14664" \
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
            "0.1222, 0.09112, -0.00224", \
            "0.18436, 0.15328, 0.05992", \
            "0.37108, 0.34, 0.24664" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.201387;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.332366, 0.39414, 0.438123, 0.510864, 0.632663, 0.83566, 1.17399", \
            "0.355766, 0.41754, 0.461523, 0.534264, 0.656063, 0.85906, 1.19739", \
            "0.378986, 0.44076, 0.484743, 0.557484, 0.679283, 0.88228, 1.22061", \
            "0.425606, 0.48738, 0.531363, 0.604104, 0.725903, 0.9289, 1.26723", \
            "0.519026, 0.5808, 0.624783, 0.697524, 0.819323, 1.02232, 1.36065", \
            "0.705686, 0.76746, 0.811443, 0.884184, 1.00598, 1.20898, 1.54731", \
            "1.07901, 1.14078, 1.18476, 1.2575, 1.3793, 1.5823, 1.92063" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.043059, 0.1166, 0.168961, 0.255557, 0.400556, 0.642219, 1.04499", \
            "0.066459, 0.14, 0.192361, 0.278957, 0.423956, 0.665619, 1.06839", \
            "0.089679, 0.16322, 0.215581, 0.302177, 0.447176, 0.688839, 1.09161", \
            "0.136299, 0.20984, 0.262201, 0.348797, 0.493796, 0.735459, 1.13823", \
            "0.229719, 0.30326, 0.355621, 0.442217, 0.587216, 0.828879, 1.23165", \
            "0.416379, 0.48992, 0.54228, 0.628877, 0.773875, 1.01554, 1.41831", \
            "0.789699, 0.86324, 0.915601, 1.0022, 1.1472, 1.38886, 1.79163" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.212516, 0.27429, 0.318273, 0.391014, 0.512813, 0.71581, 1.05414", \
            "0.235916, 0.29769, 0.341673, 0.414414, 0.536213, 0.73921, 1.07754", \
            "0.259136, 0.32091, 0.364893, 0.437634, 0.559433, 0.76243, 1.10076", \
            "0.305756, 0.36753, 0.411513, 0.484254, 0.606053, 0.80905, 1.14738", \
            "0.399176, 0.46095, 0.504933, 0.577674, 0.699473, 0.90247, 1.2408", \
            "0.585836, 0.64761, 0.691593, 0.764334, 0.886133, 1.08913, 1.42746", \
            "0.959156, 1.02093, 1.06491, 1.13765, 1.25945, 1.46245, 1.80078" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.003059, 0.0766, 0.128961, 0.215557, 0.360556, 0.602219, 1.00499", \
            "0.026459, 0.1, 0.152361, 0.238957, 0.383956, 0.625619, 1.02839", \
            "0.049679, 0.12322, 0.175581, 0.262177, 0.407176, 0.648839, 1.05161", \
            "0.096299, 0.16984, 0.2222, 0.308797, 0.453796, 0.695459, 1.09823", \
            "0.189719, 0.26326, 0.31562, 0.402217, 0.547216, 0.788879, 1.19165", \
            "0.376379, 0.44992, 0.502281, 0.588877, 0.733876, 0.975539, 1.37831", \
            "0.749699, 0.82324, 0.875601, 0.962197, 1.1072, 1.34886, 1.75163" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.310066, 0.37184, 0.415823, 0.488564, 0.610363, 0.81336, 1.15169", \
            "0.333466, 0.39524, 0.439223, 0.511964, 0.633763, 0.83676, 1.17509", \
            "0.356686, 0.41846, 0.462443, 0.535184, 0.656983, 0.85998, 1.19831", \
            "0.403306, 0.46508, 0.509063, 0.581804, 0.703603, 0.9066, 1.24493", \
            "0.496726, 0.5585, 0.602483, 0.675224, 0.797023, 1.00002, 1.33835", \
            "0.683386, 0.74516, 0.789143, 0.861884, 0.983683, 1.18668, 1.52501", \
            "1.05671, 1.11848, 1.16246, 1.2352, 1.357, 1.56, 1.89833" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.043059, 0.1166, 0.168961, 0.255557, 0.400556, 0.642219, 1.04499", \
            "0.066459, 0.14, 0.192361, 0.278957, 0.423956, 0.665619, 1.06839", \
            "0.089679, 0.16322, 0.215581, 0.302177, 0.447176, 0.688839, 1.09161", \
            "0.136299, 0.20984, 0.262201, 0.348797, 0.493796, 0.735459, 1.13823", \
            "0.229719, 0.30326, 0.355621, 0.442217, 0.587216, 0.828879, 1.23165", \
            "0.416379, 0.48992, 0.54228, 0.628877, 0.773875, 1.01554, 1.41831", \
            "0.789699, 0.86324, 0.915601, 1.0022, 1.1472, 1.38886, 1.79163" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.254826, 0.3166, 0.360583, 0.433324, 0.555123, 0.75812, 1.09645", \
            "0.278226, 0.34, 0.383983, 0.456724, 0.578523, 0.78152, 1.11985", \
            "0.301446, 0.36322, 0.407203, 0.479944, 0.601743, 0.80474, 1.14307", \
            "0.348066, 0.40984, 0.453823, 0.526564, 0.648363, 0.85136, 1.18969", \
            "0.441486, 0.50326, 0.547243, 0.619984, 0.741783, 0.94478, 1.28311", \
            "0.628146, 0.68992, 0.733903, 0.806644, 0.928443, 1.13144, 1.46977", \
            "1.00147, 1.06324, 1.10722, 1.17996, 1.30176, 1.50476, 1.84309" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.003059, 0.0766, 0.128961, 0.215557, 0.360556, 0.602219, 1.00499", \
            "0.026459, 0.1, 0.152361, 0.238957, 0.383956, 0.625619, 1.02839", \
            "0.049679, 0.12322, 0.175581, 0.262177, 0.407176, 0.648839, 1.05161", \
            "0.096299, 0.16984, 0.2222, 0.308797, 0.453796, 0.695459, 1.09823", \
            "0.189719, 0.26326, 0.31562, 0.402217, 0.547216, 0.788879, 1.19165", \
            "0.376379, 0.44992, 0.502281, 0.588877, 0.733876, 0.975539, 1.37831", \
            "0.749699, 0.82324, 0.875601, 0.962197, 1.1072, 1.34886, 1.75163" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.328696, 0.39047, 0.434453, 0.507194, 0.628993, 0.83199, 1.17032", \
            "0.352096, 0.41387, 0.457853, 0.530594, 0.652393, 0.85539, 1.19372", \
            "0.375316, 0.43709, 0.481073, 0.553814, 0.675613, 0.87861, 1.21694", \
            "0.421936, 0.48371, 0.527693, 0.600434, 0.722233, 0.92523, 1.26356", \
            "0.515356, 0.57713, 0.621113, 0.693854, 0.815653, 1.01865, 1.35698", \
            "0.702016, 0.76379, 0.807773, 0.880514, 1.00231, 1.20531, 1.54364", \
            "1.07534, 1.13711, 1.18109, 1.25383, 1.37563, 1.57863, 1.91696" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.043059, 0.1166, 0.168961, 0.255557, 0.400556, 0.642219, 1.04499", \
            "0.066459, 0.14, 0.192361, 0.278957, 0.423956, 0.665619, 1.06839", \
            "0.089679, 0.16322, 0.215581, 0.302177, 0.447176, 0.688839, 1.09161", \
            "0.136299, 0.20984, 0.262201, 0.348797, 0.493796, 0.735459, 1.13823", \
            "0.229719, 0.30326, 0.355621, 0.442217, 0.587216, 0.828879, 1.23165", \
            "0.416379, 0.48992, 0.54228, 0.628877, 0.773875, 1.01554, 1.41831", \
            "0.789699, 0.86324, 0.915601, 1.0022, 1.1472, 1.38886, 1.79163" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.264826, 0.3266, 0.370583, 0.443324, 0.565123, 0.76812, 1.10645", \
            "0.288226, 0.35, 0.393983, 0.466724, 0.588523, 0.79152, 1.12985", \
            "0.311446, 0.37322, 0.417203, 0.489944, 0.611743, 0.81474, 1.15307", \
            "0.358066, 0.41984, 0.463823, 0.536564, 0.658363, 0.86136, 1.19969", \
            "0.451486, 0.51326, 0.557243, 0.629984, 0.751783, 0.95478, 1.29311", \
            "0.638146, 0.69992, 0.743903, 0.816644, 0.938443, 1.14144, 1.47977", \
            "1.01147, 1.07324, 1.11722, 1.18996, 1.31176, 1.51476, 1.85309" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.003059, 0.0766, 0.128961, 0.215557, 0.360556, 0.602219, 1.00499", \
            "0.026459, 0.1, 0.152361, 0.238957, 0.383956, 0.625619, 1.02839", \
            "0.049679, 0.12322, 0.175581, 0.262177, 0.407176, 0.648839, 1.05161", \
            "0.096299, 0.16984, 0.2222, 0.308797, 0.453796, 0.695459, 1.09823", \
            "0.189719, 0.26326, 0.31562, 0.402217, 0.547216, 0.788879, 1.19165", \
            "0.376379, 0.44992, 0.502281, 0.588877, 0.733876, 0.975539, 1.37831", \
            "0.749699, 0.82324, 0.875601, 0.962197, 1.1072, 1.34886, 1.75163" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00289258, 0.002922, 0.00294294, 0.00297758, 0.00303558, 0.00313225, 0.00329336", \
            "0.00297058, 0.003, 0.00302094, 0.00305558, 0.00311358, 0.00321025, 0.00337136", \
            "0.00304798, 0.0030774, 0.00309834, 0.00313298, 0.00319098, 0.00328765, 0.00344876", \
            "0.00320338, 0.0032328, 0.00325374, 0.00328838, 0.00334638, 0.00344305, 0.00360416", \
            "0.00351478, 0.0035442, 0.00356514, 0.00359978, 0.00365778, 0.00375445, 0.00391556", \
            "0.00413698, 0.0041664, 0.00418734, 0.00422198, 0.00427998, 0.00437665, 0.00453776", \
            "0.00538138, 0.0054108, 0.00543174, 0.00546638, 0.00552438, 0.00562105, 0.00578216" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00289258, 0.002922, 0.00294294, 0.00297758, 0.00303558, 0.00313225, 0.00329336", \
            "0.00297058, 0.003, 0.00302094, 0.00305558, 0.00311358, 0.00321025, 0.00337136", \
            "0.00304798, 0.0030774, 0.00309834, 0.00313298, 0.00319098, 0.00328765, 0.00344876", \
            "0.00320338, 0.0032328, 0.00325374, 0.00328838, 0.00334638, 0.00344305, 0.00360416", \
            "0.00351478, 0.0035442, 0.00356514, 0.00359978, 0.00365778, 0.00375445, 0.00391556", \
            "0.00413698, 0.0041664, 0.00418734, 0.00422198, 0.00427998, 0.00437665, 0.00453776", \
            "0.00538138, 0.0054108, 0.00543174, 0.00546638, 0.00552438, 0.00562105, 0.00578216" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00139258, 0.001422, 0.00144294, 0.00147758, 0.00153558, 0.00163225, 0.00179336", \
            "0.00147058, 0.0015, 0.00152094, 0.00155558, 0.00161358, 0.00171025, 0.00187136", \
            "0.00154798, 0.0015774, 0.00159834, 0.00163298, 0.00169098, 0.00178765, 0.00194876", \
            "0.00170338, 0.0017328, 0.00175374, 0.00178838, 0.00184638, 0.00194305, 0.00210416", \
            "0.00201478, 0.0020442, 0.00206514, 0.00209978, 0.00215778, 0.00225445, 0.00241556", \
            "0.00263698, 0.0026664, 0.00268734, 0.00272198, 0.00277998, 0.00287665, 0.00303776", \
            "0.00388138, 0.0039108, 0.00393174, 0.00396638, 0.00402438, 0.00412105, 0.00428216" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00139258, 0.001422, 0.00144294, 0.00147758, 0.00153558, 0.00163225, 0.00179336", \
            "0.00147058, 0.0015, 0.00152094, 0.00155558, 0.00161358, 0.00171025, 0.00187136", \
            "0.00154798, 0.0015774, 0.00159834, 0.00163298, 0.00169098, 0.00178765, 0.00194876", \
            "0.00170338, 0.0017328, 0.00175374, 0.00178838, 0.00184638, 0.00194305, 0.00210416", \
            "0.00201478, 0.0020442, 0.00206514, 0.00209978, 0.00215778, 0.00225445, 0.00241556", \
            "0.00263698, 0.0026664, 0.00268734, 0.00272198, 0.00277998, 0.00287665, 0.00303776", \
            "0.00388138, 0.0039108, 0.00393174, 0.00396638, 0.00402438, 0.00412105, 0.00428216" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00139258, 0.001422, 0.00144294, 0.00147758, 0.00153558, 0.00163225, 0.00179336", \
            "0.00147058, 0.0015, 0.00152094, 0.00155558, 0.00161358, 0.00171025, 0.00187136", \
            "0.00154798, 0.0015774, 0.00159834, 0.00163298, 0.00169098, 0.00178765, 0.00194876", \
            "0.00170338, 0.0017328, 0.00175374, 0.00178838, 0.00184638, 0.00194305, 0.00210416", \
            "0.00201478, 0.0020442, 0.00206514, 0.00209978, 0.00215778, 0.00225445, 0.00241556", \
            "0.00263698, 0.0026664, 0.00268734, 0.00272198, 0.00277998, 0.00287665, 0.00303776", \
            "0.00388138, 0.0039108, 0.00393174, 0.00396638, 0.00402438, 0.00412105, 0.00428216" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0157082, 0.0261803, 0.0434996, 0.0724993, 0.120832, 0.201387");
          values ( \
            "0.00139258, 0.001422, 0.00144294, 0.00147758, 0.00153558, 0.00163225, 0.00179336", \
            "0.00147058, 0.0015, 0.00152094, 0.00155558, 0.00161358, 0.00171025, 0.00187136", \
            "0.00154798, 0.0015774, 0.00159834, 0.00163298, 0.00169098, 0.00178765, 0.00194876", \
            "0.00170338, 0.0017328, 0.00175374, 0.00178838, 0.00184638, 0.00194305, 0.00210416", \
            "0.00201478, 0.0020442, 0.00206514, 0.00209978, 0.00215778, 0.00225445, 0.00241556", \
            "0.00263698, 0.0026664, 0.00268734, 0.00272198, 0.00277998, 0.00287665, 0.00303776", \
            "0.00388138, 0.0039108, 0.00393174, 0.00396638, 0.00402438, 0.00412105, 0.00428216" \
          );
        }
      }
    }
  }
}
