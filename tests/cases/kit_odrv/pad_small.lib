/* kit_odrv test case: one pad driver with 2 x 3 tables */
library (pad_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  cell (pad_out) {
    pin (pad) {
      direction : "output";
      max_capacitance : 4.5;
      timing () {
        related_pin : "c2p";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("2, 6, 14");
          values ( \
            "1.0, 2.0, 4.0", \
            "1.4, 2.4, 4.4" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("2, 6, 14");
          values ( \
            "0.9, 1.7, 3.3", \
            "1.1, 1.9, 3.5" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("2, 6, 14");
          values ( \
            "0.6, 1.2, 2.4", \
            "0.6, 1.2, 2.4" \
          );
        }
        fall_transition (delay_2x3) {
          index_1 ("0.1, 0.3");
          index_2 ("2, 6, 14");
          values ( \
            "0.5, 1.0, 2.0", \
            "0.7, 1.2, 2.2" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
    }
  }
}
