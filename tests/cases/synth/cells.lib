/* ----------------------------------------------------------------------------
   cells.lib : Liberty case in the kit's style
   ---------------------------------------------------------------------------- */

library (test_cells) {
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  cell (t_inv) {
    area : 1;
    pin (Y) {
      direction : "output";
      function : "!(A)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
      rise_capacitance : 0.0021;
    }
  }
  cell (t_aoi) {
    pin (Y) {
      direction : "output";
      function : "!((A1*A2)+B1)";
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.003;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.004;
    }
    pin (B1) {
      direction : "input";
      capacitance : 0.005;
    }
  }
  cell (t_mix) {
    pin (X) {
      direction : "output";
      function : "(A B')^(C+!D)";
    }
    pin (A) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (C) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
    }
  }
  cell (t_dff) {
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template) {
          index_1 ("0.1, 0.2");
          values ( \
            "0.1, 0.2" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.010;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.001;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.020;
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (t_tie) {
    pin (L_HI) {
      direction : "output";
      function : "1";
    }
  }
}
