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
  default_max_transition : 0.713;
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
    index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.08444, 0.713");
    index_2 ("0.01, 0.08444, 0.713");
  }
  lu_table_template (pulse_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.08444, 0.713");
  }
  power_lut_template (energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
  }
  lu_table_template (delay_ulsca_etspc_dff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.09011, 0.812");
    index_2 ("0.01, 0.09011, 0.812");
  }
  lu_table_template (pulse_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.09011, 0.812");
  }
  power_lut_template (energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
  }
  lu_table_template (delay_ulsca_div23_conv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.09105, 0.829");
    index_2 ("0.01, 0.09105, 0.829");
  }
  lu_table_template (pulse_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.09105, 0.829");
  }
  power_lut_template (energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
  }
  cell (ulsca_tspc_dff) {
    area : 21.7728;
    cell_leakage_power : 7323.14;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 132.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 132.72;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 109.746;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 109.745;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 129.294;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 129.295;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 28921;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 28920.6;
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
      capacitance : 2.84429;
      rise_capacitance : 2.84142;
      fall_capacitance : 2.84716;
      max_transition : 0.713;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          values ("0.502203, 0.388309, 0.298549, 0.387135, 1.06076");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          values ("4.79778, 4.72859, 4.67743, 4.68385, 5.13133");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08444, 0.713");
          index_2 ("0.01, 0.08444, 0.713");
          values ( \
            "-0.00865885, 0.0103551, 0.063457", \
            "-0.0340238, -0.0172161, 0.0207224", \
            "-0.107524, -0.0885411, -0.0784863" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08444, 0.713");
          index_2 ("0.01, 0.08444, 0.713");
          values ( \
            "0.060612, 0.0857992, 0.188608", \
            "0.0813613, 0.10674, 0.188385", \
            "0.162168, 0.182734, 0.24854" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08444, 0.713");
          index_2 ("0.01, 0.08444, 0.713");
          values ( \
            "0.0333984, 0.0221895, 0.063457", \
            "0.0636098, 0.0533701, 0.103612", \
            "0.169219, 0.152592, 0.1686" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08444, 0.713");
          index_2 ("0.01, 0.08444, 0.713");
          values ( \
            "-0.0284505, -0.0488168, -0.0916602", \
            "-0.0502961, -0.0688646, -0.109264", \
            "-0.0493555, -0.064051, -0.111916" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 5.44147;
      rise_capacitance : 5.43756;
      fall_capacitance : 5.44928;
      max_transition : 0.713;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          values ("1.43048, 1.15433, 0.838116, 0.916244, 2.0457");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          values ("6.83488, 6.67174, 6.50429, 6.55244, 7.28165");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08444, 0.713");
          values ("0.0614583, 0.11142, 0.706525");
        }
        fall_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.08444, 0.713");
          values ("0.05625, 0.105315, 0.523924");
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
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0692483, 0.0740243, 0.0843433, 0.106983, 0.158856", \
            "0.0787837, 0.0836177, 0.0940157, 0.116742, 0.168706", \
            "0.100841, 0.105769, 0.116341, 0.139273, 0.191445", \
            "0.142987, 0.148657, 0.160285, 0.184257, 0.236964", \
            "0.212749, 0.219917, 0.233852, 0.259999, 0.313782" \
          );
        }
        rise_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.024381, 0.029735, 0.042326, 0.07247, 0.145924", \
            "0.024964, 0.030273, 0.042819, 0.072903, 0.146152", \
            "0.026051, 0.031257, 0.043561, 0.073336, 0.146314", \
            "0.029184, 0.034213, 0.046054, 0.075056, 0.147071", \
            "0.038686, 0.04349, 0.054145, 0.080307, 0.149072" \
          );
        }
        cell_fall (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0268043, 0.0324063, 0.0451643, 0.0744733, 0.143335", \
            "0.0349757, 0.0406397, 0.0535837, 0.0833697, 0.153251", \
            "0.0560007, 0.0633607, 0.0772257, 0.107481, 0.178646", \
            "0.086342, 0.100726, 0.127064, 0.171539, 0.247032", \
            "0.104674, 0.134059, 0.186733, 0.27356, 0.408694" \
          );
        }
        fall_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.019299, 0.026445, 0.043295, 0.083427, 0.178734", \
            "0.019705, 0.026946, 0.044107, 0.084789, 0.181697", \
            "0.027901, 0.033369, 0.047893, 0.086781, 0.185618", \
            "0.053169, 0.062201, 0.080182, 0.112401, 0.195737", \
            "0.111573, 0.127608, 0.158483, 0.211264, 0.298196" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "5.74123, 5.79053, 5.84853, 5.90249, 5.93484", \
            "5.3241, 5.37424, 5.4267, 5.48232, 5.5349", \
            "4.75923, 4.80608, 4.87078, 4.96066, 5.06431", \
            "4.47896, 4.53084, 4.61476, 4.74332, 4.89299", \
            "5.50122, 5.53135, 5.58859, 5.70194, 5.88923" \
          );
        }
        fall_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.02906, 0.08444, 0.2454, 0.713");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-0.468878, -0.50476, -0.562976, -0.610569, -0.649429", \
            "-0.603219, -0.640444, -0.690434, -0.739743, -0.771659", \
            "-0.726244, -0.765917, -0.821133, -0.872143, -0.905624", \
            "-0.72459, -0.782749, -0.86307, -0.938334, -0.985642", \
            "-0.423519, -0.547318, -0.716885, -0.873788, -0.980278" \
          );
        }
      }
    }
  }
  cell (ulsca_etspc_dff) {
    area : 21.7728;
    cell_leakage_power : 3.88957e+07;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 6.01005e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 6.01005e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 3.53802e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 3.53802e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 6.01006e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 6.01006e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 1490.62;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 1490.63;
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
      capacitance : 0.80693;
      rise_capacitance : 0.88396;
      fall_capacitance : 0.7299;
      max_transition : 0.812;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          values ("1.34919, 2.59014, 3.84952, 8.03433, 22.3103");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          values ("-2.19763, -1.87616, -3.03444, -7.56722, -17.708");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.09011, 0.812");
          index_2 ("0.01, 0.09011, 0.812");
          values ( \
            "0.00123698, 0.0254618, 0.18084", \
            "0.00898652, 0.0316535, 0.144822", \
            "0.115963, 0.133199, 0.135625" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.09011, 0.812");
          index_2 ("0.01, 0.09011, 0.812");
          values ( \
            "0.107617, 0.0883675, 0.0654102", \
            "0.148278, 0.130131, 0.132497", \
            "0.480957, 0.462198, 0.498906" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.09011, 0.812");
          index_2 ("0.01, 0.09011, 0.812");
          values ( \
            "0.0494792, 0.0269596, 0.0384766", \
            "0.0524214, 0.0281365, 0.066762", \
            "0.0884961, 0.0647078, 0.0306771" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.09011, 0.812");
          index_2 ("0.01, 0.09011, 0.812");
          values ( \
            "-0.00989583, 0.011982, 0.136592", \
            "-0.0434349, -0.0211023, 0.0914126", \
            "-0.116354, -0.093521, -0.0942604" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 4.12718;
      rise_capacitance : 4.12052;
      fall_capacitance : 4.14051;
      max_transition : 0.812;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          values ("0.0790859, -0.883355, -0.341208, 3.15218, 9.45021");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          values ("3.22554, 1.09848, -2.26509, -12.12, -38.5404");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.09011, 0.812");
          values ("0.08125, 0.139126, 0.731208");
        }
        fall_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.09011, 0.812");
          values ("0.140625, 0.215724, 0.784443");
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
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0731353, 0.0793283, 0.0917953, 0.116993, 0.171457", \
            "0.0715707, 0.0778157, 0.0903787, 0.115684, 0.170282", \
            "0.0655507, 0.0731737, 0.0877217, 0.113978, 0.168723", \
            "0.0439527, 0.0524367, 0.0677677, 0.0953257, 0.151118", \
            "-0.0317813, -0.0188173, 0.00345267, 0.0402827, 0.105131" \
          );
        }
        rise_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.031111, 0.037108, 0.051258, 0.085295, 0.169634", \
            "0.031817, 0.037802, 0.051851, 0.085576, 0.169688", \
            "0.037798, 0.043372, 0.056389, 0.088681, 0.171226", \
            "0.035316, 0.04045, 0.052473, 0.08261, 0.16863", \
            "0.055017, 0.060577, 0.072917, 0.101141, 0.168832" \
          );
        }
        cell_fall (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0542273, 0.0730133, 0.115602, 0.211823, 0.427684", \
            "0.0607217, 0.0795567, 0.122222, 0.218371, 0.434626", \
            "0.0818147, 0.100502, 0.143069, 0.239356, 0.454917", \
            "0.120189, 0.151202, 0.205824, 0.303009, 0.518324", \
            "0.13063, 0.191678, 0.2961, 0.461069, 0.711127" \
          );
        }
        fall_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.04449, 0.068167, 0.12449, 0.25829, 0.577127", \
            "0.04444, 0.068158, 0.124592, 0.258267, 0.577116", \
            "0.047421, 0.068889, 0.124527, 0.258624, 0.577316", \
            "0.083082, 0.104188, 0.146408, 0.263661, 0.576766", \
            "0.166066, 0.202361, 0.269478, 0.385681, 0.635569" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-1.67607, -2.00267, -2.69944, -4.23227, -7.70359", \
            "-2.02004, -2.34734, -3.04986, -4.58199, -8.04968", \
            "-2.53253, -2.81153, -3.46363, -4.98138, -8.4745", \
            "-6.64218, -6.7704, -7.12047, -8.08827, -10.7354", \
            "-19.6884, -19.7917, -20.075, -20.8758, -22.966" \
          );
        }
        fall_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03002, 0.09011, 0.2705, 0.812");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "2.87672, 2.63456, 2.07716, 1.87305, 1.86792", \
            "3.07842, 3.57897, 1.74202, 3.20354, 0.333452", \
            "4.18056, 4.55032, 4.73551, 2.94165, 3.40892", \
            "12.8482, 13.5107, 14.0209, 12.7024, 12.5049", \
            "38.2109, 38.1728, 36.6653, 41.0752, 36.8849" \
          );
        }
      }
    }
  }
  cell (ulsca_div23_conv) {
    area : 68.9472;
    cell_leakage_power : 2.44594e+07;
    leakage_power () {
      when : "!CLK & !MC & !OUT";
      value : 10876.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & OUT";
      value : 10876.3;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !OUT";
      value : 6693.96;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & OUT";
      value : 6693.96;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & !OUT";
      value : 6.11014e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & !MC & OUT";
      value : 6.11014e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & !OUT";
      value : 3.67187e+07;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "CLK & MC & OUT";
      value : 3.67187e+07;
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
      capacitance : 9.46766;
      rise_capacitance : 9.52057;
      fall_capacitance : 9.41475;
      max_transition : 0.829;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          values ("1.822, 1.71605, 1.55853, 1.51577, 1.88925");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          values ("8.00493, 7.88444, 7.77394, 7.78057, 8.18808");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.09105, 0.829");
          index_2 ("0.01, 0.09105, 0.829");
          values ( \
            "0.103906, 0.136574, 0.290773", \
            "0.0825448, 0.116467, 0.267719", \
            "-0.0214665, 0.0187507, 0.179006" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.09105, 0.829");
          index_2 ("0.01, 0.09105, 0.829");
          values ( \
            "0.176888, 0.20261, 0.359076", \
            "0.205611, 0.231169, 0.386473", \
            "0.275161, 0.300012, 0.453262" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.09105, 0.829");
          index_2 ("0.01, 0.09105, 0.829");
          values ( \
            "-0.0828776, -0.115563, -0.267355", \
            "-0.0555301, -0.0882324, -0.238551", \
            "0.105381, 0.0302095, -0.124811" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.09105, 0.829");
          index_2 ("0.01, 0.09105, 0.829");
          values ( \
            "-0.163281, -0.189103, -0.343464", \
            "-0.189103, -0.215287, -0.368764", \
            "-0.193198, -0.2198, -0.374434" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 15.419;
      rise_capacitance : 15.4499;
      fall_capacitance : 15.3882;
      max_transition : 0.829;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          values ("28.0892, 27.3957, 26.5857, 26.7005, 30.1856");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          values ("18.0574, 17.8475, 17.5663, 17.5221, 18.4808");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.09105, 0.829");
          values ("0.11875, 0.16635, 0.836548");
        }
        fall_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.09105, 0.829");
          values ("0.0520833, 0.112992, 0.599128");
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
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.108078, 0.112634, 0.123028, 0.146633, 0.202115", \
            "0.117403, 0.122051, 0.132653, 0.156639, 0.212416", \
            "0.142298, 0.146999, 0.157821, 0.182435, 0.239251", \
            "0.203433, 0.208288, 0.219329, 0.244641, 0.302556", \
            "0.292497, 0.298372, 0.311128, 0.337885, 0.396027" \
          );
        }
        rise_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.059396, 0.065736, 0.08094, 0.117335, 0.201025", \
            "0.059654, 0.065942, 0.081084, 0.117357, 0.200885", \
            "0.060443, 0.066674, 0.081612, 0.11756, 0.200825", \
            "0.063467, 0.069466, 0.083856, 0.118837, 0.20154", \
            "0.082763, 0.087246, 0.098556, 0.128087, 0.204266" \
          );
        }
        cell_fall (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.145007, 0.149236, 0.159082, 0.18206, 0.235704", \
            "0.155611, 0.159813, 0.169628, 0.192473, 0.245988", \
            "0.180646, 0.184856, 0.194635, 0.217318, 0.270488", \
            "0.235666, 0.239847, 0.249587, 0.272035, 0.32442", \
            "0.330608, 0.334874, 0.34474, 0.367331, 0.419705" \
          );
        }
        fall_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.047926, 0.052845, 0.06457, 0.092966, 0.162164", \
            "0.047995, 0.052915, 0.064646, 0.093015, 0.162181", \
            "0.048051, 0.052953, 0.064681, 0.093063, 0.162206", \
            "0.04828, 0.053152, 0.064804, 0.093085, 0.162291", \
            "0.049885, 0.054753, 0.066433, 0.094822, 0.164306" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "24.2714, 24.2384, 24.1113, 23.76, 23.1548", \
            "23.8032, 23.7918, 23.7184, 23.4592, 22.9254", \
            "22.9754, 22.9695, 22.941, 22.8278, 22.5438", \
            "22.5863, 22.5912, 22.59, 22.5506, 22.4847", \
            "24.4476, 24.472, 24.5059, 24.5209, 24.5428" \
          );
        }
        fall_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03017, 0.09105, 0.2747, 0.829");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "23.5239, 23.5531, 23.6317, 23.8708, 24.4104", \
            "23.0094, 23.0351, 23.0948, 23.2963, 23.7997", \
            "22.3843, 22.4046, 22.4553, 22.6037, 23.0065", \
            "22.5306, 22.556, 22.6007, 22.6798, 22.8471", \
            "24.1408, 24.1597, 24.184, 24.2249, 24.2911" \
          );
        }
      }
    }
  }
}
