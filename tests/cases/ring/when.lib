/* Made-up library for tests/ring.test, written by hand: one cell whose A->Y arc has a
   timing group for each side state of B, each with tables whose four corners all
   differ, and a default group. Times in ns, loads in pF. */
library (ring_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_xnor2_1) {
    pin (A) {
      direction : input;
      capacitance : 0.006;
      rise_capacitance : 0.0062;
      fall_capacitance : 0.0058;
    }
    pin (B) {
      direction : input;
      capacitance : 0.005;
    }
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      timing () {
        related_pin : "A";
        when : "!B";
        cell_rise (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.016, 0.032", "0.022, 0.040");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.020, 0.036", "0.024, 0.044");
        }
        rise_transition (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.010, 0.026", "0.014, 0.030");
        }
        fall_transition (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.012, 0.028", "0.016, 0.036");
        }
      }
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.116, 0.132", "0.122, 0.140");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.120, 0.136", "0.124, 0.144");
        }
        rise_transition (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.110, 0.126", "0.114, 0.130");
        }
        fall_transition (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.112, 0.128", "0.116, 0.136");
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.216, 0.232", "0.222, 0.240");
        }
        cell_fall (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.220, 0.236", "0.224, 0.244");
        }
        rise_transition (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.210, 0.226", "0.214, 0.230");
        }
        fall_transition (delay) {
          index_1 ("0.01, 0.03");
          index_2 ("0.002, 0.01");
          values ("0.212, 0.228", "0.216, 0.236");
        }
      }
    }
  }
}
