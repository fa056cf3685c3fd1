library (clock_pin) {
  delay_model : table_lookup;
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  cell (ulsca_div23_conv) {
    area : 60;
    pin (CLK) {
      direction : input;
      capacitance : 15;
      rise_capacitance : 15.1;
      fall_capacitance : 14.9;
    }
    pin (MC) {
      direction : input;
      capacitance : 9;
    }
  }
}
