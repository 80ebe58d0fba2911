/* Written for Wacor's SDF tests (tests/test_sdf.py): three made-up cells with scalar
   delays, each timing group its own numbers, so a lost sense shows in the values.
   tiny_xor2 A/B and tiny_mux2 S carry a positive_unate and a negative_unate group for
   the same pins without `when`, as the hd library writes xor2_1 and mux2_1 S. */
library (wacor_tiny) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  nom_voltage : 1.8;
  nom_temperature : 25;
  nom_process : 1;
  cell (tiny_xor2) {
    pin (A) { direction : input; capacitance : 0.004; }
    pin (B) { direction : input; capacitance : 0.004; }
    pin (X) {
      direction : output;
      function : "(A&!B) | (!A&B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.101"); }
        cell_fall (scalar) { values ("0.102"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.203"); }
        cell_fall (scalar) { values ("0.204"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.111"); }
        cell_fall (scalar) { values ("0.112"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.213"); }
        cell_fall (scalar) { values ("0.214"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }
  cell (tiny_mux2) {
    pin (A0) { direction : input; capacitance : 0.002; }
    pin (A1) { direction : input; capacitance : 0.002; }
    pin (S) { direction : input; capacitance : 0.003; }
    pin (X) {
      direction : output;
      function : "(A0&!S) | (A1&S)";
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.121"); }
        cell_fall (scalar) { values ("0.122"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.131"); }
        cell_fall (scalar) { values ("0.132"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : positive_unate;
        cell_rise (scalar) { values ("0.141"); }
        cell_fall (scalar) { values ("0.142"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
      timing () {
        related_pin : "S";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.243"); }
        cell_fall (scalar) { values ("0.244"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }
  cell (tiny_inv) {
    pin (A) { direction : input; capacitance : 0.002; }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (scalar) { values ("0.051"); }
        cell_fall (scalar) { values ("0.052"); }
        rise_transition (scalar) { values ("0.03"); }
        fall_transition (scalar) { values ("0.03"); }
      }
    }
  }
}
