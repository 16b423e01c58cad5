/* bondpitch_tt whose bp_term has no pin en, a test case of the Liberty reader */
library (bondpitch_tt) {
  capacitive_load_unit (1, pf) ;
  cell (bp_term) {
    area : 28800.000 ;
    pin (padp) {
      direction : inout ;
      capacitance : 1.02871 ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
      is_pad : true ;
    }
  }
  cell (bp_bias) {
    pin (en) {
      direction : input ;
      capacitance : 0.04661 ;
    }
  }
}
