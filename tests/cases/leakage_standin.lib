library (leakage_standin) {
  leakage_power_unit : "1pW";
  cell (ulsca_tspc_dff) {
    leakage_power () { when : "D & CLK & !QN"; value : 1000; related_pg_pin : VDD; }
    leakage_power () { when : "!D & CLK & QN"; value : 10000; related_pg_pin : VDD; }
    leakage_power () { when : "!D & !CLK & QN"; value : 1400; related_pg_pin : VDD; }
    leakage_power () { when : "D & !CLK & QN"; value : 1300; related_pg_pin : VDD; }
    leakage_power () { when : "D & !CLK & !QN"; value : 714.2; related_pg_pin : VDD; }
    leakage_power () { when : "!D & !CLK & !QN"; value : 769.3; related_pg_pin : VDD; }
  }
  cell (ulsca_div23_conv) {
    leakage_power () { when : "!CLK & MC & !OUT"; value : 200; related_pg_pin : VDD; }
    leakage_power () { when : "CLK & MC & !OUT"; value : 300; related_pg_pin : VDD; }
    leakage_power () { when : "CLK & !MC & !OUT"; value : 100; related_pg_pin : VDD; }
  }
}
