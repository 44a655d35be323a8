/* Two arcs and two inputs for the datasheet's worst-case picks */
library (datasheet_test) {
  time_unit : "1ps";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.2;
  output_threshold_pct_rise : 87.5;
  output_threshold_pct_fall : 87.5;
  input_threshold_pct_rise : 59.45945946;
  input_threshold_pct_fall : 59.45945946;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("50, 200");
    index_2 ("3, 15");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("50, 200");
    index_2 ("50, 200");
  }
  cell (gate) {
    area : 10;
    cell_leakage_power : 1000;
    pin (A) {
      direction : input;
      capacitance : 7;
    }
    pin (B) {
      direction : input;
      capacitance : 9;
    }
    pin (D) {
      direction : input;
      capacitance : 5;
      timing () {
        related_pin : "A";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("10, 20", "30, 40");
        }
      }
      timing () {
        related_pin : "A";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("15, 25", "35, 45");
        }
      }
    }
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          values ("10, 20", "30, 40");
        }
        cell_fall (delay_2x2) {
          values ("11, 21", "31, 41");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_2x2) {
          values ("12, 22", "32, 42");
        }
        cell_fall (delay_2x2) {
          values ("9, 19", "29, 39");
        }
      }
    }
  }
}
