library (standin_RVT_TT) {
  cell (INVx1_ASAP7_75t_R) {
    area : 0.04374;
  }
  cell (INVx2_ASAP7_75t_R) {
    area : 0.05832;
  }
  cell (INVx3_ASAP7_75t_R) {
    area : 0.0729;
  }
}
