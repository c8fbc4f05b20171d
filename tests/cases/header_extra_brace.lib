/* garbled header: a stray brace closes the library early */
library (case_good) {
  comment : "";
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_fanout_load : 1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (case_0p7v_25c) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  }
  default_operating_conditions : case_0p7v_25c;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2, 4");
  }
  normalized_driver_waveform (delay_2x3) {
    index_1 ("10, 20");
    index_2 ("0, 0.5, 1");
    values ("0, 1, 2", "0, 2, 4");
  }
  cell (caseA) {
    area : 1.5;
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("5, 40");
          index_2 ("0.5, 1, 3");
          values ( \
            "1, 2, 3", \
            "4, 5, 6" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("5, 40");
          index_2 ("0.5, 1, 3");
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (delay_2x3) {
          index_1 ("5, 40");
          index_2 ("0.5, 1, 3");
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition (delay_2x3) {
          index_1 ("5, 40");
          index_2 ("0.5, 1, 3");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
  }
  cell (caseB) {
    area : 2
    pin (Y) {
      direction : output;
      function : "(A * B)";
      timing () {
        related_pin : "A";
        when : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational_rise;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell (caseC) {
    area : 2;
    pin (Y) {
      direction : output;
      function : "(A + B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        rise_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
        cell_fall (delay_2x3) {
          index_1 ("10, 30");
          values ("1, 2, 3", "4, 5, 6");
        }
        fall_transition (delay_2x3) {
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell (caseD) {
    area : 2;
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("1, 2, 3", "4, 5");
        }
      }
    }
  }
}
