/* A cut-down Liberty in the kit's form, written for tests/test_flopcompare.py; its numbers are made up. */
library (kit_flop_typ) {
  time_unit : "1ns";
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
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.02, 0.5, 1.2, 2.5");
  }
  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 100;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q*Q_N";
      value : 200;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.02, 0.5, 1.2, 2.5");
          index_2 ("0.02, 0.5, 1.2, 2.5");
          values ("0.10, 0.11, 0.12, 0.13", "0.20, 0.21, 0.22, 0.23", "0.30, 0.31, 0.32, 0.33", "0.40, 0.41, 0.42, 0.43");
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.02, 0.5, 1.2, 2.5");
          index_2 ("0.02, 0.5, 1.2, 2.5");
          values ("0.10, 0.11, 0.12", "0.20, 0.21, 0.22", "0.30, 0.31, 0.32", "0.40, 0.41, 0.42");
        }
      }
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.02, 0.5, 1.2, 2.5");
          values ("0.11, 0.85, 2.08, 4.13");
        }
      }
    }
  }
}
