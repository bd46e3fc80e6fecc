library (corner_check_yield_1p32V_m40C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.174");
    index_2 ("0.001, 0.0234, 0.108");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.382848");
    index_2 ("0.0186, 0.382848");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.156048, 0.206819, 0.409666", \
            "0.208417, 0.260196, 0.46291" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0180211, 0.0953791, 0.409469", \
            "0.0180351, 0.0957142, 0.409523" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.137703, 0.181739, 0.342356", \
            "0.189593, 0.235162, 0.395675" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.213888, 0.257789, 0.425784", \
            "0.269907, 0.314569, 0.482428" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
    }
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.382848");
          index_2 ("0.0186, 0.382848");
          values ( \
            "0.0550726, 0.0341601", \
            "0.0916668, 0.0702789" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
  }
}
