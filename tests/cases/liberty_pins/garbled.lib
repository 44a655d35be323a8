/* Test input for tests/test_liberty_pins.py: a library cut short */
library (cut) {
  cell (gate) {
    pin (A) { direction : input; capacitance : 7.0;
