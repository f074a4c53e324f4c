/* Cut from a Liberty that flipcapture.characterise wrote at typ: its header and the rx_dmc_sl_1 cell only. */
library (flipcapture_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_capacitance : 0.04;
  default_max_transition : 1;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (flipcapture_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flipcapture_typ_1p20V_25C;
  lu_table_template (delay_template_7x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
  }
  power_lut_template (energy_template_7x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
    index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
  }
  power_lut_template (passive_energy_template_7) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
  }


  cell (rx_dmc_sl_1) {
    area : 104.0256;
    cell_leakage_power : 2.42376e+07;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!A&!SLEEP";
      value : 4.17322e+07;
    }
    leakage_power () {
      when : "!A&SLEEP";
      value : 73.4117;
    }
    leakage_power () {
      when : "A&!SLEEP";
      value : 5.52183e+07;
    }
    leakage_power () {
      when : "A&SLEEP";
      value : 76.2449;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.050038;
      rise_capacitance : 0.050038;
      fall_capacitance : 0.0500172;
    }
    pin (VREF) {
      direction : input;
    }
    pin (SLEEP) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00387747;
      rise_capacitance : 0.00386959;
      fall_capacitance : 0.00387747;
      internal_power () {
        when : "!A";
        rise_power (passive_energy_template_7) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          values ( \
            "0.0078489, 0.00793218, 0.00800175, 0.00807197, 0.00797866, 0.00709852, 0.00412977" \
          );
        }
        fall_power (passive_energy_template_7) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          values ( \
            "0.0078489, 0.00793218, 0.00800175, 0.00807197, 0.00797866, 0.00709852, 0.00412977" \
          );
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A&!SLEEP";
      max_capacitance : 0.04;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.412649, 0.453219, 0.510179, 0.586784, 0.722289", \
            "0.412641, 0.453234, 0.510216, 0.58683, 0.722344", \
            "0.413005, 0.453641, 0.510615, 0.587263, 0.722787", \
            "0.414509, 0.455193, 0.512231, 0.588904, 0.724445", \
            "0.424082, 0.464889, 0.522067, 0.598803, 0.734384", \
            "0.461279, 0.50278, 0.560589, 0.637759, 0.773646", \
            "0.572701, 0.625167, 0.694764, 0.780111, 0.923901" \
          );
        }
        rise_transition (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.0719664, 0.0970354, 0.142048, 0.218176, 0.383604", \
            "0.0720432, 0.0970416, 0.142068, 0.218189, 0.383614", \
            "0.0719134, 0.09727, 0.142149, 0.218268, 0.383629", \
            "0.0721924, 0.0972686, 0.14215, 0.218287, 0.383661", \
            "0.0725696, 0.0976213, 0.142521, 0.218532, 0.383783", \
            "0.0740393, 0.0992577, 0.144086, 0.219734, 0.384438", \
            "0.100855, 0.129908, 0.17299, 0.244332, 0.399931" \
          );
        }
        cell_fall (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.430446, 0.482426, 0.554578, 0.642675, 0.783791", \
            "0.430526, 0.482502, 0.554649, 0.642738, 0.783848", \
            "0.432353, 0.484373, 0.556491, 0.644547, 0.785631", \
            "0.437009, 0.488997, 0.561069, 0.649085, 0.790135", \
            "0.45425, 0.506161, 0.57812, 0.665983, 0.806938", \
            "0.50375, 0.555568, 0.627251, 0.714814, 0.855557", \
            "0.66401, 0.723843, 0.804745, 0.898904, 1.04285" \
          );
        }
        fall_transition (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.0963089, 0.131515, 0.181313, 0.251916, 0.394442", \
            "0.0962936, 0.131499, 0.181298, 0.251918, 0.394438", \
            "0.0962221, 0.131592, 0.181292, 0.251892, 0.394441", \
            "0.0963496, 0.131562, 0.181303, 0.251877, 0.394443", \
            "0.0964838, 0.131681, 0.181229, 0.251921, 0.394435", \
            "0.097104, 0.132215, 0.181527, 0.25217, 0.394577", \
            "0.121466, 0.159079, 0.20794, 0.27254, 0.405725" \
          );
        }
      }
      timing () {
        related_pin : "SLEEP";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.657609, 0.685792, 0.729522, 0.792708, 0.913184", \
            "0.657987, 0.686176, 0.729902, 0.793085, 0.913556", \
            "0.664619, 0.692751, 0.736472, 0.799647, 0.92011", \
            "0.677091, 0.705234, 0.748937, 0.8121, 0.93255", \
            "0.714715, 0.742896, 0.786572, 0.849707, 0.970118", \
            "0.798014, 0.826091, 0.869744, 0.932832, 1.05317", \
            "1.05309, 1.08124, 1.12481, 1.18773, 1.30775" \
          );
        }
        rise_transition (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.04546, 0.06702, 0.11009, 0.18388, 0.35758", \
            "0.04548, 0.06703, 0.11009, 0.18386, 0.35758", \
            "0.0455, 0.06701, 0.11001, 0.18387, 0.35754", \
            "0.04566, 0.06716, 0.10989, 0.18384, 0.35751", \
            "0.04558, 0.0672, 0.10986, 0.18381, 0.35746", \
            "0.04541, 0.0669, 0.10986, 0.18364, 0.35733", \
            "0.0455, 0.06702, 0.1097, 0.18327, 0.3567" \
          );
        }
        cell_fall (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.289592, 0.324466, 0.374663, 0.441511, 0.55945", \
            "0.297967, 0.332823, 0.38302, 0.449863, 0.567801", \
            "0.311962, 0.346839, 0.397023, 0.463859, 0.581793", \
            "0.329882, 0.364699, 0.414895, 0.481739, 0.599665", \
            "0.369058, 0.403965, 0.454201, 0.52108, 0.639052", \
            "0.426019, 0.460992, 0.511323, 0.578283, 0.696333", \
            "0.526219, 0.561477, 0.612061, 0.679239, 0.7975" \
          );
        }
        fall_transition (delay_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.0582429, 0.083438, 0.125214, 0.193197, 0.334281", \
            "0.0585808, 0.0833431, 0.125241, 0.193211, 0.334294", \
            "0.0585734, 0.0832953, 0.125234, 0.193212, 0.334276", \
            "0.0582291, 0.0833904, 0.125207, 0.193161, 0.334258", \
            "0.0586554, 0.0834183, 0.125343, 0.193309, 0.334368", \
            "0.0587615, 0.0836059, 0.125555, 0.193517, 0.33456", \
            "0.059056, 0.084239, 0.126248, 0.194203, 0.335093" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.00653273, 0.00640619, 0.00629432, 0.0063459, 0.00630373", \
            "0.00654931, 0.00638459, 0.00627076, 0.00638427, 0.00631516", \
            "0.00658217, 0.0064947, 0.00634975, 0.0064216, 0.0063733", \
            "0.00678499, 0.00663133, 0.00646507, 0.00656722, 0.0065575", \
            "0.00702467, 0.0068875, 0.00675036, 0.00683481, 0.00682147", \
            "0.00791339, 0.00772703, 0.00756896, 0.00758383, 0.0075371", \
            "0.0109988, 0.0106705, 0.0104244, 0.0102091, 0.0101438" \
          );
        }
        fall_power (energy_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.00653273, 0.00640619, 0.00629432, 0.0063459, 0.00630373", \
            "0.00654931, 0.00638459, 0.00627076, 0.00638427, 0.00631516", \
            "0.00658217, 0.0064947, 0.00634975, 0.0064216, 0.0063733", \
            "0.00678499, 0.00663133, 0.00646507, 0.00656722, 0.0065575", \
            "0.00702467, 0.0068875, 0.00675036, 0.00683481, 0.00682147", \
            "0.00791339, 0.00772703, 0.00756896, 0.00758383, 0.0075371", \
            "0.0109988, 0.0106705, 0.0104244, 0.0102091, 0.0101438" \
          );
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power (energy_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.0105, 0.0104085, 0.0104332, 0.0105713, 0.0104691", \
            "0.0106854, 0.0106073, 0.0106083, 0.0107636, 0.010671", \
            "0.0108018, 0.0107487, 0.0107162, 0.0108663, 0.0107516", \
            "0.0108209, 0.0108387, 0.0108307, 0.0109816, 0.0108852", \
            "0.0106115, 0.0105384, 0.0105151, 0.0106949, 0.0105795", \
            "0.00937138, 0.00928455, 0.00928446, 0.00944601, 0.00933473", \
            "0.00503132, 0.00479894, 0.00430829, 0.0047069, 0.00468994" \
          );
        }
        fall_power (energy_template_7x5) {
          index_1 ("0.01, 0.03, 0.06, 0.1, 0.2, 0.4, 1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.04");
          values ( \
            "0.0105, 0.0104085, 0.0104332, 0.0105713, 0.0104691", \
            "0.0106854, 0.0106073, 0.0106083, 0.0107636, 0.010671", \
            "0.0108018, 0.0107487, 0.0107162, 0.0108663, 0.0107516", \
            "0.0108209, 0.0108387, 0.0108307, 0.0109816, 0.0108852", \
            "0.0106115, 0.0105384, 0.0105151, 0.0106949, 0.0105795", \
            "0.00937138, 0.00928455, 0.00928446, 0.00944601, 0.00933473", \
            "0.00503132, 0.00479894, 0.00430829, 0.0047069, 0.00468994" \
          );
        }
      }
    }
  }
}
