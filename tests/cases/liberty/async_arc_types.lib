/* A test case written for tests/test_sta_edges.py: case_latch_wrong types the Q_N arcs after their input pin, case_latch_right after the edge Q_N makes. */
library (async_arc_types) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
  cell (case_inv) {
    area : 2.0;
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.03"); }
        cell_fall (scalar) { values ("0.04"); }
        fall_transition (scalar) { values ("0.03"); }
      }
    }
  }
  cell (case_latch_wrong) {
    area : 10.0;
    latch ("IQ", "IQN") {
      preset : "!S_N";
      clear : "!R_N";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
    }
    pin (S_N) { direction : input; capacitance : 0.002; }
    pin (R_N) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.03"); }
      }
      timing () {
        related_pin : "R_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.03"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_fall (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.03"); }
      }
      timing () {
        related_pin : "R_N";
        timing_sense : negative_unate;
        timing_type : clear;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.03"); }
      }
    }
  }
  cell (case_latch_right) {
    area : 10.0;
    latch ("IQ", "IQN") {
      preset : "!S_N";
      clear : "!R_N";
      clear_preset_var1 : H;
      clear_preset_var2 : H;
    }
    pin (S_N) { direction : input; capacitance : 0.002; }
    pin (R_N) { direction : input; capacitance : 0.002; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "S_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.03"); }
      }
      timing () {
        related_pin : "R_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.03"); }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "S_N";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.03"); }
      }
      timing () {
        related_pin : "R_N";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (scalar) { values ("0.05"); }
        rise_transition (scalar) { values ("0.03"); }
      }
    }
  }
}
