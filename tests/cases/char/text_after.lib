library (toy) {
  time_unit : "1ns";
  cell (toy_inv) {
    area : 1.8144;
  }
}
cell (toy_buf) {
  area : 2.7216;
}
