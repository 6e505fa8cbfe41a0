/* Cells the library does not ship yet, as the block's role matcher should
   read them (written for tests; pin names differ on purpose from the shipped
   cells so roles come from functions, not names). */
library (future) {
  cell ("f_and") {
    pin (A) { direction : input; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; }
    pin (B) { direction : input; complementary_pin : "B_N"; }
    pin (B_N) { direction : input; }
    pin (Z) { direction : output; function : "A&B"; complementary_pin : "Z_N"; }
    pin (Z_N) { direction : output; function : "!(A&B)"; }
  }
  cell ("f_mux4") {
    pin (D0) { direction : input; complementary_pin : "D0_N"; }
    pin (D0_N) { direction : input; }
    pin (D1) { direction : input; complementary_pin : "D1_N"; }
    pin (D1_N) { direction : input; }
    pin (D2) { direction : input; complementary_pin : "D2_N"; }
    pin (D2_N) { direction : input; }
    pin (D3) { direction : input; complementary_pin : "D3_N"; }
    pin (D3_N) { direction : input; }
    pin (S0) { direction : input; complementary_pin : "S0_N"; }
    pin (S0_N) { direction : input; }
    pin (S1) { direction : input; complementary_pin : "S1_N"; }
    pin (S1_N) { direction : input; }
    pin (Z) { direction : output; complementary_pin : "Z_N";
      function : "(D0&!S0&!S1)|(D1&S0&!S1)|(D2&!S0&S1)|(D3&S0&S1)"; }
    pin (Z_N) { direction : output; }
  }
  cell ("f_fa") {
    pin (CI) { direction : input; complementary_pin : "CI_N"; }
    pin (CI_N) { direction : input; }
    pin (A) { direction : input; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; }
    pin (B) { direction : input; complementary_pin : "B_N"; }
    pin (B_N) { direction : input; }
    pin (CO) { direction : output; function : "(A&B)|(CI&(A^B))"; complementary_pin : "CO_N"; }
    pin (CO_N) { direction : output; }
    pin (S) { direction : output; function : "A^B^CI"; complementary_pin : "S_N"; }
    pin (S_N) { direction : output; }
  }
  cell ("f_dff") {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; complementary_pin : "CLK_N"; }
    pin (CLK_N) { direction : input; }
    pin (D) { direction : input; complementary_pin : "D_N"; }
    pin (D_N) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; complementary_pin : "Q_N"; }
    pin (Q_N) { direction : output; function : "IQN"; }
  }
  cell ("f_c2m") {
    pin (A) { direction : input; }
    pin (Z) { direction : output; function : "A"; complementary_pin : "Z_N"; }
    pin (Z_N) { direction : output; function : "!A"; }
  }
  cell ("f_m2c") {
    pin (A) { direction : input; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; }
    pin (X) { direction : output; function : "A"; }
  }
  cell ("f_odd") {
    pin (A) { direction : input; complementary_pin : "A_N"; }
    pin (A_N) { direction : input; }
    pin (B) { direction : input; complementary_pin : "B_N"; }
    pin (B_N) { direction : input; }
    pin (Z) { direction : output; function : "A&!B"; complementary_pin : "Z_N"; }
    pin (Z_N) { direction : output; }
  }
}
