library (searches_small) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (constraint_2x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.3, 1.2");
  }
  lu_table_template (mpw_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.06, 0.12, 0.3");
  }
  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      clock : true;
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_4) {
          index_1 ("0.02, 0.08, 0.12, 0.3");
          values ( \
            "0.1, 0.1533, 0.2, 0.5" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x3) {
          index_1 ("0.02, 0.5");
          index_2 ("0.02, 0.3, 1.2");
          values ( \
            "0.1234, 0.0871, 0.0412", \
            "0.2105, 0.1733, 0.1296" \
          );
        }
      }
    }
  }
}
