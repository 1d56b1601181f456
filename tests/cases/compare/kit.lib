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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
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
  cell (sg13g2_xnor2_1) {
    area : 14.5152;
    cell_leakage_power : 200;
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 210;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 220;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 270;
      when : "A&B&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.30000, 0.30100, 0.30200", \
            "0.31000, 0.31100, 0.31200", \
            "0.32000, 0.32100, 0.32200" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.35000, 0.35100, 0.35200", \
            "0.36000, 0.36100, 0.36200", \
            "0.37000, 0.37100, 0.37200" \
          );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.40000, 0.40100, 0.40200", \
            "0.41000, 0.41100, 0.41200", \
            "0.42000, 0.42100, 0.42200" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.45000, 0.45100, 0.45200", \
            "0.46000, 0.46100, 0.46200", \
            "0.47000, 0.47100, 0.47200" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!(B)";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.50000, 0.50100, 0.50200", \
            "0.51000, 0.51100, 0.51200", \
            "0.52000, 0.52100, 0.52200" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.55000, 0.55100, 0.55200", \
            "0.56000, 0.56100, 0.56200", \
            "0.57000, 0.57100, 0.57200" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "A&1";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.60000, 0.60100, 0.60200", \
            "0.61000, 0.61100, 0.61200", \
            "0.62000, 0.62100, 0.62200" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.65000, 0.65100, 0.65200", \
            "0.66000, 0.66100, 0.66200", \
            "0.67000, 0.67100, 0.67200" \
          );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.70000, 0.70100, 0.70200", \
            "0.71000, 0.71100, 0.71200", \
            "0.72000, 0.72100, 0.72200" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.75000, 0.75100, 0.75200", \
            "0.76000, 0.76100, 0.76200", \
            "0.77000, 0.77100, 0.77200" \
          );
        }
      }
      timing () {
        related_pin : "B";
        when : "!A";
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.80000, 0.80100, 0.80200", \
            "0.81000, 0.81100, 0.81200", \
            "0.82000, 0.82100, 0.82200" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.85000, 0.85100, 0.85200", \
            "0.86000, 0.86100, 0.86200", \
            "0.87000, 0.87100, 0.87200" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_3x3) {
          values ( \
            "0.00600, 0.00601, 0.00602", \
            "0.00610, 0.00611, 0.00612", \
            "0.00620, 0.00621, 0.00622" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.00550, 0.00551, 0.00552", \
            "0.00560, 0.00561, 0.00562", \
            "0.00570, 0.00571, 0.00572" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!(B)";
        rise_power (POWER_3x3) {
          values ( \
            "0.00400, 0.00401, 0.00402", \
            "0.00410, 0.00411, 0.00412", \
            "0.00420, 0.00421, 0.00422" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.00350, 0.00351, 0.00352", \
            "0.00360, 0.00361, 0.00362", \
            "0.00370, 0.00371, 0.00372" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_3x3) {
          values ( \
            "0.00800, 0.00801, 0.00802", \
            "0.00810, 0.00811, 0.00812", \
            "0.00820, 0.00821, 0.00822" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.00750, 0.00751, 0.00752", \
            "0.00760, 0.00761, 0.00762", \
            "0.00770, 0.00771, 0.00772" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(A)";
        rise_power (POWER_3x3) {
          values ( \
            "0.00700, 0.00701, 0.00702", \
            "0.00710, 0.00711, 0.00712", \
            "0.00720, 0.00721, 0.00722" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.00650, 0.00651, 0.00652", \
            "0.00660, 0.00661, 0.00662", \
            "0.00670, 0.00671, 0.00672" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power (POWER_3x3) {
          values ( \
            "0.00300, 0.00301, 0.00302", \
            "0.00310, 0.00311, 0.00312", \
            "0.00320, 0.00321, 0.00322" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.00250, 0.00251, 0.00252", \
            "0.00260, 0.00261, 0.00262", \
            "0.00270, 0.00271, 0.00272" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_3x3) {
          values ( \
            "0.00900, 0.00901, 0.00902", \
            "0.00910, 0.00911, 0.00912", \
            "0.00920, 0.00921, 0.00922" \
          );
        }
        fall_power (POWER_3x3) {
          values ( \
            "0.00850, 0.00851, 0.00852", \
            "0.00860, 0.00861, 0.00862", \
            "0.00870, 0.00871, 0.00872" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0056;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0051;
    }
  }
  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 370;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.150, 0.151, 0.152", \
            "0.160, 0.161, 0.162", \
            "0.170, 0.171, 0.172" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.180, 0.181, 0.182", \
            "0.190, 0.191, 0.192", \
            "0.200, 0.201, 0.202" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_3x3) {
          values ( \
            "0.250, 0.251, 0.252", \
            "0.260, 0.261, 0.262", \
            "0.270, 0.271, 0.272" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ( \
            "0.280, 0.281, 0.282", \
            "0.290, 0.291, 0.292", \
            "0.300, 0.301, 0.302" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0023;
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.090, -0.060, -0.040, -0.020", \
            "-0.200, -0.170, -0.150, -0.120", \
            "-0.280, -0.240, -0.220, -0.200", \
            "-0.360, -0.320, -0.300, -0.270" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "-0.030, 0.080, 0.150, 0.220", \
            "-0.140, -0.020, 0.040, 0.120", \
            "-0.210, -0.080, -0.010, 0.070", \
            "-0.270, -0.140, -0.060, 0.020" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.100, 0.200, 0.300, 0.400", \
            "0.300, 0.600, 0.700, 0.800", \
            "0.500, 0.800, 0.900, 1.000", \
            "0.700, 1.000, 1.100, 1.200" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          values ( \
            "0.040, -0.070, -0.130, -0.210", \
            "0.150, 0.030, -0.040, -0.110", \
            "0.210, 0.090, 0.010, -0.060", \
            "0.280, 0.140, 0.060, -0.010" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.0025;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          values ("0.080, 0.850, 2.080, 4.130");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (sg13g2_mux2_1) {
    area : 12.7008;
    cell_leakage_power : 450;
    leakage_power () {
      value : 400;
      when : "!A0&!A1&!S&!X";
    }
    leakage_power () {
      value : 410;
      when : "A0&!A1&!S&X";
    }
    leakage_power () {
      value : 420;
      when : "!A0&A1&!S&!X";
    }
    leakage_power () {
      value : 430;
      when : "A0&A1&!S&X";
    }
    leakage_power () {
      value : 440;
      when : "!A0&!A1&S&!X";
    }
    leakage_power () {
      value : 450;
      when : "A0&!A1&S&!X";
    }
    leakage_power () {
      value : 460;
      when : "!A0&A1&S&X";
    }
    leakage_power () {
      value : 470;
      when : "A0&A1&S&X";
    }
    pin (X) {
      direction : "output";
      function : "(!S*A0)+(S*A1)";
      timing () {
        related_pin : "A0";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.100, 0.101, 0.102", "0.110, 0.111, 0.112", "0.120, 0.121, 0.122");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.150, 0.151, 0.152", "0.160, 0.161, 0.162", "0.170, 0.171, 0.172");
        }
      }
      timing () {
        related_pin : "A1";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.200, 0.201, 0.202", "0.210, 0.211, 0.212", "0.220, 0.221, 0.222");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.250, 0.251, 0.252", "0.260, 0.261, 0.262", "0.270, 0.271, 0.272");
        }
      }
      timing () {
        related_pin : "S";
        when : "(!A0 * A1)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.300, 0.301, 0.302", "0.310, 0.311, 0.312", "0.320, 0.321, 0.322");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.350, 0.351, 0.352", "0.360, 0.361, 0.362", "0.370, 0.371, 0.372");
        }
      }
      timing () {
        related_pin : "S";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.400, 0.401, 0.402", "0.410, 0.411, 0.412", "0.420, 0.421, 0.422");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.450, 0.451, 0.452", "0.460, 0.461, 0.462", "0.470, 0.471, 0.472");
        }
      }
      timing () {
        related_pin : "S";
        when : "(A0 * !A1)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.500, 0.501, 0.502", "0.510, 0.511, 0.512", "0.520, 0.521, 0.522");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.550, 0.551, 0.552", "0.560, 0.561, 0.562", "0.570, 0.571, 0.572");
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (POWER_3x3) {
          values ("0.010, 0.011, 0.012", "0.020, 0.021, 0.022", "0.030, 0.031, 0.032");
        }
        fall_power (POWER_3x3) {
          values ("0.005, 0.006, 0.007", "0.015, 0.016, 0.017", "0.025, 0.026, 0.027");
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (POWER_3x3) {
          values ("0.020, 0.021, 0.022", "0.030, 0.031, 0.032", "0.040, 0.041, 0.042");
        }
        fall_power (POWER_3x3) {
          values ("0.010, 0.011, 0.012", "0.020, 0.021, 0.022", "0.030, 0.031, 0.032");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(!A0 * A1)";
        rise_power (POWER_3x3) {
          values ("0.030, 0.031, 0.032", "0.040, 0.041, 0.042", "0.050, 0.051, 0.052");
        }
        fall_power (POWER_3x3) {
          values ("0.015, 0.016, 0.017", "0.025, 0.026, 0.027", "0.035, 0.036, 0.037");
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (POWER_3x3) {
          values ("0.040, 0.041, 0.042", "0.050, 0.051, 0.052", "0.060, 0.061, 0.062");
        }
        fall_power (POWER_3x3) {
          values ("0.020, 0.021, 0.022", "0.030, 0.031, 0.032", "0.040, 0.041, 0.042");
        }
      }
      internal_power () {
        related_pin : "S";
        when : "(A0 * !A1)";
        rise_power (POWER_3x3) {
          values ("0.050, 0.051, 0.052", "0.060, 0.061, 0.062", "0.070, 0.071, 0.072");
        }
        fall_power (POWER_3x3) {
          values ("0.025, 0.026, 0.027", "0.035, 0.036, 0.037", "0.045, 0.046, 0.047");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0041;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0042;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.0045;
    }
  }
  cell (sg13g2_mux4_1) {
    area : 38.1024;
    cell_leakage_power : 465;
    pin (X) {
      direction : "output";
      function : "(A0*(!S0*!S1))+(A1*(S0*!S1))+(A2*(!S0*S1))+(A3*(S0*S1))";
      timing () {
        related_pin : "A0";
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.100, 1.101, 1.102", "1.110, 1.111, 1.112", "1.120, 1.121, 1.122");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("1.150, 1.151, 1.152", "1.160, 1.161, 1.162", "1.170, 1.171, 1.172");
        }
      }
      timing () {
        related_pin : "A1";
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.200, 1.201, 1.202", "1.210, 1.211, 1.212", "1.220, 1.221, 1.222");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("1.250, 1.251, 1.252", "1.260, 1.261, 1.262", "1.270, 1.271, 1.272");
        }
      }
      timing () {
        related_pin : "A2";
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.300, 1.301, 1.302", "1.310, 1.311, 1.312", "1.320, 1.321, 1.322");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("1.350, 1.351, 1.352", "1.360, 1.361, 1.362", "1.370, 1.371, 1.372");
        }
      }
      timing () {
        related_pin : "A3";
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.400, 1.401, 1.402", "1.410, 1.411, 1.412", "1.420, 1.421, 1.422");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("1.450, 1.451, 1.452", "1.460, 1.461, 1.462", "1.470, 1.471, 1.472");
        }
      }
      timing () {
        related_pin : "S0";
        when : "(!A2 * A3 * S1)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.100, 0.101, 0.102", "0.110, 0.111, 0.112", "0.120, 0.121, 0.122");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.150, 0.151, 0.152", "0.160, 0.161, 0.162", "0.170, 0.171, 0.172");
        }
      }
      timing () {
        related_pin : "S0";
        when : "(!A0 * A1 * !S1)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.200, 0.201, 0.202", "0.210, 0.211, 0.212", "0.220, 0.221, 0.222");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.250, 0.251, 0.252", "0.260, 0.261, 0.262", "0.270, 0.271, 0.272");
        }
      }
      timing () {
        related_pin : "S0";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.300, 0.301, 0.302", "0.310, 0.311, 0.312", "0.320, 0.321, 0.322");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.350, 0.351, 0.352", "0.360, 0.361, 0.362", "0.370, 0.371, 0.372");
        }
      }
      timing () {
        related_pin : "S0";
        when : "(A2 * !A3 * S1)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.400, 0.401, 0.402", "0.410, 0.411, 0.412", "0.420, 0.421, 0.422");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.450, 0.451, 0.452", "0.460, 0.461, 0.462", "0.470, 0.471, 0.472");
        }
      }
      timing () {
        related_pin : "S0";
        when : "(A0 * !A1 * !S1)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.500, 0.501, 0.502", "0.510, 0.511, 0.512", "0.520, 0.521, 0.522");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.550, 0.551, 0.552", "0.560, 0.561, 0.562", "0.570, 0.571, 0.572");
        }
      }
      timing () {
        related_pin : "S1";
        when : "(!A1 * A3 * S0)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.600, 0.601, 0.602", "0.610, 0.611, 0.612", "0.620, 0.621, 0.622");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.650, 0.651, 0.652", "0.660, 0.661, 0.662", "0.670, 0.671, 0.672");
        }
      }
      timing () {
        related_pin : "S1";
        when : "(!A0 * A2 * !S0)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.700, 0.701, 0.702", "0.710, 0.711, 0.712", "0.720, 0.721, 0.722");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.750, 0.751, 0.752", "0.760, 0.761, 0.762", "0.770, 0.771, 0.772");
        }
      }
      timing () {
        related_pin : "S1";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.800, 0.801, 0.802", "0.810, 0.811, 0.812", "0.820, 0.821, 0.822");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.850, 0.851, 0.852", "0.860, 0.861, 0.862", "0.870, 0.871, 0.872");
        }
      }
      timing () {
        related_pin : "S1";
        when : "(A1 * !A3 * S0)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("0.900, 0.901, 0.902", "0.910, 0.911, 0.912", "0.920, 0.921, 0.922");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("0.950, 0.951, 0.952", "0.960, 0.961, 0.962", "0.970, 0.971, 0.972");
        }
      }
      timing () {
        related_pin : "S1";
        when : "(A0 * !A2 * !S0)";
        cell_rise (TIMING_DELAY_3x3) {
          values ("1.000, 1.001, 1.002", "1.010, 1.011, 1.012", "1.020, 1.021, 1.022");
        }
        cell_fall (TIMING_DELAY_3x3) {
          values ("1.050, 1.051, 1.052", "1.060, 1.061, 1.062", "1.070, 1.071, 1.072");
        }
      }
    }
    pin (A0) {
      direction : "input";
      capacitance : 0.0031;
    }
    pin (A1) {
      direction : "input";
      capacitance : 0.0032;
    }
    pin (A2) {
      direction : "input";
      capacitance : 0.0033;
    }
    pin (A3) {
      direction : "input";
      capacitance : 0.0034;
    }
    pin (S0) {
      direction : "input";
      capacitance : 0.0035;
    }
    pin (S1) {
      direction : "input";
      capacitance : 0.0036;
    }
  }
}
