/* small library for the pin capacitance tests; the numbers are made up */
library (case_pins) {
  delay_model : table_lookup;
  capacitive_load_unit (10,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  cell (caseP) {
    pg_pin (VDD) {
      direction : input;
      pg_type : primary_power;
    }
    pin (Y) {
      direction : output;
      function : "(!(A * B * C * D))";
    }
    pin (A) {
      direction : input;
      capacitance : 0.05;
    }
    pin (B) {
      direction : input;
      capacitance : 0.06;
    }
    pin (C, D) {
      direction : input;
      capacitance : 0.07;
    }
  }
  cell (caseNoCap) {
    pin (Y) {
      direction : output;
    }
    pin (A) {
      direction : input;
      capacitance : 0.05;
    }
    pin (B) {
      direction : input;
      rise_capacitance : 0.06;
    }
  }
  cell (caseNoDirection) {
    pin (A) {
      capacitance : 0.05;
    }
  }
}
