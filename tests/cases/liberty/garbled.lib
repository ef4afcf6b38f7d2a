/* ----------------------------------------------------------------------
 *  garbled.lib   aged corner cut off inside a table
 * ---------------------------------------------------------------------- */

library (sky130_fd_sc_hd__ss_100C_1v60_eol10y) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);

  cell (sky130_fd_sc_hd__clkinv_8) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          values ( "0.024, 0.044,
