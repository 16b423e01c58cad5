library (nokit_io_typ) {
  leakage_power_unit : "1pW";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (iovss, 0);
  nom_temperature : 25;
  nom_voltage : 1.2;
  cell (nokit_first) {
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    pg_pin (vdd) {
      pg_type : primary_power;
      voltage_name : "vdd";
    }
    leakage_power () {
      value : 330;
      when : "!a";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 660;
      when : "a";
      related_pg_pin : iovdd;
    }
    leakage_power () {
      value : 240;
      when : "!a";
      related_pg_pin : vdd;
    }
    leakage_power () {
      value : 120;
      when : "a";
      related_pg_pin : vdd;
    }
  }
  cell (nokit_no_vdd) {
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    leakage_power () {
      value : 330;
      related_pg_pin : iovdd;
    }
  }
  cell (nokit_garbled) {
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
    leakage_power () {
      value : lots;
      related_pg_pin : iovdd;
    }
  }
  cell (nokit_quiet) {
    pg_pin (iovdd) {
      pg_type : primary_power;
      voltage_name : "iovdd";
    }
  }
}
