/* Test input for tests/test_liberty_pins.py: a capacitance that is no number */
library (pairs) {
  capacitive_load_unit (1, ff);
  cell (gate) {
    pin (A) { direction : input; capacitance : 7.0; }
    pin (AN) { direction : input; capacitance : "seven"; }
    pin (B) { direction : input; capacitance : 8.0; }
    pin (BN) { direction : input; capacitance : 9.0; }
    pin (VBN) { direction : input; capacitance : 80.0; }
    pin (Y) { direction : output; function : "A & B"; }
    pin (YN) { direction : output; function : "!(A & B)"; }
  }
  cell (other) {
    pin (D) { direction : input; capacitance : 5.0; }
    pin (DN) { direction : input; capacitance : 5.0; }
    pin (Q) { direction : output; function : "D"; }
    pin (QN) { direction : output; function : "!D"; }
  }
}
