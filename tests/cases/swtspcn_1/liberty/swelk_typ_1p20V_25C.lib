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
library (swelk_typ_1p20V_25C) {
  comment : "Hand-written test input for swtspcn_1, corner typ (not a characterization).";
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
  cell (swtspcn_1) {
    area : 24.192;
    cell_leakage_power : 120.5;
    leakage_power () {
      value : 110.2;
      when : "!A&!B&!CLK";
    }
    leakage_power () {
      value : 130.8;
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
      capacitance : 0.00265;
      rise_capacitance : 0.00265;
      fall_capacitance : 0.00265;
      min_pulse_width_high : 0.35;
      min_pulse_width_low : 0.25;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00121;
      rise_capacitance : 0.00121;
      fall_capacitance : 0.00121;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1422, 0.11112, 0.01776", \
            "0.20436, 0.17328, 0.07992", \
            "0.39108, 0.36, 0.26664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0422, 0.01112, -0.08224", \
            "0.10436, 0.07328, -0.02008", \
            "0.29108, 0.26, 0.16664" \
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
            "-0.0578, -0.08888, -0.18224", \
            "0.00436, -0.02672, -0.12008", \
            "0.19108, 0.16, 0.06664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0122, -0.01888, -0.11224", \
            "0.07436, 0.04328, -0.05008", \
            "0.26108, 0.23, 0.13664" \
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
            "0.0722, 0.04112, -0.05224", \
            "0.13436, 0.10328, 0.00992", \
            "0.32108, 0.29, 0.19664" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00125;
      rise_capacitance : 0.00125;
      fall_capacitance : 0.00125;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.1522, 0.12112, 0.02776", \
            "0.21436, 0.18328, 0.08992", \
            "0.40108, 0.37, 0.27664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0422, 0.01112, -0.08224", \
            "0.10436, 0.07328, -0.02008", \
            "0.29108, 0.26, 0.16664" \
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
            "-0.0678, -0.09888, -0.19224", \
            "-0.00564, -0.03672, -0.13008", \
            "0.18108, 0.15, 0.05664" \
          );
        }
        fall_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.0122, -0.01888, -0.11224", \
            "0.07436, 0.04328, -0.05008", \
            "0.26108, 0.23, 0.13664" \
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
            "0.0822, 0.05112, -0.04224", \
            "0.14436, 0.11328, 0.01992", \
            "0.33108, 0.3, 0.20664" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.312188;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.176567, 0.27464, 0.342822, 0.455584, 0.644397, 0.959082, 1.48356", \
            "0.199967, 0.29804, 0.366222, 0.478984, 0.667797, 0.982482, 1.50696", \
            "0.223187, 0.32126, 0.389442, 0.502204, 0.691017, 1.0057, 1.53018", \
            "0.269807, 0.36788, 0.436062, 0.548824, 0.737637, 1.05232, 1.5768", \
            "0.363227, 0.4613, 0.529482, 0.642244, 0.831057, 1.14574, 1.67022", \
            "0.549887, 0.64796, 0.716142, 0.828904, 1.01772, 1.3324, 1.85688", \
            "0.923207, 1.02128, 1.08946, 1.20222, 1.39104, 1.70572, 2.2302" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "-0.0301535, 0.0866, 0.167768, 0.302009, 0.526786, 0.901412, 1.52579", \
            "-0.0067535, 0.11, 0.191169, 0.325409, 0.550187, 0.924812, 1.54919", \
            "0.0164665, 0.13322, 0.214389, 0.348629, 0.573406, 0.948032, 1.57241", \
            "0.0630865, 0.17984, 0.261008, 0.395249, 0.620027, 0.994652, 1.61903", \
            "0.156506, 0.27326, 0.354429, 0.488669, 0.713446, 1.08807, 1.71245", \
            "0.343166, 0.45992, 0.541088, 0.675329, 0.900106, 1.27473, 1.89911", \
            "0.716487, 0.83324, 0.914408, 1.04865, 1.27343, 1.64805, 2.27243" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.101057, 0.19913, 0.267312, 0.380074, 0.568887, 0.883572, 1.40805", \
            "0.124457, 0.22253, 0.290712, 0.403474, 0.592287, 0.906972, 1.43145", \
            "0.147677, 0.24575, 0.313932, 0.426694, 0.615507, 0.930192, 1.45467", \
            "0.194297, 0.29237, 0.360552, 0.473314, 0.662127, 0.976812, 1.50129", \
            "0.287717, 0.38579, 0.453972, 0.566734, 0.755547, 1.07023, 1.59471", \
            "0.474377, 0.57245, 0.640632, 0.753394, 0.942207, 1.25689, 1.78137", \
            "0.847697, 0.94577, 1.01395, 1.12671, 1.31553, 1.63021, 2.15469" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "-0.0601535, 0.0566, 0.137769, 0.272009, 0.496786, 0.871412, 1.49579", \
            "-0.0367535, 0.08, 0.161168, 0.295409, 0.520186, 0.894811, 1.51919", \
            "-0.0135335, 0.10322, 0.184389, 0.318629, 0.543407, 0.918032, 1.54241", \
            "0.0330865, 0.14984, 0.231009, 0.36525, 0.590027, 0.964651, 1.58903", \
            "0.126506, 0.24326, 0.324429, 0.458669, 0.683446, 1.05807, 1.68245", \
            "0.313166, 0.42992, 0.511088, 0.645329, 0.870106, 1.24473, 1.86911", \
            "0.686486, 0.80324, 0.884408, 1.01865, 1.24343, 1.61805, 2.24243" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.166927, 0.265, 0.333182, 0.445944, 0.634757, 0.949442, 1.47392", \
            "0.190327, 0.2884, 0.356582, 0.469344, 0.658157, 0.972842, 1.49732", \
            "0.213547, 0.31162, 0.379802, 0.492564, 0.681377, 0.996062, 1.52054", \
            "0.260167, 0.35824, 0.426422, 0.539184, 0.727997, 1.04268, 1.56716", \
            "0.353587, 0.45166, 0.519842, 0.632604, 0.821417, 1.1361, 1.66058", \
            "0.540247, 0.63832, 0.706502, 0.819264, 1.00808, 1.32276, 1.84724", \
            "0.913567, 1.01164, 1.07982, 1.19258, 1.3814, 1.69608, 2.22056" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "-0.0301535, 0.0866, 0.167768, 0.302009, 0.526786, 0.901412, 1.52579", \
            "-0.0067535, 0.11, 0.191169, 0.325409, 0.550187, 0.924812, 1.54919", \
            "0.0164665, 0.13322, 0.214389, 0.348629, 0.573406, 0.948032, 1.57241", \
            "0.0630865, 0.17984, 0.261008, 0.395249, 0.620027, 0.994652, 1.61903", \
            "0.156506, 0.27326, 0.354429, 0.488669, 0.713446, 1.08807, 1.71245", \
            "0.343166, 0.45992, 0.541088, 0.675329, 0.900106, 1.27473, 1.89911", \
            "0.716487, 0.83324, 0.914408, 1.04865, 1.27343, 1.64805, 2.27243" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.128527, 0.2266, 0.294782, 0.407544, 0.596357, 0.911042, 1.43552", \
            "0.151927, 0.25, 0.318182, 0.430944, 0.619757, 0.934442, 1.45892", \
            "0.175147, 0.27322, 0.341402, 0.454164, 0.642977, 0.957662, 1.48214", \
            "0.221767, 0.31984, 0.388022, 0.500784, 0.689597, 1.00428, 1.52876", \
            "0.315187, 0.41326, 0.481442, 0.594204, 0.783017, 1.0977, 1.62218", \
            "0.501847, 0.59992, 0.668102, 0.780864, 0.969677, 1.28436, 1.80884", \
            "0.875167, 0.97324, 1.04142, 1.15418, 1.343, 1.65768, 2.18216" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "-0.0601535, 0.0566, 0.137769, 0.272009, 0.496786, 0.871412, 1.49579", \
            "-0.0367535, 0.08, 0.161168, 0.295409, 0.520186, 0.894811, 1.51919", \
            "-0.0135335, 0.10322, 0.184389, 0.318629, 0.543407, 0.918032, 1.54241", \
            "0.0330865, 0.14984, 0.231009, 0.36525, 0.590027, 0.964651, 1.58903", \
            "0.126506, 0.24326, 0.324429, 0.458669, 0.683446, 1.05807, 1.68245", \
            "0.313166, 0.42992, 0.511088, 0.645329, 0.870106, 1.24473, 1.86911", \
            "0.686486, 0.80324, 0.884408, 1.01865, 1.24343, 1.61805, 2.24243" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.175647, 0.27372, 0.341902, 0.454664, 0.643477, 0.958162, 1.48264", \
            "0.199047, 0.29712, 0.365302, 0.478064, 0.666877, 0.981562, 1.50604", \
            "0.222267, 0.32034, 0.388522, 0.501284, 0.690097, 1.00478, 1.52926", \
            "0.268887, 0.36696, 0.435142, 0.547904, 0.736717, 1.0514, 1.57588", \
            "0.362307, 0.46038, 0.528562, 0.641324, 0.830137, 1.14482, 1.6693", \
            "0.548967, 0.64704, 0.715222, 0.827984, 1.0168, 1.33148, 1.85596", \
            "0.922287, 1.02036, 1.08854, 1.2013, 1.39012, 1.7048, 2.22928" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "-0.0301535, 0.0866, 0.167768, 0.302009, 0.526786, 0.901412, 1.52579", \
            "-0.0067535, 0.11, 0.191169, 0.325409, 0.550187, 0.924812, 1.54919", \
            "0.0164665, 0.13322, 0.214389, 0.348629, 0.573406, 0.948032, 1.57241", \
            "0.0630865, 0.17984, 0.261008, 0.395249, 0.620027, 0.994652, 1.61903", \
            "0.156506, 0.27326, 0.354429, 0.488669, 0.713446, 1.08807, 1.71245", \
            "0.343166, 0.45992, 0.541088, 0.675329, 0.900106, 1.27473, 1.89911", \
            "0.716487, 0.83324, 0.914408, 1.04865, 1.27343, 1.64805, 2.27243" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.138527, 0.2366, 0.304782, 0.417544, 0.606357, 0.921042, 1.44552", \
            "0.161927, 0.26, 0.328182, 0.440944, 0.629757, 0.944442, 1.46892", \
            "0.185147, 0.28322, 0.351402, 0.464164, 0.652977, 0.967662, 1.49214", \
            "0.231767, 0.32984, 0.398022, 0.510784, 0.699597, 1.01428, 1.53876", \
            "0.325187, 0.42326, 0.491442, 0.604204, 0.793017, 1.1077, 1.63218", \
            "0.511847, 0.60992, 0.678102, 0.790864, 0.979677, 1.29436, 1.81884", \
            "0.885167, 0.98324, 1.05142, 1.16418, 1.353, 1.66768, 2.19216" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "-0.0601535, 0.0566, 0.137769, 0.272009, 0.496786, 0.871412, 1.49579", \
            "-0.0367535, 0.08, 0.161168, 0.295409, 0.520186, 0.894811, 1.51919", \
            "-0.0135335, 0.10322, 0.184389, 0.318629, 0.543407, 0.918032, 1.54241", \
            "0.0330865, 0.14984, 0.231009, 0.36525, 0.590027, 0.964651, 1.58903", \
            "0.126506, 0.24326, 0.324429, 0.458669, 0.683446, 1.05807, 1.68245", \
            "0.313166, 0.42992, 0.511088, 0.645329, 0.870106, 1.24473, 1.86911", \
            "0.686486, 0.80324, 0.884408, 1.01865, 1.24343, 1.61805, 2.24243" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0038753, 0.003922, 0.00395447, 0.00400816, 0.00409807, 0.00424792, 0.00449767", \
            "0.0039533, 0.004, 0.00403247, 0.00408616, 0.00417607, 0.00432592, 0.00457567", \
            "0.0040307, 0.0040774, 0.00410987, 0.00416356, 0.00425347, 0.00440332, 0.00465307", \
            "0.0041861, 0.0042328, 0.00426527, 0.00431896, 0.00440887, 0.00455872, 0.00480847", \
            "0.0044975, 0.0045442, 0.00457667, 0.00463036, 0.00472027, 0.00487012, 0.00511987", \
            "0.0051197, 0.0051664, 0.00519887, 0.00525256, 0.00534247, 0.00549232, 0.00574207", \
            "0.0063641, 0.0064108, 0.00644327, 0.00649696, 0.00658687, 0.00673672, 0.00698647" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0038753, 0.003922, 0.00395447, 0.00400816, 0.00409807, 0.00424792, 0.00449767", \
            "0.0039533, 0.004, 0.00403247, 0.00408616, 0.00417607, 0.00432592, 0.00457567", \
            "0.0040307, 0.0040774, 0.00410987, 0.00416356, 0.00425347, 0.00440332, 0.00465307", \
            "0.0041861, 0.0042328, 0.00426527, 0.00431896, 0.00440887, 0.00455872, 0.00480847", \
            "0.0044975, 0.0045442, 0.00457667, 0.00463036, 0.00472027, 0.00487012, 0.00511987", \
            "0.0051197, 0.0051664, 0.00519887, 0.00525256, 0.00534247, 0.00549232, 0.00574207", \
            "0.0063641, 0.0064108, 0.00644327, 0.00649696, 0.00658687, 0.00673672, 0.00698647" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0018753, 0.001922, 0.00195447, 0.00200816, 0.00209807, 0.00224792, 0.00249767", \
            "0.0019533, 0.002, 0.00203247, 0.00208616, 0.00217607, 0.00232592, 0.00257567", \
            "0.0020307, 0.0020774, 0.00210987, 0.00216356, 0.00225347, 0.00240332, 0.00265307", \
            "0.0021861, 0.0022328, 0.00226527, 0.00231896, 0.00240887, 0.00255872, 0.00280847", \
            "0.0024975, 0.0025442, 0.00257667, 0.00263036, 0.00272027, 0.00287012, 0.00311987", \
            "0.0031197, 0.0031664, 0.00319887, 0.00325256, 0.00334247, 0.00349232, 0.00374207", \
            "0.0043641, 0.0044108, 0.00444327, 0.00449696, 0.00458687, 0.00473672, 0.00498647" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0018753, 0.001922, 0.00195447, 0.00200816, 0.00209807, 0.00224792, 0.00249767", \
            "0.0019533, 0.002, 0.00203247, 0.00208616, 0.00217607, 0.00232592, 0.00257567", \
            "0.0020307, 0.0020774, 0.00210987, 0.00216356, 0.00225347, 0.00240332, 0.00265307", \
            "0.0021861, 0.0022328, 0.00226527, 0.00231896, 0.00240887, 0.00255872, 0.00280847", \
            "0.0024975, 0.0025442, 0.00257667, 0.00263036, 0.00272027, 0.00287012, 0.00311987", \
            "0.0031197, 0.0031664, 0.00319887, 0.00325256, 0.00334247, 0.00349232, 0.00374207", \
            "0.0043641, 0.0044108, 0.00444327, 0.00449696, 0.00458687, 0.00473672, 0.00498647" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0018753, 0.001922, 0.00195447, 0.00200816, 0.00209807, 0.00224792, 0.00249767", \
            "0.0019533, 0.002, 0.00203247, 0.00208616, 0.00217607, 0.00232592, 0.00257567", \
            "0.0020307, 0.0020774, 0.00210987, 0.00216356, 0.00225347, 0.00240332, 0.00265307", \
            "0.0021861, 0.0022328, 0.00226527, 0.00231896, 0.00240887, 0.00255872, 0.00280847", \
            "0.0024975, 0.0025442, 0.00257667, 0.00263036, 0.00272027, 0.00287012, 0.00311987", \
            "0.0031197, 0.0031664, 0.00319887, 0.00325256, 0.00334247, 0.00349232, 0.00374207", \
            "0.0043641, 0.0044108, 0.00444327, 0.00449696, 0.00458687, 0.00473672, 0.00498647" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0243507, 0.0405844, 0.0674326, 0.112388, 0.187313, 0.312188");
          values ( \
            "0.0018753, 0.001922, 0.00195447, 0.00200816, 0.00209807, 0.00224792, 0.00249767", \
            "0.0019533, 0.002, 0.00203247, 0.00208616, 0.00217607, 0.00232592, 0.00257567", \
            "0.0020307, 0.0020774, 0.00210987, 0.00216356, 0.00225347, 0.00240332, 0.00265307", \
            "0.0021861, 0.0022328, 0.00226527, 0.00231896, 0.00240887, 0.00255872, 0.00280847", \
            "0.0024975, 0.0025442, 0.00257667, 0.00263036, 0.00272027, 0.00287012, 0.00311987", \
            "0.0031197, 0.0031664, 0.00319887, 0.00325256, 0.00334247, 0.00349232, 0.00374207", \
            "0.0043641, 0.0044108, 0.00444327, 0.00449696, 0.00458687, 0.00473672, 0.00498647" \
          );
        }
      }
    }
  }
}
