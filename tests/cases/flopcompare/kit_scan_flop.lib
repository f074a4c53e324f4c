/* A cut-down Liberty in the kit's form, written for tests/test_flopcompare.py; its numbers are made up. */
library (kit_scan_flop_typ) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  nom_temperature : 25;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5, 1.2, 2.5");
    index_2 ("0.02, 0.5, 1.2, 2.5");
  }
  power_lut_template (passive_POWER_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.1, 0.3");
  }
  cell (sg13g2_sdfrbp_1) {
    area : 68.9472;
    leakage_power () {
      value : 300;
      when : "!CLK&!D&RESET_B&SCD&SCE&!Q&Q_N";
    }
    leakage_power () {
      value : 400;
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&Q&!Q_N";
    }
    pin (CLK) {
      direction : input;
      internal_power () {
        rise_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.099, 0.099, 0.099");
        }
        fall_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.099, 0.099, 0.099");
        }
      }
      internal_power () {
        when : "(RESET_B * SCD * SCE * Q * !Q_N)";
        rise_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.011, 0.013, 0.02");
        }
        fall_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.010, 0.012, 0.02");
        }
      }
      internal_power () {
        when : "(!D * RESET_B * !SCE * !Q * Q_N)";
        rise_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.021, 0.022, 0.03");
        }
        fall_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.023, 0.024, 0.03");
        }
      }
      internal_power () {
        when : "(RESET_B * SCD * SCE * !Q * Q_N)";
        rise_power (scalar) {
          values ("0");
        }
        fall_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.031, 0.032, 0.04");
        }
      }
      internal_power () {
        when : "(D * RESET_B * !SCE * Q * !Q_N)";
        rise_power (passive_POWER_3) {
          index_1 ("0.02, 0.1, 0.3");
          values ("0.041, 0.042, 0.05");
        }
      }
    }
    pin (D) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    pin (SCE) {
      direction : input;
    }
    pin (SCD) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.02, 0.5, 1.2, 2.5");
          index_2 ("0.02, 0.5, 1.2, 2.5");
          values ("0.10, 0.11, 0.12, 0.13", "0.20, 0.24, 0.22, 0.23", "0.30, 0.31, 0.32, 0.33", "0.40, 0.41, 0.42, 0.43");
        }
      }
    }
  }
}
