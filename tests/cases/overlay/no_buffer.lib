/* overlay case: typical Liberty of a small row library, with no buffer */
library (cases_typical) {
  nom_voltage : 3.3;
  cell (inv) {
    area : 12.1;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (tie) {
    area : 9.7;
    pin (HI) { direction : output; function : "1"; }
    pin (LO) { direction : output; function : "0"; }
  }
  cell (drv) {
    area : 600.0;
    pin (A) { direction : input; }
    pin (OE) { direction : input; }
    pin (PAD) { direction : output; function : "A"; three_state : "!OE"; }
  }
}
