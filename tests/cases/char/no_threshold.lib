/* Characteriser test case: a library header without its slew thresholds */
library (upclat_case) {
  time_unit : "1ps";
  voltage_unit : "1V";
  nom_voltage : 1.2;
  input_threshold_pct_rise : 45.94594595;
  input_threshold_pct_fall : 45.94594595;
  output_threshold_pct_rise : 83.33333333;
  output_threshold_pct_fall : 83.33333333;
}
