library (toy) {
  time_unit : "1ns";
  cell (toy_inv) {
    area : 1.8144;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.1");
          values ( \
            "0.05, 0.2", \
            "0.08, O.25" \
          );
        }
      }
    }
  }
}
