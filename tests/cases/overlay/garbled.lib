/* overlay case: a Liberty cut off inside its first cell */
library (cases_cut) {
  nom_voltage : 3.3;
  cell (inv) {
    area : 12.1;
