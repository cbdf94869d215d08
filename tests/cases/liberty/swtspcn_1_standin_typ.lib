/* Test input (tests/4_cells/20_liberty.tcl), not a view of the cell: the characterizer's own
   Liberty of swtspcn_1 at typ, from the stand-in netlist of its schematic
   (tests/cases/liberty/swtspcn_1_stand_in.sp) before its layout existed:
     tclsh scripts/liberty/characterize.tcl -cell swtspcn_1 -netlist tests/cases/liberty/swtspcn_1_stand_in.sp -part typ PART
   with a layout boundary of 16 sites standing in for the layout (the area only), joined to the
   library header (swelk::liberty::header typ) as scripts/liberty/merge.tcl joins a corner's parts.
   The gates' rules for sequential cells are tested on it and on damaged copies of it; the
   committed files of liberty/ get swtspcn_1 from its extracted netlist. */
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
  cell (swtspcn_1) {
    area : 38.7072;
    cell_leakage_power : 6.45191e+06;
    leakage_power () {
      value : 190.23;
      when : "!CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 135.066;
      when : "!CLK&!A&!B&Q";
    }
    leakage_power () {
      value : 202.299;
      when : "!CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 147.135;
      when : "!CLK&!A&B&Q";
    }
    leakage_power () {
      value : 188.914;
      when : "!CLK&A&!B&!Q";
    }
    leakage_power () {
      value : 133.75;
      when : "!CLK&A&!B&Q";
    }
    leakage_power () {
      value : 201.31;
      when : "!CLK&A&B&!Q";
    }
    leakage_power () {
      value : 146.147;
      when : "!CLK&A&B&Q";
    }
    leakage_power () {
      value : 212.01;
      when : "CLK&A&B&Q";
    }
    leakage_power () {
      value : 155.514;
      when : "CLK&!A&!B&!Q";
    }
    leakage_power () {
      value : 7.7421e+07;
      when : "CLK&!A&B&!Q";
    }
    leakage_power () {
      value : 195.575;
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
      capacitance : 0.00288006;
      rise_capacitance : 0.00275653;
      fall_capacitance : 0.00300358;
      clock : true;
      min_pulse_width_high : 0.136056;
      min_pulse_width_low : 0.133221;
      internal_power () {
        rise_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.00708769, 0.00627875, 0.00606269, 0.00603779, 0.00623868, 0.00691473, 0.00871263");
        }
        fall_power (swelk_passive_power_7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ("0.0020787, 0.00198567, 0.0019924, 0.0020655, 0.00227468, 0.00279517, 0.00406418");
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00113079;
      rise_capacitance : 0.0008708;
      fall_capacitance : 0.00139078;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.107341, 0.185928, 0.577281", \
            "0.222188, 0.272494, 0.653902", \
            "0.375156, 0.387167, 0.799435" \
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
            "-0.100534, -0.147787, -0.266654", \
            "-0.216787, -0.25227, -0.40358", \
            "-0.371328, -0.379138, -0.602699" \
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
            "-0.0357803, -0.0617188, -0.03675", \
            "-0.150439, -0.180809, -0.206073", \
            "-0.2205, -0.324721, -0.484622" \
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
            "0.0454058, 0.0964355, 0.111398", \
            "0.177646, 0.199261, 0.238387", \
            "0.579291, 0.40105, 0.504148" \
          );
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012572;
      rise_capacitance : 0.00110638;
      fall_capacitance : 0.00140802;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (swelk_constraint_3x3) {
          index_1 ("0.0186, 0.3294, 1.263");
          index_2 ("0.0186, 0.3294, 1.263");
          values ( \
            "0.113045, 0.194414, 0.597953", \
            "0.203672, 0.24842, 0.534362", \
            "0.288641, 0.293498, 0.513877" \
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
            "-0.105461, -0.156081, -0.276203", \
            "-0.198271, -0.227404, -0.326149", \
            "-0.284334, -0.282813, -0.36754" \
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
            "-0.0295576, -0.047832, -0.00765625", \
            "-0.120352, -0.0804165, -0.029439", \
            "-0.186812, -0.0838564, 0.048335" \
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
            "0.0376114, 0.0788602, 0.0838838", \
            "0.149282, 0.117656, 0.114188", \
            "0.48424, 0.148777, 0.07021" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "IQ";
      max_capacitance : 0.31349;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.198861, 0.269875, 0.315177, 0.389678, 0.514115, 0.721313, 1.06651", \
            "0.225528, 0.296536, 0.341805, 0.416301, 0.540728, 0.747916, 1.09311", \
            "0.246428, 0.317432, 0.362714, 0.437203, 0.561633, 0.768825, 1.11402", \
            "0.277656, 0.348682, 0.393961, 0.468447, 0.592875, 0.800069, 1.14527", \
            "0.32244, 0.393428, 0.438713, 0.513206, 0.637642, 0.844839, 1.19004", \
            "0.376445, 0.447404, 0.492683, 0.567177, 0.691614, 0.898809, 1.24401", \
            "0.430446, 0.501391, 0.54667, 0.621174, 0.745616, 0.952808, 1.29799" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.0199483, 0.108454, 0.17326, 0.280891, 0.46125, 0.761898, 1.263", \
            "0.0208672, 0.108477, 0.173294, 0.280914, 0.461267, 0.761904, 1.263", \
            "0.0207156, 0.108508, 0.173284, 0.280904, 0.461268, 0.761909, 1.263", \
            "0.0205556, 0.10852, 0.173286, 0.280919, 0.461264, 0.761909, 1.263", \
            "0.0207348, 0.108512, 0.173272, 0.280919, 0.461263, 0.76191, 1.263", \
            "0.0208926, 0.108502, 0.173291, 0.280919, 0.46126, 0.761907, 1.26301", \
            "0.0210053, 0.108488, 0.173299, 0.280917, 0.461267, 0.761904, 1.26301" \
          );
        }
        cell_fall (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.119174, 0.182651, 0.219199, 0.27872, 0.377884, 0.542868, 0.817663", \
            "0.158506, 0.221856, 0.258382, 0.317897, 0.417062, 0.582046, 0.856841", \
            "0.196903, 0.260229, 0.296765, 0.356293, 0.455466, 0.620455, 0.895254", \
            "0.266364, 0.329765, 0.36632, 0.425866, 0.525054, 0.690054, 0.96486", \
            "0.391391, 0.454806, 0.491391, 0.550966, 0.650184, 0.8152, 1.09002", \
            "0.620067, 0.683478, 0.72008, 0.779685, 0.878929, 1.04397, 1.31881", \
            "1.04694, 1.11042, 1.14704, 1.20667, 1.30594, 1.47102, 1.74587" \
          );
        }
        fall_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.0208117, 0.0863871, 0.133581, 0.212898, 0.346617, 0.569848, 0.941991", \
            "0.0213363, 0.0864604, 0.133629, 0.21292, 0.346641, 0.569858, 0.942001", \
            "0.0213275, 0.0864985, 0.133629, 0.212915, 0.346641, 0.569862, 0.942001", \
            "0.0214003, 0.086576, 0.133658, 0.212921, 0.346642, 0.569862, 0.942001", \
            "0.0217179, 0.0865833, 0.133673, 0.212939, 0.346656, 0.569865, 0.942001", \
            "0.0217773, 0.0865844, 0.133676, 0.212933, 0.34665, 0.569868, 0.942008", \
            "0.0219442, 0.086635, 0.13368, 0.212932, 0.346645, 0.569865, 0.942007" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.191525, 0.262526, 0.307822, 0.38231, 0.506728, 0.713896, 1.05905", \
            "0.226987, 0.297983, 0.343262, 0.417738, 0.54215, 0.749313, 1.09447", \
            "0.25851, 0.329495, 0.374766, 0.44924, 0.573648, 0.78081, 1.12596", \
            "0.306206, 0.377213, 0.422494, 0.496972, 0.621387, 0.828551, 1.1737", \
            "0.372361, 0.443344, 0.488619, 0.563101, 0.687512, 0.894674, 1.23982", \
            "0.456018, 0.526981, 0.572251, 0.646727, 0.771137, 0.978297, 1.32344", \
            "0.538878, 0.609825, 0.655094, 0.729571, 0.853982, 1.06114, 1.40627" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.0199493, 0.108454, 0.173259, 0.280891, 0.461251, 0.761898, 1.263", \
            "0.0207038, 0.108509, 0.173283, 0.280904, 0.461268, 0.761909, 1.263", \
            "0.0207874, 0.108501, 0.173284, 0.280918, 0.461261, 0.761908, 1.263", \
            "0.0206139, 0.10851, 0.17328, 0.280907, 0.461268, 0.761909, 1.263", \
            "0.0207461, 0.108509, 0.173283, 0.280918, 0.461263, 0.761909, 1.263", \
            "0.0208182, 0.108505, 0.173285, 0.280918, 0.461261, 0.761908, 1.263", \
            "0.0208241, 0.10851, 0.173284, 0.280918, 0.461262, 0.761908, 1.26301" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.197018, 0.26802, 0.313315, 0.387803, 0.51222, 0.719386, 1.06454", \
            "0.225944, 0.296944, 0.342216, 0.416692, 0.541101, 0.748265, 1.09341", \
            "0.250822, 0.321817, 0.36709, 0.441567, 0.565977, 0.773138, 1.11829", \
            "0.287117, 0.35813, 0.403404, 0.47788, 0.60229, 0.809455, 1.15461", \
            "0.3319, 0.402874, 0.448146, 0.522627, 0.64704, 0.854205, 1.19935", \
            "0.370192, 0.441138, 0.486411, 0.560892, 0.68531, 0.892477, 1.23763", \
            "0.355358, 0.426293, 0.471565, 0.546057, 0.670486, 0.877656, 1.2228" \
          );
        }
        rise_transition (swelk_delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.0199339, 0.108453, 0.17326, 0.28089, 0.46125, 0.761898, 1.263", \
            "0.0208435, 0.108489, 0.173293, 0.280912, 0.461268, 0.761906, 1.263", \
            "0.0208068, 0.108498, 0.173291, 0.280909, 0.461268, 0.761907, 1.263", \
            "0.0206075, 0.108511, 0.173271, 0.280916, 0.461265, 0.761909, 1.263", \
            "0.0208228, 0.108503, 0.17328, 0.280916, 0.461265, 0.761909, 1.263", \
            "0.0206882, 0.108519, 0.173273, 0.280916, 0.461266, 0.761909, 1.263", \
            "0.0210141, 0.108492, 0.173299, 0.280918, 0.461266, 0.761909, 1.26301" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.0230161, 0.0234926, 0.0235833, 0.0236501, 0.0236979, 0.0237328, 0.0237579", \
            "0.0227879, 0.0232564, 0.0233448, 0.0234111, 0.0234573, 0.0234916, 0.0235171", \
            "0.0225841, 0.023051, 0.0231401, 0.0232054, 0.0232518, 0.0232847, 0.0233106", \
            "0.0225337, 0.0229996, 0.0230873, 0.0231516, 0.0231955, 0.023229, 0.0232544", \
            "0.0233943, 0.0238524, 0.0239391, 0.0240023, 0.0240471, 0.0240783, 0.0241027", \
            "0.0259058, 0.0263497, 0.0264362, 0.0265012, 0.0265459, 0.0265764, 0.0265984", \
            "0.0313766, 0.0318043, 0.031891, 0.031958, 0.0320041, 0.0320366, 0.0320586" \
          );
        }
        fall_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.0132146, 0.0137893, 0.0138621, 0.0139085, 0.0139361, 0.0139511, 0.013956", \
            "0.0144141, 0.0149559, 0.0150288, 0.0150771, 0.0151045, 0.0151188, 0.0151221", \
            "0.0160342, 0.0165598, 0.0166364, 0.0166879, 0.0167182, 0.0167337, 0.0167383", \
            "0.0190263, 0.0195482, 0.0196294, 0.0196863, 0.0197216, 0.0197399, 0.0197457", \
            "0.0245827, 0.0250589, 0.0251415, 0.0252051, 0.0252467, 0.0252695, 0.0252779", \
            "0.0346961, 0.0351396, 0.0352286, 0.0352984, 0.0353456, 0.0353744, 0.0353864", \
            "0.0534837, 0.0539047, 0.0539951, 0.0540693, 0.0541231, 0.0541578, 0.0541738" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.00752151, 0.00255307, -0.000829766, -0.00647522, -0.0159681, -0.0318197, -0.0582586", \
            "0.00760342, 0.00262362, -0.000763404, -0.00641517, -0.0159175, -0.0317832, -0.058247", \
            "0.00733841, 0.00235638, -0.00103099, -0.0066826, -0.0161856, -0.032052, -0.0585147", \
            "0.00696304, 0.00198284, -0.00140451, -0.00705674, -0.0165612, -0.032428, -0.0588906", \
            "0.00651395, 0.00152467, -0.00186627, -0.0075191, -0.0170237, -0.0328926, -0.0593549", \
            "0.00611836, 0.00112351, -0.00226502, -0.00792034, -0.0174266, -0.0332973, -0.0597595", \
            "0.00607606, 0.00107379, -0.00231664, -0.0079699, -0.0174765, -0.0333483, -0.0598188" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (swelk_power_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0244522, 0.0407537, 0.0677138, 0.112856, 0.188094, 0.31349");
          values ( \
            "0.0217923, 0.0222683, 0.022358, 0.0224255, 0.0224726, 0.0225064, 0.02253", \
            "0.0217653, 0.0222338, 0.022322, 0.0223879, 0.022434, 0.0224693, 0.0224915", \
            "0.0219651, 0.0224326, 0.0225208, 0.022586, 0.0226319, 0.0226645, 0.0226894", \
            "0.0224177, 0.022882, 0.0229697, 0.0230346, 0.0230796, 0.0231124, 0.0231375", \
            "0.0234431, 0.0238983, 0.0239846, 0.0240487, 0.0240931, 0.0241249, 0.0241491", \
            "0.0255673, 0.0260116, 0.0260976, 0.0261621, 0.0262074, 0.0262385, 0.0262612", \
            "0.0296494, 0.0300756, 0.030161, 0.0302286, 0.0302757, 0.0303071, 0.0303309" \
          );
        }
      }
    }
  }
}
