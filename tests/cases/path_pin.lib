/* one input pin for the wire estimate and the rise and fall readings; the numbers are made up */
library (case_path_pin) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  cell (MAJIxp5_ASAP7_75t_R) {
    pin (Y) {
      direction : output;
      function : "(!A)";
    }
    pin (A) {
      direction : input;
      capacitance : 0.9;
      rise_capacitance : @CAP@;
      fall_capacitance : 0.7;
    }
  }
}
