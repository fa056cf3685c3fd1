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
}
