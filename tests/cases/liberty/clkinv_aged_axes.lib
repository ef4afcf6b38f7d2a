/* ----------------------------------------------------------------------
 *  clkinv_aged_axes.lib   aged inverter whose cell_fall has other loads
 * ---------------------------------------------------------------------- */

library (sky130_fd_sc_hd__ss_100C_1v60_eol10y) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.5");
    index_2 ("0.001, 0.01, 0.05");
  }

  cell (sky130_fd_sc_hd__clkinv_8) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.024, 0.044, 0.124", \
            "0.034, 0.054, 0.134", \
            "0.064, 0.084, 0.164" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.02, 0.05");
          values ( \
            "0.0148, 0.0298, 0.0898", \
            "0.0248, 0.0398, 0.0998", \
            "0.0498, 0.0648, 0.1248" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.013, 0.048, 0.203", \
            "0.023, 0.053, 0.208", \
            "0.073, 0.093, 0.223" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.0081, 0.0351, 0.1601", \
            "0.0181, 0.0401, 0.1651", \
            "0.0601, 0.0751, 0.1801" \
          );
        }
      }
    }
  }
}
