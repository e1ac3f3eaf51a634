/* Hand-written library for the libread tests. { braces in a comment } */
library (libread_tt_0p70v) {
  comment : "strings may hold { and } and \" too";
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 0.7;
  nom_temperature : 25;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 50");
    index_2 ("1, 10");
  }
  cell (MAJIxp5_ASAP7_75t_R) {
    area : 0.13122;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (B) {
      direction : input;
      capacitance : 0.61;
    }
    pin (C) {
      direction : input;
      capacitance : 0.62;
    }
    pin (Y) {
      direction : output;
      function : "!((A & B) | (A & C) | (B & C))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B & C";
        sdf_cond : "B == 1'b0 && C == 1'b1";
        cell_rise (delay_2x2) { values ("11.0, 12.0", "13.0, 14.0"); }
        rise_transition (delay_2x2) { values ("11.1, 12.1", "13.1, 14.1"); }
        cell_fall (delay_2x2) { values ("11.2, 12.2", "13.2, 14.2"); }
        fall_transition (delay_2x2) { values ("11.3, 12.3", "13.3, 14.3"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B & !C";
        sdf_cond : "B == 1'b1 && C == 1'b0";
        cell_rise (delay_2x2) { values ("21.0, 22.0", "23.0, 24.0"); }
        rise_transition (delay_2x2) { values ("21.1, 22.1", "23.1, 24.1"); }
        cell_fall (delay_2x2) { values ("21.2, 22.2", "23.2, 24.2"); }
        fall_transition (delay_2x2) { values ("21.3, 22.3", "23.3, 24.3"); }
      }
      /* default group of A, slowest of the two } */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("31.0, 32.0", "33.0, 34.0"); }
        rise_transition (delay_2x2) { values ("31.1, 32.1", "33.1, 34.1"); }
        cell_fall (delay_2x2) { values ("31.2, 32.2", "33.2, 34.2"); }
        fall_transition (delay_2x2) { values ("31.3, 32.3", "33.3, 34.3"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("41.0, 42.0", "43.0, 44.0"); }
        rise_transition (delay_2x2) { values ("41.1, 42.1", "43.1, 44.1"); }
        cell_fall (delay_2x2) { values ("41.2, 42.2", "43.2, 44.2"); }
        fall_transition (delay_2x2) { values ("41.3, 42.3", "43.3, 44.3"); }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("51.0, 52.0", "53.0, 54.0"); }
        rise_transition (delay_2x2) { values ("51.1, 52.1", "53.1, 54.1"); }
        cell_fall (delay_2x2) { values ("51.2, 52.2", "53.2, 54.2"); }
        fall_transition (delay_2x2) { values ("51.3, 52.3", "53.3, 54.3"); }
      }
    }
  }
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "61.0, 62.0", \
            "63.0, 64.0" \
          );
        }
        rise_transition (delay_2x2) { values ("61.1, 62.1", "63.1, 64.1"); }
        cell_fall (delay_2x2) { values ("61.2, 62.2", "63.2, 64.2"); }
        fall_transition (delay_2x2) { values ("61.3, 62.3", "63.3, 64.3"); }
      }
    }
  }
}
