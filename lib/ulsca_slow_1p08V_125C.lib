library (ulsca_slow_1p08V_125C) {
  comment : "Ulsca TSPC slices, characterised from the extracted netlists by ulsca.characterise";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 1.07;
  default_operating_conditions : ulsca_slow_1p08V_125C;
  operating_conditions (ulsca_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
    tree_type : balanced_tree;
  }
  lu_table_template (delay_ulsca_tspc_dff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1034, 1.07");
    index_2 ("0.01, 0.1034, 1.07");
  }
  lu_table_template (pulse_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1034, 1.07");
  }
  power_lut_template (energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
  }
  lu_table_template (delay_ulsca_etspc_dff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1192, 1.42");
    index_2 ("0.01, 0.1192, 1.42");
  }
  lu_table_template (pulse_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1192, 1.42");
  }
  power_lut_template (energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
  }
  lu_table_template (delay_ulsca_div23_conv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1058, 1.12");
    index_2 ("0.01, 0.1058, 1.12");
  }
  lu_table_template (pulse_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1058, 1.12");
  }
  power_lut_template (energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
  }
  lu_table_template (delay_ulsca_div23_merged) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_div23_merged) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
    index_2 ("0.01, 0.1273, 1.62");
  }
  lu_table_template (pulse_ulsca_div23_merged) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1273, 1.62");
  }
  power_lut_template (energy_ulsca_div23_merged) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_div23_merged) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
  }
  cell (ulsca_tspc_dff) {
    area : 16.3296;
    cell_leakage_power : 4726.5;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 5541.88;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 142.671;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 8427.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 2940.44;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 2770.12;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 9679.45;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 2294.27;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 6015.59;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.78515;
      rise_capacitance : 2.81966;
      fall_capacitance : 2.75064;
      max_transition : 1.07;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          values ("0.080455, -0.0133352, -0.105067, -0.0765622, 0.37032");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          values ("3.51724, 3.45567, 3.40411, 3.3924, 3.6694");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1034, 1.07");
          index_2 ("0.01, 0.1034, 1.07");
          values ( \
            "-0.0136068, 0.0138691, 0.09375", \
            "-0.0508535, -0.0258307, 0.0436759", \
            "-0.176953, -0.149746, -0.125122" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1034, 1.07");
          index_2 ("0.01, 0.1034, 1.07");
          values ( \
            "0.0828776, 0.117117, 0.290625", \
            "0.109412, 0.143914, 0.288261", \
            "0.257812, 0.282022, 0.394694" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1034, 1.07");
          index_2 ("0.01, 0.1034, 1.07");
          values ( \
            "0.0494792, 0.0308203, 0.0972656", \
            "0.0909199, 0.071957, 0.15349", \
            "0.270703, 0.243337, 0.268555" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1034, 1.07");
          index_2 ("0.01, 0.1034, 1.07");
          values ( \
            "-0.0395833, -0.0708867, -0.153516", \
            "-0.0724277, -0.0996328, -0.174704", \
            "-0.105469, -0.121045, -0.198364" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 5.00456;
      rise_capacitance : 5.00346;
      fall_capacitance : 5.00676;
      max_transition : 1.07;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          values ("0.989018, 0.825777, 0.595632, 0.594592, 1.30449");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          values ("4.88318, 4.76815, 4.63315, 4.61296, 5.05139");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1034, 1.07");
          values ("0.0895833, 0.150126, 1.07624");
        }
        fall_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1034, 1.07");
          values ("0.078125, 0.141878, 0.812142");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.100289, 0.107985, 0.124333, 0.159812, 0.240977", \
            "0.113352, 0.121188, 0.137721, 0.173378, 0.254693", \
            "0.145367, 0.153355, 0.170157, 0.206154, 0.28772", \
            "0.214487, 0.223642, 0.241977, 0.279385, 0.361435", \
            "0.337517, 0.349617, 0.372047, 0.413157, 0.497267" \
          );
        }
        rise_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.033247, 0.041458, 0.060885, 0.107628, 0.22137", \
            "0.034309, 0.042508, 0.061793, 0.10828, 0.221805", \
            "0.036027, 0.044177, 0.063223, 0.109104, 0.222329", \
            "0.040691, 0.048524, 0.066836, 0.11138, 0.222962", \
            "0.05573, 0.0631, 0.07943, 0.11965, 0.22614" \
          );
        }
        cell_fall (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0352633, 0.0445923, 0.0655133, 0.11353, 0.22667", \
            "0.045041, 0.054526, 0.075737, 0.124496, 0.239008", \
            "0.0745457, 0.0857187, 0.107293, 0.15701, 0.27411", \
            "0.124243, 0.14756, 0.188292, 0.25511, 0.37571", \
            "0.160399, 0.212593, 0.301057, 0.441247, 0.653997" \
          );
        }
        fall_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.026454, 0.038075, 0.065739, 0.131258, 0.2871", \
            "0.027007, 0.038887, 0.06695, 0.133608, 0.29176", \
            "0.035333, 0.044663, 0.069941, 0.136882, 0.298871", \
            "0.073815, 0.08767, 0.115162, 0.166024, 0.309278", \
            "0.170529, 0.197264, 0.2482, 0.331, 0.4614" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "3.64361, 3.6964, 3.75961, 3.81267, 3.82498", \
            "3.37032, 3.42319, 3.48525, 3.54285, 3.56531", \
            "2.99708, 3.03768, 3.09586, 3.16879, 3.22212", \
            "2.70332, 2.75005, 2.82463, 2.93811, 3.03426", \
            "3.29511, 3.33044, 3.38817, 3.49616, 3.65609" \
          );
        }
        fall_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03216, 0.1034, 0.3327, 1.07");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-0.291632, -0.331485, -0.381703, -0.424436, -0.451816", \
            "-0.378997, -0.413961, -0.461948, -0.503189, -0.52976", \
            "-0.474826, -0.508013, -0.55661, -0.598677, -0.624792", \
            "-0.495482, -0.539767, -0.599785, -0.655449, -0.688923", \
            "-0.306945, -0.393816, -0.514387, -0.622288, -0.693888" \
          );
        }
      }
    }
  }
  cell (ulsca_etspc_dff) {
    area : 14.5152;
    cell_leakage_power : 1.84219e+07;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 2.78275e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 2.78221e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 1.80137e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 1.80106e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 2330.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 2.78287e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 2185.89;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 2.78679e+07;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.61281;
      rise_capacitance : 0.64118;
      fall_capacitance : 0.58444;
      max_transition : 1.42;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          values ("0.77327, 1.29956, 1.98116, 4.96851, 15.4464");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          values ("-0.958413, -0.90696, -1.77453, -3.42702, -10.9538");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          index_2 ("0.01, 0.1192, 1.42");
          values ( \
            "0.00247396, 0.0414036, 0.420988", \
            "0.014332, 0.0508958, 0.340026", \
            "0.218805, 0.243107, 0.297573" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          index_2 ("0.01, 0.1192, 1.42");
          values ( \
            "0.128646, 0.0971393, 0.0162738", \
            "0.184724, 0.151937, 0.134465", \
            "0.718449, 0.68778, 0.648938" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          index_2 ("0.01, 0.1192, 1.42");
          values ( \
            "0.059375, 0.0238867, -0.00582682", \
            "0.0636979, 0.0292187, 0.0618229", \
            "0.113623, 0.0772786, -0.0208333" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          index_2 ("0.01, 0.1192, 1.42");
          values ( \
            "-0.00989583, 0.0254792, 0.365633", \
            "-0.0573281, -0.0214271, 0.265839", \
            "-0.1413, -0.10819, -0.0661562" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 3.54121;
      rise_capacitance : 3.53635;
      fall_capacitance : 3.55094;
      max_transition : 1.42;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          values ("-0.629285, -1.03436, -0.210208, 0.516748, 7.08465");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          values ("2.3894, 1.08667, -1.22511, -8.49108, -35.3023");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          values ("0.138542, 0.224333, 1.32494");
        }
        fall_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          values ("0.169792, 0.271654, 1.24445");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0990863, 0.108287, 0.126946, 0.165139, 0.248584", \
            "0.0977917, 0.107122, 0.126018, 0.164438, 0.24812", \
            "0.0926273, 0.104068, 0.124991, 0.164466, 0.248533", \
            "0.0597333, 0.0725053, 0.0955203, 0.137424, 0.222396", \
            "-0.0884267, -0.0673967, -0.0315967, 0.0277233, 0.131833" \
          );
        }
        rise_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.043714, 0.052772, 0.073978, 0.125007, 0.251199", \
            "0.044948, 0.053956, 0.074893, 0.125789, 0.252179", \
            "0.052822, 0.061152, 0.080847, 0.129107, 0.253752", \
            "0.051557, 0.059383, 0.077757, 0.122746, 0.248649", \
            "0.08678, 0.09562, 0.11579, 0.16029, 0.26379" \
          );
        }
        cell_fall (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0912473, 0.123867, 0.197749, 0.365302, 0.745995", \
            "0.10002, 0.132629, 0.206682, 0.373932, 0.754656", \
            "0.132313, 0.164792, 0.238755, 0.406045, 0.787053", \
            "0.219171, 0.267708, 0.352246, 0.518947, 0.900667", \
            "0.287083, 0.394843, 0.577523, 0.861623, 1.29167" \
          );
        }
        fall_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.07996, 0.121867, 0.221285, 0.458175, 1.01924", \
            "0.080031, 0.121899, 0.221632, 0.458024, 1.02051", \
            "0.080409, 0.121686, 0.221232, 0.458121, 1.02013", \
            "0.135796, 0.168188, 0.244246, 0.460867, 1.02185", \
            "0.30389, 0.36599, 0.48123, 0.6747, 1.11152" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-1.20767, -1.41817, -1.88608, -2.94234, -5.36729", \
            "-1.45236, -1.66311, -2.13189, -3.18863, -5.61449", \
            "-1.86895, -2.04498, -2.48752, -3.54049, -5.97882", \
            "-5.28693, -5.34268, -5.54968, -6.17911, -7.9723", \
            "-17.7909, -17.8244, -17.9846, -18.491, -19.8632" \
          );
        }
        fall_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03452, 0.1192, 0.4114, 1.42");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.145798, 1.13606, -0.300074, 1.34172, -0.511331", \
            "0.916712, 0.276541, 0.743188, 0.922968, 1.28352", \
            "2.95756, 2.4321, 3.94847, 1.95032, 1.69129", \
            "10.0945, 8.59784, 11.0903, 8.19046, 8.02574", \
            "35.6313, 32.4662, 35.6009, 32.9264, 32.6063" \
          );
        }
      }
    }
  }
  cell (ulsca_div23_conv) {
    area : 45.36;
    cell_leakage_power : 20480.6;
    leakage_power () {
      when : "!CLK & !MC & !OUT";
      value : 13162.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & OUT";
      value : 25069.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !OUT";
      value : 13675.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & OUT";
      value : 25297.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !OUT";
      value : 21842.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & OUT";
      value : 25646.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !OUT";
      value : 16564.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & OUT";
      value : 22585.4;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("CLK MC", "IQ1 IQ2") {
      table : "R L : L L : L H, \
               R L : L H : H L, \
               R L : H L : L L, \
               R L : H H : H L, \
               R H : L L : L H, \
               R H : L H : H L, \
               R H : H L : L H, \
               R H : H H : H L, \
               ~R - : - - : N N";
    }
    pin (MC) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 3.68467;
      rise_capacitance : 3.71847;
      fall_capacitance : 3.65088;
      max_transition : 1.12;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("1.80094, 1.76716, 1.70062, 1.69896, 1.95434");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("3.49368, 3.45659, 3.41349, 3.42177, 3.66538");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "0.11875, 0.161078, 0.374683", \
            "0.0851855, 0.126526, 0.340699", \
            "-0.0485026, -0.00645264, 0.209473" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "0.190495, 0.226129, 0.435311", \
            "0.230775, 0.266077, 0.474914", \
            "0.406209, 0.44007, 0.647961" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "-0.0878255, -0.128553, -0.341943", \
            "-0.044916, -0.0874518, -0.300693", \
            "0.131207, 0.0903369, -0.125895" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "-0.169466, -0.204445, -0.41106", \
            "-0.204445, -0.240027, -0.445232", \
            "-0.232812, -0.267139, -0.4729" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 10.1442;
      rise_capacitance : 10.1878;
      fall_capacitance : 10.1006;
      max_transition : 1.12;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("14.4299, 13.9928, 13.3548, 13.2798, 16.3192");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("11.6825, 11.5186, 11.3165, 11.2499, 11.7308");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          values ("0.127083, 0.179859, 1.15859");
        }
        fall_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          values ("0.0677083, 0.138225, 1.07487");
        }
      }
    }
    pin (OUT) {
      direction : output;
      state_function : "IQ2";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.123781, 0.130693, 0.146716, 0.18402, 0.272612", \
            "0.134451, 0.141477, 0.157719, 0.195302, 0.283983", \
            "0.165781, 0.172914, 0.189484, 0.227755, 0.317216", \
            "0.24508, 0.25236, 0.269147, 0.308023, 0.398311", \
            "0.359524, 0.367898, 0.386224, 0.425867, 0.515685" \
          );
        }
        rise_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.073326, 0.083196, 0.106731, 0.163015, 0.293455", \
            "0.073643, 0.083415, 0.106932, 0.163108, 0.293342", \
            "0.074144, 0.083882, 0.107268, 0.163245, 0.293264", \
            "0.077156, 0.086802, 0.109486, 0.16443, 0.29378", \
            "0.103996, 0.11082, 0.128477, 0.175662, 0.297711" \
          );
        }
        cell_fall (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.184246, 0.191088, 0.207099, 0.244565, 0.332484", \
            "0.198218, 0.205037, 0.220995, 0.258353, 0.346211", \
            "0.232383, 0.239196, 0.255098, 0.292265, 0.379845", \
            "0.311752, 0.318595, 0.334539, 0.371504, 0.458384", \
            "0.457501, 0.46443, 0.480505, 0.517754, 0.60497" \
          );
        }
        fall_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.066212, 0.074586, 0.094471, 0.142547, 0.258992", \
            "0.066156, 0.074525, 0.094416, 0.142592, 0.259007", \
            "0.066169, 0.074536, 0.094419, 0.142639, 0.259028", \
            "0.066334, 0.074649, 0.094566, 0.142775, 0.259094", \
            "0.067689, 0.07598, 0.095891, 0.144174, 0.260796" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "15.2204, 15.2072, 15.1419, 14.9817, 14.7539", \
            "14.9027, 14.9041, 14.875, 14.7542, 14.545", \
            "14.3045, 14.324, 14.3362, 14.3041, 14.1959", \
            "13.9715, 14.0076, 14.0527, 14.0691, 14.0669", \
            "14.8249, 14.9317, 15.1049, 15.2952, 15.3595" \
          );
        }
        fall_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "14.3388, 14.3532, 14.3831, 14.4656, 14.6514", \
            "13.9978, 14.0093, 14.0335, 14.1063, 14.2843", \
            "13.5697, 13.5795, 13.5934, 13.6404, 13.7805", \
            "13.4185, 13.4285, 13.447, 13.4645, 13.5087", \
            "14.0353, 14.0526, 14.0759, 14.1062, 14.1369" \
          );
        }
      }
    }
  }
  cell (ulsca_div23_merged) {
    area : 32.6592;
    cell_leakage_power : 7.3e+06;
    leakage_power () {
      when : "!CLK & !MC & OUT";
      value : 20787.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & !OUT";
      value : 12874.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & OUT";
      value : 15065.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !OUT";
      value : 13345.5;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & OUT";
      value : 5282.13;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !OUT";
      value : 10914.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & OUT";
      value : 5.83109e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !OUT";
      value : 10828.2;
      related_pg_pin : VDD;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    statetable ("CLK MC", "IQ1 IQ2") {
      table : "R L : L L : L H, \
               R L : L H : H H, \
               R L : H L : L H, \
               R L : H H : H L, \
               R H : L L : L H, \
               R H : L H : H L, \
               R H : H L : L H, \
               R H : H H : H L, \
               ~R - : - - : N N";
    }
    pin (MC) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 2.31751;
      rise_capacitance : 2.32798;
      fall_capacitance : 2.30703;
      max_transition : 1.62;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          values ("-0.608203, -1.70695, -5.61823, -19.5298, -69.1008");
        }
        fall_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          values ("1.48502, 1.97937, 3.86434, 10.7743, 35.5685");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("0.01, 0.1273, 1.62");
          values ( \
            "-0.0259766, -0.0760843, -0.195955", \
            "-0.036976, -0.0868229, -0.211607", \
            "-0.061515, -0.112036, -0.245234", \
            "-0.0938916, -0.140965, -0.291189", \
            "-0.0275309, -0.0617373, -0.197754" \
          );
        }
        fall_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("0.01, 0.1273, 1.62");
          values ( \
            "-0.0259766, -0.0760843, -0.195955", \
            "-0.036976, -0.0868229, -0.211607", \
            "-0.061515, -0.112036, -0.245234", \
            "-0.0938916, -0.140965, -0.291189", \
            "-0.0275309, -0.0617373, -0.197754" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("0.01, 0.1273, 1.62");
          values ( \
            "-0.0940104, -0.145693, -0.312557", \
            "-0.103005, -0.154919, -0.323152", \
            "-0.134362, -0.186061, -0.346415", \
            "-0.181077, -0.231366, -0.388252", \
            "-0.11984, -0.162918, -0.279785" \
          );
        }
        fall_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("0.01, 0.1273, 1.62");
          values ( \
            "-0.0940104, -0.145693, -0.312557", \
            "-0.103005, -0.154919, -0.323152", \
            "-0.134362, -0.186061, -0.346415", \
            "-0.181077, -0.231366, -0.388252", \
            "-0.11984, -0.162918, -0.279785" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 9.79271;
      rise_capacitance : 9.79689;
      fall_capacitance : 9.78854;
      max_transition : 1.62;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          values ("-0.908212, -1.0442, -1.20936, -1.29691, -1.05482");
        }
        fall_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          values ("10.8437, 11.6479, 14.52, 24.134, 56.1208");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_div23_merged) {
          index_1 ("0.01, 0.1273, 1.62");
          values ("0.172917, 0.24011, 1.77317");
        }
        fall_constraint (pulse_ulsca_div23_merged) {
          index_1 ("0.01, 0.1273, 1.62");
          values ("0.104167, 0.178729, 1.50237");
        }
      }
    }
    pin (OUT) {
      direction : output;
      state_function : "IQ2";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 32;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.150781, 0.159244, 0.177636, 0.217312, 0.307302", \
            "0.163717, 0.17228, 0.190888, 0.230915, 0.321111", \
            "0.204383, 0.212904, 0.231558, 0.27201, 0.362976", \
            "0.3237, 0.33258, 0.351794, 0.393136, 0.484895", \
            "0.515413, 0.528202, 0.553499, 0.600173, 0.692893" \
          );
        }
        rise_transition (delay_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.062372, 0.071363, 0.092979, 0.146048, 0.273406", \
            "0.063076, 0.07209, 0.093615, 0.146371, 0.273442", \
            "0.064066, 0.072956, 0.094388, 0.14688, 0.273542", \
            "0.071949, 0.079744, 0.099841, 0.150094, 0.274567", \
            "0.126962, 0.131835, 0.144142, 0.181329, 0.28927" \
          );
        }
        cell_fall (delay_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.185439, 0.193248, 0.210452, 0.248919, 0.337459", \
            "0.199169, 0.206923, 0.224081, 0.262429, 0.350864", \
            "0.240001, 0.247734, 0.264857, 0.303061, 0.391193", \
            "0.335687, 0.343481, 0.360714, 0.398808, 0.48642", \
            "0.520028, 0.527868, 0.545315, 0.583581, 0.671187" \
          );
        }
        fall_transition (delay_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.053815, 0.061731, 0.08066, 0.126857, 0.240949", \
            "0.053816, 0.061731, 0.080666, 0.126893, 0.241", \
            "0.053853, 0.061759, 0.080683, 0.126957, 0.241074", \
            "0.054695, 0.062623, 0.081329, 0.127514, 0.241465", \
            "0.057248, 0.064973, 0.083535, 0.129173, 0.243048" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.539751, 3.24162, -0.694976, 0.698527, -0.433944", \
            "-3.50982, -1.05408, -4.09027, -0.586511, -0.674262", \
            "-12.3647, -17.0685, -13.8595, -12.8137, -17.2078", \
            "-57.3466, -58.4323, -49.6578, -52.6386, -56.3778", \
            "-162.568, -165.636, -168.211, -180.257, -178.03" \
          );
        }
        fall_power (energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03568, 0.1273, 0.4541, 1.62");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "8.48232, 8.53899, 8.63727, 8.81637, 9.08866", \
            "8.10667, 8.16016, 8.25426, 8.41984, 8.6821", \
            "7.60213, 7.65327, 7.74195, 7.88626, 8.10802", \
            "7.52208, 7.5728, 7.65931, 7.77995, 7.9162", \
            "8.64394, 8.68085, 8.75137, 8.84549, 8.95393" \
          );
        }
      }
    }
  }
}
