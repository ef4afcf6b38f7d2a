/* ----------------------------------------------------------------------
 *  clkinv_fresh.lib   fresh twin of the test inverter
 * ---------------------------------------------------------------------- */

library (sky130_fd_sc_hd__ss_100C_1v60) {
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
            "0.02, 0.04, 0.12", \
            "0.03, 0.05, 0.13", \
            "0.06, 0.08, 0.16" \
          );
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.015, 0.03, 0.09", \
            "0.025, 0.04, 0.1", \
            "0.05, 0.065, 0.125" \
          );
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.01, 0.045, 0.2", \
            "0.02, 0.05, 0.205", \
            "0.07, 0.09, 0.22" \
          );
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.05");
          values ( \
            "0.008, 0.035, 0.16", \
            "0.018, 0.04, 0.165", \
            "0.06, 0.075, 0.18" \
          );
        }
      }
    }
  }
}
