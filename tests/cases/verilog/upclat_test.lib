/* UPCLAT test library for the Verilog generator. Its numbers are made up; only its form follows a characterised library. */
library (upclat_test) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  input_threshold_pct_rise : 87.5;
  input_threshold_pct_fall : 87.5;
  output_threshold_pct_rise : 87.5;
  output_threshold_pct_fall : 87.5;
  slew_lower_threshold_pct_rise : 80;
  slew_upper_threshold_pct_rise : 95;
  slew_lower_threshold_pct_fall : 80;
  slew_upper_threshold_pct_fall : 95;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20, 40, 80, 160");
    index_2 ("2, 4, 8, 16, 32");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("20, 40, 80");
    index_2 ("20, 40, 80");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("20, 40, 80");
  }

  cell (upclat_buf_1) {
    area : 135.4752;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VSUB) { pg_type : pwell; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 3.1;
    }
    pin (AN) {
      direction : input;
      capacitance : 3.1;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("23.5, 26.5, 32.5, 44.5, 68.5", \
                 "26.0, 29.0, 35.0, 47.0, 71.0", \
                 "31.0, 34.0, 40.0, 52.0, 76.0", \
                 "41.0, 44.0, 50.0, 62.0, 86.0", \
                 "61.0, 64.0, 70.0, 82.0, 106.0");
        }
        cell_fall (delay_5x5) {
          values ("20.5, 23.0, 28.0, 38.0, 58.0", \
                 "22.5, 25.0, 30.0, 40.0, 60.0", \
                 "26.5, 29.0, 34.0, 44.0, 64.0", \
                 "34.5, 37.0, 42.0, 52.0, 72.0", \
                 "50.5, 53.0, 58.0, 68.0, 88.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (YN) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("24.5, 27.5, 33.5, 45.5, 69.5", \
                 "27.0, 30.0, 36.0, 48.0, 72.0", \
                 "32.0, 35.0, 41.0, 53.0, 77.0", \
                 "42.0, 45.0, 51.0, 63.0, 87.0", \
                 "62.0, 65.0, 71.0, 83.0, 107.0");
        }
        cell_fall (delay_5x5) {
          values ("19.5, 22.0, 27.0, 37.0, 57.0", \
                 "21.5, 24.0, 29.0, 39.0, 59.0", \
                 "25.5, 28.0, 33.0, 43.0, 63.0", \
                 "33.5, 36.0, 41.0, 51.0, 71.0", \
                 "49.5, 52.0, 57.0, 67.0, 87.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 16.0;
    }
  }

  cell (upclat_and2_1) {
    area : 203.2128;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VSUB) { pg_type : pwell; voltage_name : VSS; }
    pin (A) {
      direction : input;
      capacitance : 3.2;
    }
    pin (AN) {
      direction : input;
      capacitance : 3.2;
    }
    pin (B) {
      direction : input;
      capacitance : 3.3;
    }
    pin (BN) {
      direction : input;
      capacitance : 3.3;
    }
    pin (Y) {
      direction : output;
      function : "A & B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("29.5, 32.5, 38.5, 50.5, 74.5", \
                 "32.0, 35.0, 41.0, 53.0, 77.0", \
                 "37.0, 40.0, 46.0, 58.0, 82.0", \
                 "47.0, 50.0, 56.0, 68.0, 92.0", \
                 "67.0, 70.0, 76.0, 88.0, 112.0");
        }
        cell_fall (delay_5x5) {
          values ("26.5, 29.0, 34.0, 44.0, 64.0", \
                 "28.5, 31.0, 36.0, 46.0, 66.0", \
                 "32.5, 35.0, 40.0, 50.0, 70.0", \
                 "40.5, 43.0, 48.0, 58.0, 78.0", \
                 "56.5, 59.0, 64.0, 74.0, 94.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("33.5, 36.5, 42.5, 54.5, 78.5", \
                 "36.0, 39.0, 45.0, 57.0, 81.0", \
                 "41.0, 44.0, 50.0, 62.0, 86.0", \
                 "51.0, 54.0, 60.0, 72.0, 96.0", \
                 "71.0, 74.0, 80.0, 92.0, 116.0");
        }
        cell_fall (delay_5x5) {
          values ("29.5, 32.0, 37.0, 47.0, 67.0", \
                 "31.5, 34.0, 39.0, 49.0, 69.0", \
                 "35.5, 38.0, 43.0, 53.0, 73.0", \
                 "43.5, 46.0, 51.0, 61.0, 81.0", \
                 "59.5, 62.0, 67.0, 77.0, 97.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (YN) {
      direction : output;
      function : "!(A & B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("30.5, 33.5, 39.5, 51.5, 75.5", \
                 "33.0, 36.0, 42.0, 54.0, 78.0", \
                 "38.0, 41.0, 47.0, 59.0, 83.0", \
                 "48.0, 51.0, 57.0, 69.0, 93.0", \
                 "68.0, 71.0, 77.0, 89.0, 113.0");
        }
        cell_fall (delay_5x5) {
          values ("25.5, 28.0, 33.0, 43.0, 63.0", \
                 "27.5, 30.0, 35.0, 45.0, 65.0", \
                 "31.5, 34.0, 39.0, 49.0, 69.0", \
                 "39.5, 42.0, 47.0, 57.0, 77.0", \
                 "55.5, 58.0, 63.0, 73.0, 93.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("34.5, 37.5, 43.5, 55.5, 79.5", \
                 "37.0, 40.0, 46.0, 58.0, 82.0", \
                 "42.0, 45.0, 51.0, 63.0, 87.0", \
                 "52.0, 55.0, 61.0, 73.0, 97.0", \
                 "72.0, 75.0, 81.0, 93.0, 117.0");
        }
        cell_fall (delay_5x5) {
          values ("28.5, 31.0, 36.0, 46.0, 66.0", \
                 "30.5, 33.0, 38.0, 48.0, 68.0", \
                 "34.5, 37.0, 42.0, 52.0, 72.0", \
                 "42.5, 45.0, 50.0, 60.0, 80.0", \
                 "58.5, 61.0, 66.0, 76.0, 96.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 16.0;
    }
  }

  cell (upclat_latch_1) {
    area : 266.112;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VSUB) { pg_type : pwell; voltage_name : VSS; }
    latch ("IQ", "IQN") {
      enable : "CK";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 3.2;
      timing () {
        related_pin : "CK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("20.0, 24.0, 32.0", \
                 "22.0, 26.0, 34.0", \
                 "26.0, 30.0, 38.0");
        }
        fall_constraint (constraint_3x3) {
          values ("23.0, 27.0, 35.0", \
                 "25.0, 29.0, 37.0", \
                 "29.0, 33.0, 41.0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("12.0, 16.0, 24.0", \
                 "14.0, 18.0, 26.0", \
                 "18.0, 22.0, 30.0");
        }
        fall_constraint (constraint_3x3) {
          values ("10.0, 14.0, 22.0", \
                 "12.0, 16.0, 24.0", \
                 "16.0, 20.0, 28.0");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 3.2;
    }
    pin (CK) {
      direction : input;
      capacitance : 3.4;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("32.0, 34.0, 38.0");
        }
        fall_constraint (width_3) {
          values ("35.0, 37.0, 41.0");
        }
      }
    }
    pin (CKN) {
      direction : input;
      capacitance : 3.4;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("35.5, 38.5, 44.5, 56.5, 80.5", \
                 "38.0, 41.0, 47.0, 59.0, 83.0", \
                 "43.0, 46.0, 52.0, 64.0, 88.0", \
                 "53.0, 56.0, 62.0, 74.0, 98.0", \
                 "73.0, 76.0, 82.0, 94.0, 118.0");
        }
        cell_fall (delay_5x5) {
          values ("31.5, 34.0, 39.0, 49.0, 69.0", \
                 "33.5, 36.0, 41.0, 51.0, 71.0", \
                 "37.5, 40.0, 45.0, 55.0, 75.0", \
                 "45.5, 48.0, 53.0, 63.0, 83.0", \
                 "61.5, 64.0, 69.0, 79.0, 99.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("46.5, 49.5, 55.5, 67.5, 91.5", \
                 "49.0, 52.0, 58.0, 70.0, 94.0", \
                 "54.0, 57.0, 63.0, 75.0, 99.0", \
                 "64.0, 67.0, 73.0, 85.0, 109.0", \
                 "84.0, 87.0, 93.0, 105.0, 129.0");
        }
        cell_fall (delay_5x5) {
          values ("42.5, 45.0, 50.0, 60.0, 80.0", \
                 "44.5, 47.0, 52.0, 62.0, 82.0", \
                 "48.5, 51.0, 56.0, 66.0, 86.0", \
                 "56.5, 59.0, 64.0, 74.0, 94.0", \
                 "72.5, 75.0, 80.0, 90.0, 110.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ("36.5, 39.5, 45.5, 57.5, 81.5", \
                 "39.0, 42.0, 48.0, 60.0, 84.0", \
                 "44.0, 47.0, 53.0, 65.0, 89.0", \
                 "54.0, 57.0, 63.0, 75.0, 99.0", \
                 "74.0, 77.0, 83.0, 95.0, 119.0");
        }
        cell_fall (delay_5x5) {
          values ("30.5, 33.0, 38.0, 48.0, 68.0", \
                 "32.5, 35.0, 40.0, 50.0, 70.0", \
                 "36.5, 39.0, 44.0, 54.0, 74.0", \
                 "44.5, 47.0, 52.0, 62.0, 82.0", \
                 "60.5, 63.0, 68.0, 78.0, 98.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("47.5, 50.5, 56.5, 68.5, 92.5", \
                 "50.0, 53.0, 59.0, 71.0, 95.0", \
                 "55.0, 58.0, 64.0, 76.0, 100.0", \
                 "65.0, 68.0, 74.0, 86.0, 110.0", \
                 "85.0, 88.0, 94.0, 106.0, 130.0");
        }
        cell_fall (delay_5x5) {
          values ("41.5, 44.0, 49.0, 59.0, 79.0", \
                 "43.5, 46.0, 51.0, 61.0, 81.0", \
                 "47.5, 50.0, 55.0, 65.0, 85.0", \
                 "55.5, 58.0, 63.0, 73.0, 93.0", \
                 "71.5, 74.0, 79.0, 89.0, 109.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 16.0;
    }
  }

  cell (upclat_dff_1) {
    area : 532.224;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VSUB) { pg_type : pwell; voltage_name : VSS; }
    ff ("IQ","IQN") {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 3.2;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("22.0, 26.0, 34.0", \
                 "24.0, 28.0, 36.0", \
                 "28.0, 32.0, 40.0");
        }
        fall_constraint (constraint_3x3) {
          values ("25.0, 29.0, 37.0", \
                 "27.0, 31.0, 39.0", \
                 "31.0, 35.0, 43.0");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-14.0, -10.0, -2.0", \
                 "-12.0, -8.0, 0.0", \
                 "-8.0, -4.0, 4.0");
        }
        fall_constraint (constraint_3x3) {
          values ("-12.0, -8.0, 0.0", \
                 "-10.0, -6.0, 2.0", \
                 "-6.0, -2.0, 6.0");
        }
      }
    }
    pin (DN) {
      direction : input;
      capacitance : 3.2;
    }
    pin (CK) {
      direction : input;
      capacitance : 3.4;
      min_pulse_width_high : 34.5;
      min_pulse_width_low : 36.5;
    }
    pin (CKN) {
      direction : input;
      capacitance : 3.4;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("50.5, 53.5, 59.5, 71.5, 95.5", \
                 "53.0, 56.0, 62.0, 74.0, 98.0", \
                 "58.0, 61.0, 67.0, 79.0, 103.0", \
                 "68.0, 71.0, 77.0, 89.0, 113.0", \
                 "88.0, 91.0, 97.0, 109.0, 133.0");
        }
        cell_fall (delay_5x5) {
          values ("47.5, 50.0, 55.0, 65.0, 85.0", \
                 "49.5, 52.0, 57.0, 67.0, 87.0", \
                 "53.5, 56.0, 61.0, 71.0, 91.0", \
                 "61.5, 64.0, 69.0, 79.0, 99.0", \
                 "77.5, 80.0, 85.0, 95.0, 115.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("51.5, 54.5, 60.5, 72.5, 96.5", \
                 "54.0, 57.0, 63.0, 75.0, 99.0", \
                 "59.0, 62.0, 68.0, 80.0, 104.0", \
                 "69.0, 72.0, 78.0, 90.0, 114.0", \
                 "89.0, 92.0, 98.0, 110.0, 134.0");
        }
        cell_fall (delay_5x5) {
          values ("46.5, 49.0, 54.0, 64.0, 84.0", \
                 "48.5, 51.0, 56.0, 66.0, 86.0", \
                 "52.5, 55.0, 60.0, 70.0, 90.0", \
                 "60.5, 63.0, 68.0, 78.0, 98.0", \
                 "76.5, 79.0, 84.0, 94.0, 114.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 16.0;
    }
  }

  cell (upclat_div2_1) {
    area : 493.92;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VSUB) { pg_type : pwell; voltage_name : VSS; }
    ff ("IQ","IQN") {
      clocked_on : "CK";
      next_state : "IQN";
    }
    pin (CK) {
      direction : input;
      capacitance : 3.4;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("33.0, 35.0, 39.0");
        }
        fall_constraint (width_3) {
          values ("34.0, 36.0, 40.0");
        }
      }
    }
    pin (CKN) {
      direction : input;
      capacitance : 3.4;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("49.5, 52.5, 58.5, 70.5, 94.5", \
                 "52.0, 55.0, 61.0, 73.0, 97.0", \
                 "57.0, 60.0, 66.0, 78.0, 102.0", \
                 "67.0, 70.0, 76.0, 88.0, 112.0", \
                 "87.0, 90.0, 96.0, 108.0, 132.0");
        }
        cell_fall (delay_5x5) {
          values ("46.5, 49.0, 54.0, 64.0, 84.0", \
                 "48.5, 51.0, 56.0, 66.0, 86.0", \
                 "52.5, 55.0, 60.0, 70.0, 90.0", \
                 "60.5, 63.0, 68.0, 78.0, 98.0", \
                 "76.5, 79.0, 84.0, 94.0, 114.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          values ("50.5, 53.5, 59.5, 71.5, 95.5", \
                 "53.0, 56.0, 62.0, 74.0, 98.0", \
                 "58.0, 61.0, 67.0, 79.0, 103.0", \
                 "68.0, 71.0, 77.0, 89.0, 113.0", \
                 "88.0, 91.0, 97.0, 109.0, 133.0");
        }
        cell_fall (delay_5x5) {
          values ("45.5, 48.0, 53.0, 63.0, 83.0", \
                 "47.5, 50.0, 55.0, 65.0, 85.0", \
                 "51.5, 54.0, 59.0, 69.0, 89.0", \
                 "59.5, 62.0, 67.0, 77.0, 97.0", \
                 "75.5, 78.0, 83.0, 93.0, 113.0");
        }
        rise_transition (delay_5x5) {
          values ("17.0, 21.0, 29.0, 45.0, 77.0", \
                 "18.0, 22.0, 30.0, 46.0, 78.0", \
                 "20.0, 24.0, 32.0, 48.0, 80.0", \
                 "24.0, 28.0, 36.0, 52.0, 84.0", \
                 "32.0, 36.0, 44.0, 60.0, 92.0");
        }
        fall_transition (delay_5x5) {
          values ("15.5, 19.0, 26.0, 40.0, 68.0", \
                 "16.5, 20.0, 27.0, 41.0, 69.0", \
                 "18.5, 22.0, 29.0, 43.0, 71.0", \
                 "22.5, 26.0, 33.0, 47.0, 75.0", \
                 "30.5, 34.0, 41.0, 55.0, 83.0");
        }
      }
    }
    pin (VBN) {
      direction : input;
      capacitance : 16.0;
    }
  }

  cell (upclat_spacer_1) {
    area : 4.8384;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    pg_pin (VNW) { pg_type : nwell; voltage_name : VDD; }
    pg_pin (VSUB) { pg_type : pwell; voltage_name : VSS; }
  }
}
