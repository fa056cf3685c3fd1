library (constraint_small) {
  comment : "test input of the constraint check: the E-TSPC flip-flop's setup tables at two slews, with no hold";
  time_unit : "1ns";
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  cell (ulsca_etspc_dff) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_small) {
          index_1 ("0.01, 0.1");
          index_2 ("0.02, 0.2");
          values ("0.005, 0.03", "0.015, 0.13");
        }
        fall_constraint (constraint_small) {
          index_1 ("0.01, 0.1");
          index_2 ("0.02, 0.2");
          values ("0.08, 0.05", "0.12, -0.04");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
    }
  }
}
