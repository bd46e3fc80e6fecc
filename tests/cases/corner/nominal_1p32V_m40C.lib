library (corner_check_nominal_1p32V_m40C) {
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
            "0.139763, 0.185236, 0.366914", \
            "0.186667, 0.233043, 0.414602" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.0163758, 0.086671, 0.372084", \
            "0.0163885, 0.0869756, 0.372133" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.0186, 0.174");
          index_2 ("0.001, 0.0234, 0.108");
          values ( \
            "0.123074, 0.162432, 0.305985", \
            "0.169452, 0.21018, 0.353641" \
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
            "0.191908, 0.231298, 0.38203", \
            "0.242171, 0.282243, 0.432853" \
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
            "0.0517798, 0.0321177", \
            "0.0861861, 0.066077" \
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
