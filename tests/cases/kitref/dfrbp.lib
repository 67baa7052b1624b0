/* ============================================================================
   dfrbp.lib   made-up Liberty of the kit flip-flop with round delays
   ============================================================================ */
library (kitref_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  nom_voltage : 1.2;
  nom_temperature : 25;

  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.009, 0.017");
  }

  /* a neighbour with other numbers, which must not be read */
  cell (sg13g2_dfrbp_2) {
    pin (CLK) {
      direction : "input";
      rise_capacitance : 0.009;
      fall_capacitance : 0.009;
    }
    pin (Q) {
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
        cell_fall (delay_2x3) {
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
      }
    }
  }

  cell (sg13g2_dfrbp_1) {
    pin (CLK) {
      direction : "input";
      capacitance : 0.00275;
      rise_capacitance : 0.003;
      rise_capacitance_range (0.0028, 0.0032);
      fall_capacitance : 0.0025;
    }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_2x3) {
          values ("0.5, 0.6, 0.7", "0.8, 0.9, 1.0");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ( \
            "0.2, 0.3, 0.4", \
            "0.25, 0.35, 0.45" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("0.02, 0.1");
          index_2 ("0.001, 0.009, 0.017");
          values ("0.18, 0.26, 0.34", "0.2, 0.3, 0.4");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          values ("0.7, 0.7, 0.7", "0.7, 0.7, 0.7");
        }
        cell_fall (delay_2x3) {
          values ("0.7, 0.7, 0.7", "0.7, 0.7, 0.7");
        }
      }
    }
  }
}
