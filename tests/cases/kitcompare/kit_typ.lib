/* A small library in the form of the kit's Liberty, for the kit comparison's tests; its figures are made up. */
library (casekit_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_temperature : 25;
  nom_voltage : 1.2;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (kit_inv) {
    area : 4.5;
    cell_leakage_power : 25;
    leakage_power () {
      value : 30;
      when : "A&!Y";
    }
    leakage_power () {
      value : 20;
      when : "!A&Y";
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.011, 0.012, 0.013", "0.021, 0.022, 0.023", "0.031, 0.032, 0.033");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.211, 0.212, 0.213", "0.221, 0.222, 0.223", "0.231, 0.232, 0.233");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.111, 0.112, 0.113", "0.121, 0.122, 0.123", "0.131, 0.132, 0.133");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.311, 0.312, 0.313", "0.321, 0.322, 0.323", "0.331, 0.332, 0.333");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
    }
  }
  cell (kit_tiehi) {
    area : 2;
    cell_leakage_power : 11;
    pin (L_HI) {
      direction : output;
      function : "1";
    }
  }
  cell (kit_tielo) {
    area : 2.5;
    cell_leakage_power : 7;
    pin (L_LO) {
      direction : output;
      function : "0";
    }
  }
}
