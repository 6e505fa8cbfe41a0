library ("tiny") {
  /* comment */
  time_unit : "1ns";
  capacitive_load_unit(1.0, "pf");
  cell ("tiny_buf") {
    area 3.7536;
    pg_pin ("VPWR") { pg_type : "primary_power"; voltage_name : "VPWR"; }
    pin ("A") { direction : "input"; capacitance : 0.002; complementary_pin : "A_N"; }
    pin ("A_N") { direction : "input"; }
    pin ("Z") {
      direction : "output";
      function : "A";
      timing () { related_pin : "A"; cell_rise ("scalar") { values ("0.1"); } }
    }
  }
}
