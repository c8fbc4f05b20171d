/* the pin capacitance case library without a capacitive_load_unit */
library (case_pins_no_unit) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  cell (caseP) {
    pin (A) {
      direction : input;
      capacitance : 0.05;
    }
  }
}
