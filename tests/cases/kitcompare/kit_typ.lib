/* A small library in the form of the kit's Liberty, for the kit comparison's tests; its figures are made up. */
library (casekit_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  voltage_unit : "1V";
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
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.02, 0.1");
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
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 1");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.0011, 0.0012, 0.0013", "0.0021, 0.0022, 0.0023", "0.0031, 0.0032, 0.0033");
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 1");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.0015, 0.0016, 0.0017", "0.0025, 0.0026, 0.0027", "0.0035, 0.0036, 0.0037");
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
  cell (kit_flop) {
    area : 20;
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x3) {
          index_1 ("0.02, 0.1, 1");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.030, 0.0437, 0.1013", "0.031, 0.0447, 0.1023", "0.032, 0.0457, 0.1033");
        }
        fall_power (power_3x3) {
          index_1 ("0.02, 0.1, 1");
          index_2 ("0.001, 0.02, 0.1");
          values ("0.020, 0.0337, 0.0913", "0.021, 0.0347, 0.0923", "0.022, 0.0357, 0.0933");
        }
      }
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
