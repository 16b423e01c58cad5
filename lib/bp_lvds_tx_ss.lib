/* bp_lvds_tx_ss, written by bondpitch.bench.characterise; do not edit */
library (bp_lvds_tx_ss) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  nom_process : 1 ;
  nom_voltage : 1.08 ;
  nom_temperature : 125.0 ;
  operating_conditions (ss) {
    process : 1 ;
    voltage : 1.08 ;
    temperature : 125.0 ;
  }
  default_operating_conditions : ss ;
  voltage_map (vdd, 1.08) ;
  voltage_map (vss, 0) ;
  voltage_map (iovdd, 3.0) ;
  voltage_map (iovss, 0) ;
  cell (bp_lvds_tx) {
    area : 28800.000 ;
    dont_touch : true ;
    dont_use : true ;
    is_macro_cell : true ;
    pg_pin (iovdd) {
      voltage_name : iovdd ;
      pg_type : primary_power ;
    }
    pg_pin (iovss) {
      voltage_name : iovss ;
      pg_type : primary_ground ;
    }
    pg_pin (vdd) {
      voltage_name : vdd ;
      pg_type : primary_power ;
    }
    pg_pin (vss) {
      voltage_name : vss ;
      pg_type : primary_ground ;
    }
    pin (padp) {
      direction : output ;
      capacitance : 0.19518 ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
      function : "c2p" ;
      three_state : "!en" ;
      is_pad : true ;
    }
    pin (padn) {
      direction : output ;
      capacitance : 0.19517 ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
      function : "!c2p" ;
      three_state : "!en" ;
      is_pad : true ;
    }
    pin (c2p) {
      direction : input ;
      capacitance : 0.01056 ;
      related_power_pin : vdd ;
      related_ground_pin : vss ;
    }
    pin (en) {
      direction : input ;
      capacitance : 0.01053 ;
      related_power_pin : vdd ;
      related_ground_pin : vss ;
    }
    pin (bias) {
      direction : input ;
      capacitance : 0.08217 ;
      related_power_pin : iovdd ;
      related_ground_pin : iovss ;
    }
  }
}
