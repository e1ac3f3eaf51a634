library (two_cells) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  capacitive_load_unit (1, ff);
  cell (INVx2_ASAP7_75t_R) {
    area : 0.058;
    pin (A) {
      direction : input;
      capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
  cell (NAND2xp5_ASAP7_75t_L) {
    area : 0.058;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
    }
  }
}
