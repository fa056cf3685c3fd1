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
  default_max_transition : 1.12;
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
    index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1058, 1.12");
    index_2 ("0.01, 0.1058, 1.12");
  }
  lu_table_template (pulse_ulsca_tspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1058, 1.12");
  }
  power_lut_template (energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_tspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
  }
  lu_table_template (delay_ulsca_etspc_dff) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1315, 1.73");
    index_2 ("0.01, 0.1315, 1.73");
  }
  lu_table_template (pulse_ulsca_etspc_dff) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1315, 1.73");
  }
  power_lut_template (energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_etspc_dff) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
  }
  lu_table_template (delay_ulsca_div23_conv) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  lu_table_template (constraint_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.01, 0.1118, 1.25");
    index_2 ("0.01, 0.1118, 1.25");
  }
  lu_table_template (pulse_ulsca_div23_conv) {
    variable_1 : related_pin_transition;
    index_1 ("0.01, 0.1118, 1.25");
  }
  power_lut_template (energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
    index_2 ("1, 2.378, 5.657, 13.45, 32");
  }
  power_lut_template (pin_energy_ulsca_div23_conv) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
  }
  cell (ulsca_tspc_dff) {
    area : 21.7728;
    cell_leakage_power : 849.693;
    leakage_power () {
      when : "!D & !CLK & !QN";
      value : 383.551;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & !CLK & QN";
      value : 383.551;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & !QN";
      value : 785.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & !CLK & QN";
      value : 785.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & !QN";
      value : 720.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!D & CLK & QN";
      value : 720.976;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & !QN";
      value : 1508.35;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 1508.35;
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
      capacitance : 2.72766;
      rise_capacitance : 2.7295;
      fall_capacitance : 2.72581;
      max_transition : 1.12;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("0.613914, 0.531923, 0.440005, 0.45552, 0.9008");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("3.82712, 3.77167, 3.72213, 3.70266, 3.91955");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "-0.00989583, 0.0139395, 0.117619", \
            "-0.0495625, -0.0260495, 0.0645264", \
            "-0.195223, -0.166478, -0.129069" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "0.0952474, 0.13165, 0.33103", \
            "0.122357, 0.158158, 0.327794", \
            "0.286165, 0.316179, 0.449626" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "0.0556641, 0.0340742, 0.0921549", \
            "0.099125, 0.0781484, 0.143249", \
            "0.300716, 0.271011, 0.288818" \
          );
        }
        fall_constraint (constraint_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1058, 1.12");
          index_2 ("0.01, 0.1058, 1.12");
          values ( \
            "-0.0445313, -0.0774414, -0.163696", \
            "-0.0789902, -0.10978, -0.197451", \
            "-0.117831, -0.140667, -0.233805" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 5.25404;
      rise_capacitance : 5.25059;
      fall_capacitance : 5.26094;
      max_transition : 1.12;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("1.23244, 1.05154, 0.795029, 0.770673, 1.50448");
        }
        fall_power (pin_energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          values ("5.44734, 5.32735, 5.17055, 5.12031, 5.54868");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1058, 1.12");
          values ("0.1, 0.159875, 1.13688");
        }
        fall_constraint (pulse_ulsca_tspc_dff) {
          index_1 ("0.01, 0.1058, 1.12");
          values ("0.0885417, 0.153214, 0.860929");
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
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.110911, 0.118358, 0.134527, 0.169985, 0.251206", \
            "0.123494, 0.131034, 0.147319, 0.182919, 0.264285", \
            "0.156979, 0.164648, 0.181143, 0.217031, 0.298646", \
            "0.234872, 0.243525, 0.261426, 0.298751, 0.380863", \
            "0.374263, 0.385703, 0.407753, 0.449083, 0.533593" \
          );
        }
        rise_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.038312, 0.04657, 0.066045, 0.11284, 0.226553", \
            "0.039119, 0.047321, 0.066715, 0.113399, 0.226915", \
            "0.040638, 0.048798, 0.067971, 0.114225, 0.227356", \
            "0.045756, 0.053562, 0.072081, 0.116768, 0.228236", \
            "0.06282, 0.07008, 0.08646, 0.12651, 0.23212" \
          );
        }
        cell_fall (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0421833, 0.0514313, 0.0722513, 0.120165, 0.23254", \
            "0.0521833, 0.0615963, 0.0827323, 0.131307, 0.245742", \
            "0.0838687, 0.0938117, 0.115332, 0.16486, 0.281743", \
            "0.142922, 0.163972, 0.202336, 0.267473, 0.38735", \
            "0.197003, 0.244203, 0.327993, 0.465033, 0.678683" \
          );
        }
        fall_transition (delay_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.032441, 0.044082, 0.071612, 0.137034, 0.292479", \
            "0.033145, 0.044936, 0.072914, 0.139409, 0.29742", \
            "0.039527, 0.049534, 0.075735, 0.142981, 0.30494", \
            "0.08096, 0.09415, 0.120669, 0.172082, 0.315779", \
            "0.186554, 0.211726, 0.2603, 0.34379, 0.47701" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "4.88177, 4.92824, 4.98916, 5.03441, 5.05194", \
            "4.58544, 4.63392, 4.69187, 4.74614, 4.77412", \
            "4.14743, 4.18659, 4.24204, 4.31206, 4.37478", \
            "3.75501, 3.80325, 3.87898, 3.99655, 4.11185", \
            "4.29093, 4.32556, 4.39175, 4.50159, 4.67074" \
          );
        }
        fall_power (energy_ulsca_tspc_dff) {
          index_1 ("0.01, 0.03253, 0.1058, 0.3443, 1.12");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-0.179758, -0.214739, -0.269961, -0.319831, -0.358171", \
            "-0.276866, -0.311033, -0.363334, -0.411718, -0.444881", \
            "-0.393964, -0.427015, -0.475992, -0.527305, -0.557919", \
            "-0.42999, -0.472592, -0.534864, -0.593567, -0.636664", \
            "-0.236072, -0.314932, -0.438885, -0.553476, -0.633232" \
          );
        }
      }
    }
  }
  cell (ulsca_etspc_dff) {
    area : 21.7728;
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
      value : 2115.9;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "D & CLK & QN";
      value : 2115.9;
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
      capacitance : 0.79368;
      rise_capacitance : 0.87161;
      fall_capacitance : 0.71576;
      max_transition : 1.73;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          values ("1.33561, 1.39948, 2.42466, 6.0195, 18.7814");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          values ("-1.2579, -1.00612, -1.86108, -4.72913, -12.7736");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1315, 1.73");
          index_2 ("0.01, 0.1315, 1.73");
          values ( \
            "-0.00742188, 0.0342822, 0.449463", \
            "0.00489746, 0.0466439, 0.385074", \
            "0.263332, 0.304716, 0.371384" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1315, 1.73");
          index_2 ("0.01, 0.1315, 1.73");
          values ( \
            "0.173177, 0.135496, 0.0324707", \
            "0.228548, 0.191646, 0.142821", \
            "0.900635, 0.864158, 0.811377" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1315, 1.73");
          index_2 ("0.01, 0.1315, 1.73");
          values ( \
            "0.0853516, 0.0408122, 0.00512695", \
            "0.0881543, 0.0425879, 0.0614673", \
            "0.170898, 0.12655, -0.0450765" \
          );
        }
        fall_constraint (constraint_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1315, 1.73");
          index_2 ("0.01, 0.1315, 1.73");
          values ( \
            "-0.0247396, 0.0195898, 0.411865", \
            "-0.0783594, -0.0354899, 0.321799", \
            "-0.235549, -0.185018, -0.106251" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 3.9865;
      rise_capacitance : 3.97912;
      fall_capacitance : 4.00125;
      max_transition : 1.73;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          values ("-0.0575233, -0.87047, -0.178231, 2.32369, 8.02501");
        }
        fall_power (pin_energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          values ("2.54306, 2.01546, -1.32972, -10.6872, -41.405");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1315, 1.73");
          values ("0.14375, 0.240081, 1.57585");
        }
        fall_constraint (pulse_ulsca_etspc_dff) {
          index_1 ("0.01, 0.1315, 1.73");
          values ("0.221875, 0.329883, 1.56055");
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
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.126243, 0.136157, 0.156045, 0.195781, 0.280474", \
            "0.123826, 0.133849, 0.153931, 0.193914, 0.278713", \
            "0.120647, 0.131751, 0.152916, 0.193635, 0.278823", \
            "0.074936, 0.088891, 0.113931, 0.158492, 0.246275", \
            "-0.114333, -0.0910433, -0.0512833, 0.0134267, 0.124307" \
          );
        }
        rise_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.049743, 0.05886, 0.079899, 0.13038, 0.255255", \
            "0.050876, 0.059949, 0.080991, 0.131217, 0.255922", \
            "0.060504, 0.068192, 0.086964, 0.134581, 0.257688", \
            "0.058399, 0.066533, 0.085183, 0.130247, 0.253371", \
            "0.10008, 0.10953, 0.12995, 0.17563, 0.27954" \
          );
        }
        cell_fall (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.0956203, 0.128883, 0.203716, 0.371539, 0.752677", \
            "0.104774, 0.138057, 0.212697, 0.380757, 0.761711", \
            "0.140845, 0.174149, 0.248852, 0.417263, 0.798099", \
            "0.236901, 0.290391, 0.382136, 0.550454, 0.932067", \
            "0.291847, 0.416047, 0.622997, 0.941797, 1.41727" \
          );
        }
        fall_transition (delay_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.081672, 0.123408, 0.222792, 0.45935, 1.02111", \
            "0.081614, 0.123478, 0.22313, 0.459477, 1.02216", \
            "0.082402, 0.12356, 0.223188, 0.459741, 1.02343", \
            "0.148199, 0.182592, 0.25571, 0.466115, 1.02374", \
            "0.34715, 0.41461, 0.53966, 0.75452, 1.17346" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "-1.11649, -1.3401, -1.83098, -2.91493, -5.37318", \
            "-1.38582, -1.61129, -2.10538, -3.19368, -5.64969", \
            "-1.82848, -2.04304, -2.53519, -3.64209, -6.12739", \
            "-5.75018, -5.81214, -6.02582, -6.66339, -8.44309", \
            "-21.3597, -21.3986, -21.5558, -22.0622, -23.4153" \
          );
        }
        fall_power (energy_ulsca_etspc_dff) {
          index_1 ("0.01, 0.03627, 0.1315, 0.477, 1.73");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.971027, 0.64565, 0.832475, 0.41352, -0.284339", \
            "0.239107, 0.5933, 0.931383, 0.108403, 1.44958", \
            "3.77426, 3.72101, 2.25698, 4.08301, 3.04246", \
            "11.63, 12.9356, 11.2839, 9.69022, 11.1612", \
            "43.0576, 41.784, 41.6301, 38.4999, 42.4953" \
          );
        }
      }
    }
  }
  cell (ulsca_div23_conv) {
    area : 68.9472;
    cell_leakage_power : 9.93349e+06;
    leakage_power () {
      when : "!CLK & !MC & !OUT";
      value : 2836.21;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & !MC & OUT";
      value : 2836.21;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & !OUT";
      value : 2241.92;
      related_pg_pin : VDD;
    }
    leakage_power () {
      when : "!CLK & MC & OUT";
      value : 2241.92;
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
      capacitance : 9.40244;
      rise_capacitance : 9.45504;
      fall_capacitance : 9.34984;
      max_transition : 1.25;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          values ("1.56012, 1.48962, 1.3603, 1.27861, 1.50023");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          values ("6.5525, 6.46411, 6.35718, 6.30812, 6.53188");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1118, 1.25");
          index_2 ("0.01, 0.1118, 1.25");
          values ( \
            "0.174414, 0.218002, 0.499658", \
            "0.141152, 0.184275, 0.4652", \
            "-0.0421875, 0.0112096, 0.310718" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1118, 1.25");
          index_2 ("0.01, 0.1118, 1.25");
          values ( \
            "0.283268, 0.31524, 0.59458", \
            "0.323082, 0.355251, 0.633344", \
            "0.468018, 0.50023, 0.772721" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1118, 1.25");
          index_2 ("0.01, 0.1118, 1.25");
          values ( \
            "-0.137305, -0.180361, -0.458789", \
            "-0.0972383, -0.140581, -0.417559", \
            "0.130518, 0.0826711, -0.209473" \
          );
        }
        fall_constraint (constraint_ulsca_div23_conv) {
          index_1 ("0.01, 0.1118, 1.25");
          index_2 ("0.01, 0.1118, 1.25");
          values ( \
            "0.0123698, -0.297988, -0.573486", \
            "0.0486191, -0.336254, -0.610925", \
            "-0.362549, -0.39514, -0.669149" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 15.1196;
      rise_capacitance : 15.1432;
      fall_capacitance : 15.0959;
      max_transition : 1.25;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          values ("23.1213, 22.664, 22.0164, 21.8292, 23.7577");
        }
        fall_power (pin_energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          values ("14.5503, 14.3968, 14.1608, 14.0097, 14.4528");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.1118, 1.25");
          values ("0.198958, 0.25396, 1.30794");
        }
        fall_constraint (pulse_ulsca_div23_conv) {
          index_1 ("0.01, 0.1118, 1.25");
          values ("0.0822917, 0.158512, 0.949056");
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
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.17547, 0.182627, 0.198868, 0.235748, 0.322455", \
            "0.18733, 0.194646, 0.211213, 0.248582, 0.335565", \
            "0.221788, 0.229196, 0.246139, 0.284481, 0.372912", \
            "0.321664, 0.329518, 0.347168, 0.386627, 0.476864", \
            "0.503858, 0.513085, 0.533099, 0.57505, 0.6661" \
          );
        }
        rise_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.090519, 0.100103, 0.123099, 0.178432, 0.30941", \
            "0.090883, 0.100352, 0.123291, 0.178582, 0.309296", \
            "0.091956, 0.101351, 0.124055, 0.178995, 0.309217", \
            "0.096809, 0.105645, 0.127427, 0.181188, 0.30986", \
            "0.125992, 0.132859, 0.150069, 0.195246, 0.314739" \
          );
        }
        cell_fall (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.23437, 0.241349, 0.257572, 0.295707, 0.385475", \
            "0.248379, 0.255304, 0.271498, 0.309464, 0.398973", \
            "0.285561, 0.292474, 0.308591, 0.346265, 0.435217", \
            "0.380665, 0.38764, 0.403835, 0.441295, 0.529071", \
            "0.564673, 0.571755, 0.588082, 0.625674, 0.713483" \
          );
        }
        fall_transition (delay_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "0.077439, 0.085725, 0.105483, 0.153092, 0.268577", \
            "0.077503, 0.085806, 0.105574, 0.153148, 0.2686", \
            "0.077642, 0.085918, 0.105674, 0.153236, 0.268642", \
            "0.077429, 0.085739, 0.105564, 0.153219, 0.268675", \
            "0.080405, 0.088647, 0.10837, 0.156057, 0.272237" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "19.9609, 19.9308, 19.8153, 19.5043, 18.9762", \
            "19.6857, 19.671, 19.5994, 19.3545, 18.8603", \
            "19.1051, 19.0984, 19.0633, 18.935, 18.6179", \
            "18.5446, 18.5472, 18.5372, 18.5012, 18.4185", \
            "19.5158, 19.5329, 19.5614, 19.5832, 19.5865" \
          );
        }
        fall_power (energy_ulsca_div23_conv) {
          index_1 ("0.01, 0.03344, 0.1118, 0.3738, 1.25");
          index_2 ("1, 2.378, 5.657, 13.45, 32");
          values ( \
            "19.2716, 19.2891, 19.3377, 19.4985, 19.9092", \
            "18.9118, 18.9272, 18.9649, 19.1029, 19.4842", \
            "18.4021, 18.412, 18.4373, 18.5324, 18.8359", \
            "18.1966, 18.215, 18.2488, 18.3135, 18.4551", \
            "19.1751, 19.1894, 19.2144, 19.2413, 19.3022" \
          );
        }
      }
    }
  }
}
