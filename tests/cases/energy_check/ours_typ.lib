/* A small library in the form of our Liberty, for the energy second methods' tests; its figures are made up. */
library (casecheck_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  power_lut_template (energy_template_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  power_lut_template (passive_energy_template_2) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1");
  }
  cell (inv_1) {
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.002, 0.0021", "0.0022, 0.0023");
        }
        fall_power (energy_template_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.0015, 0.0031", "0.0032, 0.0033");
        }
      }
    }
  }
  cell (buf_2) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.007, 0.0071", "0.0072, 0.008");
        }
        fall_power (energy_template_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.007, 0.0071", "0.0072, 0.002");
        }
      }
    }
  }
  cell (rx_dmc_sl_1) {
    pin (A) {
      direction : input;
    }
    pin (SLEEP) {
      direction : input;
      internal_power () {
        when : "A";
        rise_power (passive_energy_template_2) {
          index_1 ("0.01, 0.1");
          values ("0.02, 0.021");
        }
        fall_power (passive_energy_template_2) {
          index_1 ("0.01, 0.1");
          values ("0.03, 0.031");
        }
      }
      internal_power () {
        when : "!A";
        rise_power (passive_energy_template_2) {
          index_1 ("0.01, 0.1");
          values ("0.009, 0.008");
        }
        fall_power (passive_energy_template_2) {
          index_1 ("0.01, 0.1");
          values ("0.006, 0.005");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "A&!SLEEP";
    }
  }
}
