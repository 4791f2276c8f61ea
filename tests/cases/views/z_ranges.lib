/* Z capacitance ranges for the z_capacitance test: the least lower end is on the fall edge
   in one cell and on the rise edge in the other, then a missing range, a range with one
   value and a garbled value. */
library (z_ranges) {
  capacitive_load_unit (1,pf);
  cell (case_fall_least) {
    pin (Z) {
      direction : output;
      capacitance : 0.0079;
      rise_capacitance_range (0.0062, 0.0109);
      fall_capacitance_range (0.0061, 0.0084);
    }
  }
  cell (case_rise_least) {
    pin (Z) {
      direction : output;
      capacitance : 0.0079;
      rise_capacitance_range (0.0058, 0.0109);
      fall_capacitance_range (0.0061, 0.0084);
    }
  }
  cell (case_no_fall_range) {
    pin (Z) {
      direction : output;
      rise_capacitance_range (0.0062, 0.0109);
    }
  }
  cell (case_one_value) {
    pin (Z) {
      direction : output;
      rise_capacitance_range (0.0062);
      fall_capacitance_range (0.0061, 0.0084);
    }
  }
  cell (case_garbled) {
    pin (Z) {
      direction : output;
      rise_capacitance_range (0.0062, 0.0109);
      fall_capacitance_range (0.006l, 0.0084);
    }
  }
}
