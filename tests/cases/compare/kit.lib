library (nokit_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  power_lut_template (POWER_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 900;
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.9, 0.9, 0.9", "0.9, 0.9, 0.9", "0.9, 0.9, 0.9");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.009;
    }
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    cell_leakage_power : 60;
    leakage_power () {
      value : 80;
      when : "A&!Y";
    }
    leakage_power () {
      value : 40;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "0.100, 0.101, 0.102", \
            "0.110, 0.111, 0.112", \
            "0.120, 0.121, 0.122" \
          );
        }
        rise_transition (TIMING_DELAY_3x3) {
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.200, 0.201, 0.202", \
            "0.210, 0.211, 0.212", \
            "0.220, 0.221, 0.222" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          values ( \
            "0.0040, 0.0041, 0.0043", \
            "0.0050, 0.0052, 0.0056", \
            "0.0060, 0.0061, 0.0062" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "-0.0010, -0.0008, -0.0004", \
            "0.0010, 0.0012, 0.0020", \
            "0.0030, 0.0031, 0.0032" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0030;
    }
  }
}
