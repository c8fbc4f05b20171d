/* the pin capacitance case library in pF */
library (case_pins_pf) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ps";
  voltage_unit : "1V";
  cell (caseP) {
    pin (A) {
      direction : input;
      capacitance : 0.0005;
    }
    pin (Y) {
      direction : output;
    }
  }
}
