library (ulsca_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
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
  default_max_transition : 0.668;
  default_operating_conditions : ulsca_typ_1p20V_25C;
  operating_conditions (ulsca_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
    tree_type : balanced_tree;
  }
  lu_table_template (delay_ulsca_tspc_dff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.08173, 0.668");
    index_2 ("0.01, 0.08173, 0.668");
  }
  lu_table_template (pulse_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.08173, 0.668");
  }
  power_lut_template (energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
  }
  lu_table_template (delay_ulsca_etspc_dff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.08173, 0.668");
    index_2 ("0.01, 0.08173, 0.668");
  }
  lu_table_template (pulse_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.08173, 0.668");
  }
  power_lut_template (energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
  }
  lu_table_template (delay_ulsca_div23_conv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.08532, 0.728");
    index_2 ("0.01, 0.08532, 0.728");
  }
  lu_table_template (pulse_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.08532, 0.728");
  }
  power_lut_template (energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
  }
  lu_table_template (delay_ulsca_div23_merged) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_div23_merged) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
    index_2 ("0.01, 0.09721, 0.945");
  }
  lu_table_template (pulse_ulsca_div23_merged) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.09721, 0.945");
  }
  power_lut_template (energy_ulsca_div23_merged) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_div23_merged) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
  }
  cell (ulsca_tspc_dff) {
    area : 16.3296;
    cell_leakage_power : 4130.84;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 4800.74;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 1996.24;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 6786.54;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 3623.79;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 978.644;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 8438.23;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 680.898;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 5741.68;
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
      capacitance : 2.90074;
      rise_capacitance : 2.92894;
      fall_capacitance : 2.87255;
      max_transition : 0.668;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("-0.0786445, -0.197576, -0.281221, -0.182781, 0.468595");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("4.43388, 4.36074, 4.31183, 4.3362, 4.83931");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "-0.00865885, 0.00882285, 0.0489941", \
            "-0.0323505, -0.0170397, 0.00903101", \
            "-0.0979883, -0.0812791, -0.0759115" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "0.0531901, 0.0779352, 0.165566", \
            "0.0749942, 0.0954224, 0.166171", \
            "0.146982, 0.162558, 0.220833" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "0.0296875, 0.0205867, 0.0658887", \
            "0.0575985, 0.0494152, 0.108372", \
            "0.152051, 0.135465, 0.155964" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "-0.0259766, -0.0455847, -0.0878516", \
            "-0.0470552, -0.0630469, -0.0993411", \
            "-0.0456152, -0.0559922, -0.100755" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 5.18681;
      rise_capacitance : 5.18507;
      fall_capacitance : 5.19028;
      max_transition : 0.668;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("1.16555, 0.92031, 0.642394, 0.737723, 1.79535");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("6.15288, 6.00587, 5.86949, 5.94422, 6.65605");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          values ("0.05625, 0.104097, 0.659033");
        }
        fall_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          values ("0.05, 0.0980628, 0.487285");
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
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0633193, 0.0682443, 0.0786783, 0.101321, 0.153183", \
            "0.072863, 0.077876, 0.088421, 0.111183, 0.163112", \
            "0.0932503, 0.0983783, 0.109124, 0.132086, 0.184202", \
            "0.129855, 0.135786, 0.147596, 0.171587, 0.224133", \
            "0.191038, 0.19854, 0.212584, 0.238491, 0.291978" \
          );
        }
        rise_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.021312, 0.026659, 0.039192, 0.069315, 0.142694", \
            "0.022017, 0.027345, 0.039807, 0.069746, 0.143021", \
            "0.023232, 0.028386, 0.040599, 0.070186, 0.143261", \
            "0.025769, 0.030844, 0.042615, 0.071662, 0.143689", \
            "0.034019, 0.038878, 0.049624, 0.075843, 0.145176" \
          );
        }
        cell_fall (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0227583, 0.0283953, 0.0412023, 0.0706023, 0.139675", \
            "0.030684, 0.036381, 0.049369, 0.079203, 0.149292", \
            "0.0493473, 0.0574123, 0.0719773, 0.102283, 0.173844", \
            "0.074046, 0.089718, 0.117275, 0.162532, 0.238137", \
            "0.0837647, 0.115617, 0.17034, 0.257796, 0.390752" \
          );
        }
        fall_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.015841, 0.02299, 0.039887, 0.080002, 0.175307", \
            "0.016206, 0.023391, 0.040668, 0.081466, 0.178477", \
            "0.025064, 0.030834, 0.044759, 0.083291, 0.182266", \
            "0.048056, 0.057655, 0.076001, 0.108081, 0.191115", \
            "0.101132, 0.118414, 0.149316, 0.201767, 0.284655" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "4.31248, 4.37078, 4.43422, 4.48807, 4.52291", \
            "3.94301, 4.00026, 4.05642, 4.1143, 4.16299", \
            "3.46767, 3.51766, 3.58354, 3.67283, 3.76464", \
            "3.2867, 3.33835, 3.41984, 3.54463, 3.67474", \
            "4.31465, 4.34404, 4.39643, 4.49802, 4.68794" \
          );
        }
        fall_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-0.572588, -0.616669, -0.663337, -0.707845, -0.737007", \
            "-0.688908, -0.727225, -0.776961, -0.818492, -0.843821", \
            "-0.78754, -0.829889, -0.882782, -0.927663, -0.955385", \
            "-0.770638, -0.835293, -0.913356, -0.981422, -1.02239", \
            "-0.485281, -0.621257, -0.786217, -0.92795, -1.01973" \
          );
        }
      }
    }
  }
  cell (ulsca_etspc_dff) {
    area : 14.5152;
    cell_leakage_power : 3.8901e+07;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 6.00904e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 6.00863e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 3.53777e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 3.53762e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 829.562;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 6.00949e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 721.194;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 6.01811e+07;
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
      capacitance : 0.62577;
      rise_capacitance : 0.65396;
      fall_capacitance : 0.59759;
      max_transition : 0.668;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("1.90774, 2.60179, 4.27371, 6.9516, 18.3678");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("-1.06282, -1.96261, -3.6274, -5.65074, -13.3271");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "0.0061849, 0.0294095, 0.172324", \
            "0.0132343, 0.0340794, 0.130046", \
            "0.0964727, 0.107341, 0.109036" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "0.0804036, 0.0647009, 0.0489941", \
            "0.117638, 0.102238, 0.108372", \
            "0.386885, 0.372077, 0.385828" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "0.0346354, 0.0176457, 0.0253418", \
            "0.0367619, 0.0187437, 0.0505736", \
            "0.0591309, 0.0415426, 0.040026" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          index_2 ("0.01, 0.08173, 0.668");
          values ( \
            "-0.00371094, 0.0147048, 0.121641", \
            "-0.0323505, -0.0153357, 0.0740542", \
            "-0.070957, -0.0577984, -0.0676302" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 3.68035;
      rise_capacitance : 3.67582;
      fall_capacitance : 3.68939;
      max_transition : 0.668;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("-1.55551, -0.707307, 0.698382, 1.1057, 5.55273");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          values ("2.59981, 2.13372, -1.99224, -8.84399, -31.0021");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          values ("0.078125, 0.129745, 0.616429");
        }
        fall_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.08173, 0.668");
          values ("0.109375, 0.176513, 0.625749");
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
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0577553, 0.0634993, 0.0752313, 0.0995223, 0.153466", \
            "0.056831, 0.062638, 0.074481, 0.098913, 0.152944", \
            "0.0509643, 0.0578843, 0.0715763, 0.0973523, 0.151689", \
            "0.035385, 0.043151, 0.0573, 0.083332, 0.137772", \
            "-0.0234333, -0.0117503, 0.00844367, 0.0423677, 0.103837" \
          );
        }
        rise_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.027407, 0.033397, 0.047528, 0.08208, 0.167376", \
            "0.028152, 0.034042, 0.048109, 0.08255, 0.167981", \
            "0.030954, 0.037757, 0.05166, 0.084817, 0.169001", \
            "0.031189, 0.036171, 0.047987, 0.078236, 0.165525", \
            "0.047805, 0.053127, 0.065194, 0.093283, 0.16111" \
          );
        }
        cell_fall (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0516933, 0.0701723, 0.112401, 0.207865, 0.423477", \
            "0.057913, 0.076382, 0.118573, 0.214082, 0.429705", \
            "0.0766423, 0.0950043, 0.137087, 0.232684, 0.448331", \
            "0.111805, 0.140431, 0.191121, 0.286316, 0.501791", \
            "0.12932, 0.183425, 0.276978, 0.424624, 0.655764" \
          );
        }
        fall_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.043597, 0.067288, 0.123697, 0.257378, 0.575971", \
            "0.043623, 0.067226, 0.123459, 0.257398, 0.576094", \
            "0.045906, 0.067712, 0.123417, 0.257758, 0.577101", \
            "0.076719, 0.09678, 0.139397, 0.260188, 0.576028", \
            "0.147009, 0.180093, 0.241667, 0.348286, 0.610148" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-1.74971, -2.0504, -2.72491, -4.21557, -7.63785", \
            "-2.04633, -2.35239, -3.01899, -4.50777, -7.93181", \
            "-2.59987, -2.82904, -3.40614, -4.83801, -8.25423", \
            "-6.12381, -6.24113, -6.57755, -7.53808, -10.1933", \
            "-16.5262, -16.6212, -16.9005, -17.7016, -19.8094" \
          );
        }
        fall_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.02859, 0.08173, 0.2337, 0.668");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.738209, 1.84392, 1.38139, 1.51857, -0.683841", \
            "2.7067, 0.222246, 3.7293, 1.30122, 1.81341", \
            "5.71557, 5.11078, 5.42178, 2.40654, 2.77915", \
            "12.7971, 13.7608, 13.8605, 12.9648, 10.4428", \
            "31.468, 33.3308, 34.3763, 33.0452, 28.9538" \
          );
        }
      }
    }
  }
  cell (ulsca_div23_conv) {
    area : 45.36;
    cell_leakage_power : 17570.9;
    leakage_power () {
      when : "!CLK & !MC & !OUT";
      value : 12072.4;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & OUT";
      value : 21683.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !OUT";
      value : 12606.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & OUT";
      value : 22432.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !OUT";
      value : 17477.8;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & OUT";
      value : 21788.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !OUT";
      value : 12921.1;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & OUT";
      value : 19584.1;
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
      capacitance : 3.75046;
      rise_capacitance : 3.7839;
      fall_capacitance : 3.71703;
      max_transition : 0.728;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          values ("2.2039, 2.14723, 2.0749, 2.11688, 2.51111");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          values ("4.32438, 4.2756, 4.23656, 4.29848, 4.69772");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.08532, 0.728");
          index_2 ("0.01, 0.08532, 0.728");
          values ( \
            "0.0717448, 0.102269, 0.21624", \
            "0.0489113, 0.0794578, 0.194789", \
            "-0.0250195, 0.0057291, 0.121185" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.08532, 0.728");
          index_2 ("0.01, 0.08532, 0.728");
          values ( \
            "0.121224, 0.149698, 0.264492", \
            "0.149698, 0.176189, 0.292184", \
            "0.250195, 0.274997, 0.390156" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.08532, 0.728");
          index_2 ("0.01, 0.08532, 0.728");
          values ( \
            "-0.0531901, -0.0844832, -0.196582", \
            "-0.0251967, -0.055275, -0.169963", \
            "0.0696973, 0.038194, -0.076849" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.08532, 0.728");
          index_2 ("0.01, 0.08532, 0.728");
          values ( \
            "-0.10638, -0.133395, -0.246621", \
            "-0.128948, -0.155461, -0.269268", \
            "-0.119736, -0.147047, -0.260104" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 10.4433;
      rise_capacitance : 10.4922;
      fall_capacitance : 10.3944;
      max_transition : 0.728;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          values ("17.8743, 17.217, 16.3613, 16.6692, 21.8722");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          values ("14.6245, 14.4114, 14.1974, 14.2377, 15.1738");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.08532, 0.728");
          values ("0.0791667, 0.124095, 0.788828");
        }
        fall_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.08532, 0.728");
          values ("0.04375, 0.099582, 0.738812");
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
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0781913, 0.0826283, 0.0929103, 0.116818, 0.173481", \
            "0.0865847, 0.0910887, 0.101528, 0.125668, 0.182464", \
            "0.10895, 0.113523, 0.124165, 0.148729, 0.206095", \
            "0.153253, 0.157905, 0.168669, 0.193329, 0.251196", \
            "0.204185, 0.209483, 0.221189, 0.24643, 0.30377" \
          );
        }
        rise_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.048818, 0.05528, 0.07078, 0.107217, 0.191039", \
            "0.048996, 0.05544, 0.070907, 0.107191, 0.190953", \
            "0.049363, 0.055749, 0.071095, 0.107202, 0.190907", \
            "0.051938, 0.057814, 0.072397, 0.108116, 0.191285", \
            "0.069054, 0.073469, 0.084981, 0.11533, 0.193617" \
          );
        }
        cell_fall (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.115031, 0.119157, 0.128793, 0.151264, 0.203771", \
            "0.125271, 0.129388, 0.138991, 0.161383, 0.213846", \
            "0.147613, 0.151718, 0.161299, 0.183584, 0.235865", \
            "0.191419, 0.195586, 0.205247, 0.227343, 0.279206", \
            "0.266065, 0.270218, 0.279872, 0.302146, 0.354228" \
          );
        }
        fall_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.040951, 0.045923, 0.057763, 0.086601, 0.156479", \
            "0.040941, 0.045908, 0.057748, 0.086631, 0.15649", \
            "0.041001, 0.045958, 0.057791, 0.08664, 0.156496", \
            "0.041556, 0.046468, 0.058225, 0.087004, 0.15659", \
            "0.041973, 0.046891, 0.058767, 0.087641, 0.157567" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "18.6924, 18.6846, 18.6234, 18.4542, 18.2164", \
            "18.1873, 18.1972, 18.1802, 18.0717, 17.8797", \
            "17.3862, 17.4146, 17.4465, 17.4421, 17.388", \
            "17.2338, 17.28, 17.346, 17.4012, 17.4445", \
            "18.8246, 18.9703, 19.2207, 19.5001, 19.6173" \
          );
        }
        fall_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.02921, 0.08532, 0.2492, 0.728");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "17.6845, 17.7072, 17.7557, 17.8862, 18.1332", \
            "17.2257, 17.2438, 17.2815, 17.39, 17.627", \
            "16.719, 16.7355, 16.7657, 16.8421, 17.0269", \
            "16.773, 16.7887, 16.8153, 16.8474, 16.9109", \
            "17.8639, 17.8824, 17.9147, 17.9563, 18.0011" \
          );
        }
      }
    }
  }
  cell (ulsca_div23_merged) {
    area : 32.6592;
    cell_leakage_power : 1.46035e+07;
    leakage_power () {
      when : "!CLK & !MC & OUT";
      value : 18131.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & !OUT";
      value : 10956.6;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & OUT";
      value : 12460.7;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !OUT";
      value : 11105.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & OUT";
      value : 4323.07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !OUT";
      value : 9065.82;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & OUT";
      value : 1.16753e+08;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !OUT";
      value : 8975.73;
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
      capacitance : 2.36328;
      rise_capacitance : 2.37472;
      fall_capacitance : 2.35185;
      max_transition : 0.945;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          values ("-1.67035, -3.49358, -9.15435, -26.7573, -81.5906");
        }
        fall_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          values ("2.50822, 3.3601, 6.14156, 14.9879, 42.7146");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("0.01, 0.09721, 0.945");
          values ( \
            "-0.0185547, -0.0517094, -0.103805", \
            "-0.0261185, -0.058823, -0.114176", \
            "-0.0395425, -0.0739949, -0.133511", \
            "-0.0525859, -0.0829114, -0.151806", \
            "0.0021403, -0.0216813, -0.0714111" \
          );
        }
        fall_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("0.01, 0.09721, 0.945");
          values ( \
            "-0.0185547, -0.0517094, -0.103805", \
            "-0.0261185, -0.058823, -0.114176", \
            "-0.0395425, -0.0739949, -0.133511", \
            "-0.0525859, -0.0829114, -0.151806", \
            "0.0021403, -0.0216813, -0.0714111" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("0.01, 0.09721, 0.945");
          values ( \
            "-0.058138, -0.0927728, -0.165873", \
            "-0.0652962, -0.100158, -0.172894", \
            "-0.0836476, -0.117309, -0.187144", \
            "-0.104076, -0.137361, -0.205462", \
            "-0.0556478, -0.0833019, -0.117187" \
          );
        }
        fall_constraint (constraint_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("0.01, 0.09721, 0.945");
          values ( \
            "-0.058138, -0.0927728, -0.165873", \
            "-0.0652962, -0.100158, -0.172894", \
            "-0.0836476, -0.117309, -0.187144", \
            "-0.104076, -0.137361, -0.205462", \
            "-0.0556478, -0.0833019, -0.117187" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 10.1039;
      rise_capacitance : 10.1057;
      fall_capacitance : 10.1022;
      max_transition : 0.945;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          values ("-1.21121, -1.40308, -1.59449, -1.68671, -1.37796");
        }
        fall_power (pin_energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          values ("14.2992, 15.6065, 19.6112, 31.4281, 66.4005");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_div23_merged) {
          index_1 ("0.01, 0.09721, 0.945");
          values ("0.108333, 0.159335, 1.43647");
        }
        fall_constraint (pulse_ulsca_div23_merged) {
          index_1 ("0.01, 0.09721, 0.945");
          values ("0.065625, 0.119099, 0.744971");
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
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0942503, 0.0996813, 0.111493, 0.136959, 0.194548", \
            "0.104046, 0.109512, 0.121431, 0.147126, 0.204899", \
            "0.131601, 0.136996, 0.148884, 0.174779, 0.233197", \
            "0.197864, 0.203573, 0.215903, 0.242274, 0.301129", \
            "0.287268, 0.294967, 0.310343, 0.339307, 0.398197" \
          );
        }
        rise_transition (delay_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.040543, 0.046366, 0.060456, 0.09491, 0.176638", \
            "0.040936, 0.046767, 0.06082, 0.095096, 0.176622", \
            "0.04138, 0.04718, 0.061138, 0.095322, 0.176659", \
            "0.047531, 0.052542, 0.06513, 0.09782, 0.177559", \
            "0.076997, 0.080338, 0.088815, 0.113935, 0.184791" \
          );
        }
        cell_fall (delay_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.116385, 0.121158, 0.131646, 0.154835, 0.207707", \
            "0.126591, 0.131339, 0.141768, 0.164872, 0.217685", \
            "0.152209, 0.156958, 0.167409, 0.190428, 0.243056", \
            "0.201531, 0.206303, 0.216783, 0.239807, 0.292105", \
            "0.290636, 0.295492, 0.306052, 0.3291, 0.381443" \
          );
        }
        fall_transition (delay_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.033566, 0.038267, 0.049496, 0.076973, 0.145312", \
            "0.033565, 0.038262, 0.049496, 0.077, 0.145344", \
            "0.033578, 0.038263, 0.049482, 0.077023, 0.145389", \
            "0.034116, 0.038811, 0.050071, 0.077476, 0.145747", \
            "0.035498, 0.040101, 0.051145, 0.078328, 0.146313" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-3.88785, -6.66806, 2.76125, -0.561284, 0.969752", \
            "-5.08121, -5.8852, -7.1677, -1.78688, -8.88031", \
            "-20.4815, -20.8133, -25.0172, -24.9302, -22.0592", \
            "-79.1159, -79.08, -81.7879, -79.6027, -75.0047", \
            "-185.196, -187.774, -196.48, -219.761, -216.745" \
          );
        }
        fall_power (energy_ulsca_div23_merged) {
          index_1 ("0.01, 0.03118, 0.09721, 0.3031, 0.945");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "10.3205, 10.3935, 10.5276, 10.7673, 11.1162", \
            "9.81861, 9.88712, 10.0115, 10.2304, 10.5658", \
            "9.24988, 9.32002, 9.44519, 9.64169, 9.92261", \
            "9.3758, 9.44113, 9.55527, 9.71186, 9.88859", \
            "11.0236, 11.0742, 11.1623, 11.2896, 11.4318" \
          );
        }
      }
    }
  }
}
