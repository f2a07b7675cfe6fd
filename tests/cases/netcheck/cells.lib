/* four cells in the form of the kit's Liberty, for the netlist check's reader */
library (netcheck_cells) {
  cell (inv) {
    area : 5.4;
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
  cell (buf) {
    pin (A) {
      direction : "input";
    }
    pin (X) {
      direction : "output";
      function : "A";
    }
  }
  cell (nand2) {
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
  }
  cell (dff) {
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
  }
}
