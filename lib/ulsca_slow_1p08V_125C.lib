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
  cell (ulsca_tspc_dff) {
    area : 16.3296;
    cell_leakage_power : 849.33;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 383.338;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 383.338;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 785.763;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 785.763;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 720.774;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 720.813;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 1507.43;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 1507.43;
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
            "0.257812, 0.282022, 0.393677" \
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
            "0.0494792, 0.0308203, 0.100781", \
            "0.0909199, 0.071957, 0.155986", \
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
    cell_leakage_power : 1.84194e+07;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 2.78303e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 2.78303e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 1.80147e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 1.80147e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 2.78306e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 2.78306e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 2114.86;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 2114.86;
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
            "0.014332, 0.0506458, 0.340026", \
            "0.218411, 0.243014, 0.298458" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          index_2 ("0.01, 0.1192, 1.42");
          values ( \
            "0.128646, 0.0971393, 0.0160238", \
            "0.184724, 0.151938, 0.132919", \
            "0.716699, 0.68778, 0.64974" \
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
            "0.0636979, 0.0292188, 0.0602773", \
            "0.113623, 0.0772786, -0.0208333" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1192, 1.42");
          index_2 ("0.01, 0.1192, 1.42");
          values ( \
            "-0.00989583, 0.0254792, 0.365633", \
            "-0.0573281, -0.0214271, 0.265839", \
            "-0.1413, -0.10819, -0.0664062" \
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
    cell_leakage_power : 9.93348e+06;
    leakage_power () {
      when : "!CLK & !MC & !OUT";
      value : 2834.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & OUT";
      value : 2834.61;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !OUT";
      value : 2240.67;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & OUT";
      value : 2240.67;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !OUT";
      value : 2.48453e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & OUT";
      value : 2.48453e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !OUT";
      value : 1.48836e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & OUT";
      value : 1.48836e+07;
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
      capacitance : 3.66078;
      rise_capacitance : 3.69462;
      fall_capacitance : 3.62694;
      max_transition : 1.12;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("1.80038, 1.76692, 1.70069, 1.69943, 1.95544");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("3.51362, 3.47693, 3.43418, 3.44237, 3.68548");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "0.119987, 0.162627, 0.374683", \
            "0.0867344, 0.128387, 0.34199", \
            "-0.0375895, 0.00387158, 0.220052" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "0.192969, 0.227678, 0.437736", \
            "0.229227, 0.264216, 0.473624", \
            "0.390446, 0.425874, 0.631592" \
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
            "-0.0878255, -0.130102, -0.341943", \
            "-0.0464648, -0.0874518, -0.301983", \
            "0.128532, 0.0877559, -0.129069" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "-0.170703, -0.205994, -0.413485", \
            "-0.202896, -0.238167, -0.443941", \
            "-0.230387, -0.264558, -0.470785" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 10.147;
      rise_capacitance : 10.1904;
      fall_capacitance : 10.1037;
      max_transition : 1.12;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("14.4259, 13.9894, 13.3508, 13.2758, 16.3141");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("11.6834, 11.5195, 11.3174, 11.2507, 11.7318");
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
            "0.12385, 0.130755, 0.146779, 0.184076, 0.272668", \
            "0.134524, 0.141548, 0.157784, 0.195348, 0.284021", \
            "0.16585, 0.172984, 0.189542, 0.227811, 0.317277", \
            "0.24515, 0.252428, 0.26921, 0.308081, 0.398365", \
            "0.35962, 0.367978, 0.386294, 0.425934, 0.515738" \
          );
        }
        rise_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.073392, 0.083262, 0.106785, 0.16305, 0.293479", \
            "0.073707, 0.083489, 0.10699, 0.163143, 0.293369", \
            "0.074223, 0.083926, 0.107341, 0.163286, 0.29329", \
            "0.077223, 0.08686, 0.10953, 0.164462, 0.293806", \
            "0.104049, 0.110876, 0.128507, 0.175696, 0.297731" \
          );
        }
        cell_fall (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.184409, 0.191234, 0.207259, 0.244747, 0.332689", \
            "0.198363, 0.20519, 0.221152, 0.258524, 0.346392", \
            "0.232531, 0.239344, 0.255256, 0.292428, 0.380028", \
            "0.311907, 0.318756, 0.334701, 0.371673, 0.458564", \
            "0.45764, 0.464565, 0.480638, 0.517848, 0.605126" \
          );
        }
        fall_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.066321, 0.074691, 0.094573, 0.142621, 0.259044", \
            "0.066259, 0.074624, 0.09452, 0.14267, 0.259048", \
            "0.066272, 0.074638, 0.094523, 0.142705, 0.259071", \
            "0.066435, 0.074749, 0.094669, 0.142847, 0.259141", \
            "0.067796, 0.076073, 0.095973, 0.144249, 0.260853" \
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
            "15.3095, 15.2967, 15.2313, 15.07, 14.841", \
            "14.9933, 14.9935, 14.9647, 14.8434, 14.632", \
            "14.3952, 14.4132, 14.4256, 14.3937, 14.2836", \
            "14.062, 14.0976, 14.1424, 14.1585, 14.156", \
            "14.9151, 15.022, 15.1949, 15.3834, 15.4489" \
          );
        }
        fall_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "14.3397, 14.3545, 14.3862, 14.4677, 14.6541", \
            "13.9988, 14.0103, 14.0349, 14.1081, 14.2872", \
            "13.5704, 13.5802, 13.5949, 13.6417, 13.7835", \
            "13.4203, 13.4302, 13.4485, 13.4662, 13.5117", \
            "14.0369, 14.0528, 14.0765, 14.1064, 14.1383" \
          );
        }
      }
    }
  }
}
