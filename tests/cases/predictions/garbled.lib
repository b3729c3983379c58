/* Test Liberty for the loop sum: delays linear in slew and load, slews constant, for a hand calculation. */
library (linear) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.011");
  }
  cell (inv_x) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.002;
      fall_capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.016, 0.026", "0.061, x0.071");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        cell_fall (delay_2x2) {
          values ("0.022, 0.042", "0.022, 0.042");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
    }
  }
  cell (nand_en) {
    pin (A) {
      direction : input;
      rise_capacitance : 0.004;
      fall_capacitance : 0.005;
    }
    pin (B) {
      direction : input;
      capacitance : 0.004;
    }
    pin (Y) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("0.0055, 0.0105", "0.0055, 0.0105");
        }
        rise_transition (delay_2x2) {
          values ("0.03, 0.03", "0.03, 0.03");
        }
        cell_fall (delay_2x2) {
          values ("0.0065, 0.0115", "0.0065, 0.0115");
        }
        fall_transition (delay_2x2) {
          values ("0.04, 0.04", "0.04, 0.04");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        rise_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        cell_fall (delay_2x2) {
          values ("1, 1", "1, 1");
        }
        fall_transition (delay_2x2) {
          values ("1, 1", "1, 1");
        }
      }
    }
  }
  cell (tap_x) {
    pin (A) {
      direction : input;
      capacitance : 0.001;
    }
  }
}
