/* dfrbp_1's constraint tables at typ, with the last row of the setup fall_constraint cut to two values */
library (flipcapture_typ_1p20V_25C) {
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (constraint_template_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.03, 0.2, 1");
    index_2 ("0.03, 0.2, 1");
  }
  lu_table_template (pulse_template_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.03, 0.2, 1");
  }
  cell (dfrbp_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.03, 0.2, 1");
          index_2 ("0.03, 0.2, 1");
          values ( \
            "0.000411044, 0.0779694, 0.284292", \
            "-0.0656272, 0.00497838, 0.208108", \
            "-0.221877, -0.15878, 0.0460514" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.03, 0.2, 1");
          index_2 ("0.03, 0.2, 1");
          values ( \
            "0.0255654, 0.104716, 0.341459", \
            "-0.0163751, 0.053225, 0.260779", \
            "-0.102313, -0.0256021" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.03, 0.2, 1");
          index_2 ("0.03, 0.2, 1");
          values ( \
            "0.0538677, 0.0869503, 0.309278", \
            "0.119062, 0.119076, 0.263161", \
            "0.264845, 0.220505, 0.199759" \
          );
        }
        fall_constraint (constraint_template_3x3) {
          index_1 ("0.03, 0.2, 1");
          index_2 ("0.03, 0.2, 1");
          values ( \
            "0.000942873, -0.0345343, -0.100434", \
            "0.0389741, -0.0152779, -0.0886817", \
            "0.119511, 0.0462961, -0.0838264" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_template_3) {
          index_1 ("0.03, 0.2, 1");
          values ( \
            "0.185156, 0.23885, 0.520257" \
          );
        }
        fall_constraint (pulse_template_3) {
          index_1 ("0.03, 0.2, 1");
          values ( \
            "0.12578, 0.201952, 0.37871" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.03, 0.2, 1");
          index_2 ("0.03, 0.2, 1");
          values ( \
            "-0.0543082, -0.00566911, 0.0808912", \
            "-0.130971, -0.0839262, -0.00103578", \
            "-0.313612, -0.266537, -0.187681" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.03, 0.2, 1");
          index_2 ("0.03, 0.2, 1");
          values ( \
            "0.104688, 0.065625, 0.012452", \
            "0.17503, 0.135968, 0.0826136", \
            "0.346905, 0.306917, 0.250951" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (pulse_template_3) {
          index_1 ("0.03, 0.2, 1");
          values ( \
            "0.177315, 0.310208, 0.687971" \
          );
        }
      }
    }
  }
}
