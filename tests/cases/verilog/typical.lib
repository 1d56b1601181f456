/* Hand-written typical Liberty for tests/test_verilog.py: mu_inv_1, mu_xnor2_1, mu_dlhq_1, mu_mux4_1,
 mu_tap and mu_fill_1 as muxlet.cells declares them, and mu_mystery_1, a made-up cell with conditional arcs.
 Entry (i, j) of a table is its base + 0.01 i + 0.001 j, i the slew index, j the load index, or
 for a constraint i the constrained pin's slew index and j the related pin's;
 the table of S -> Y takes its index values from the template. Only the tables the Verilog
 writer reads are here, so OpenSTA warns of the missing transitions of mu_xnor2_1, mu_dlhq_1, mu_mux4_1
 and mu_mystery_1. */
library (muxlet_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
  cell (mu_inv_1) {
    area : 4.8384;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1000, 0.1010, 0.1020, 0.1030, 0.1040, 0.1050, 0.1060", \
            "0.1100, 0.1110, 0.1120, 0.1130, 0.1140, 0.1150, 0.1160", \
            "0.1200, 0.1210, 0.1220, 0.1230, 0.1240, 0.1250, 0.1260", \
            "0.1300, 0.1310, 0.1320, 0.1330, 0.1340, 0.1350, 0.1360", \
            "0.1400, 0.1410, 0.1420, 0.1430, 0.1440, 0.1450, 0.1460", \
            "0.1500, 0.1510, 0.1520, 0.1530, 0.1540, 0.1550, 0.1560", \
            "0.1600, 0.1610, 0.1620, 0.1630, 0.1640, 0.1650, 0.1660" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
            "0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
            "0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
            "0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
            "0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
            "0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
            "0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2000, 0.2010, 0.2020, 0.2030, 0.2040, 0.2050, 0.2060", \
            "0.2100, 0.2110, 0.2120, 0.2130, 0.2140, 0.2150, 0.2160", \
            "0.2200, 0.2210, 0.2220, 0.2230, 0.2240, 0.2250, 0.2260", \
            "0.2300, 0.2310, 0.2320, 0.2330, 0.2340, 0.2350, 0.2360", \
            "0.2400, 0.2410, 0.2420, 0.2430, 0.2440, 0.2450, 0.2460", \
            "0.2500, 0.2510, 0.2520, 0.2530, 0.2540, 0.2550, 0.2560", \
            "0.2600, 0.2610, 0.2620, 0.2630, 0.2640, 0.2650, 0.2660" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6000, 0.6010, 0.6020, 0.6030, 0.6040, 0.6050, 0.6060", \
            "0.6100, 0.6110, 0.6120, 0.6130, 0.6140, 0.6150, 0.6160", \
            "0.6200, 0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260", \
            "0.6300, 0.6310, 0.6320, 0.6330, 0.6340, 0.6350, 0.6360", \
            "0.6400, 0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460", \
            "0.6500, 0.6510, 0.6520, 0.6530, 0.6540, 0.6550, 0.6560", \
            "0.6600, 0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660" \
          );
        }
      }
    }
  }
  cell (mu_tap) {
    area : 1.6128;
    dont_touch : true;
    dont_use : true;
  }
  cell (mu_fill_1) {
    area : 1.6128;
    dont_touch : true;
    dont_use : true;
    is_filler_cell : true;
  }
  cell (mu_xnor2_1) {
    area : 12.9024;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "!(A^B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.1000, 1.1010, 1.1020, 1.1030, 1.1040, 1.1050, 1.1060", \
            "1.1100, 1.1110, 1.1120, 1.1130, 1.1140, 1.1150, 1.1160", \
            "1.1200, 1.1210, 1.1220, 1.1230, 1.1240, 1.1250, 1.1260", \
            "1.1300, 1.1310, 1.1320, 1.1330, 1.1340, 1.1350, 1.1360", \
            "1.1400, 1.1410, 1.1420, 1.1430, 1.1440, 1.1450, 1.1460", \
            "1.1500, 1.1510, 1.1520, 1.1530, 1.1540, 1.1550, 1.1560", \
            "1.1600, 1.1610, 1.1620, 1.1630, 1.1640, 1.1650, 1.1660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.2000, 1.2010, 1.2020, 1.2030, 1.2040, 1.2050, 1.2060", \
            "1.2100, 1.2110, 1.2120, 1.2130, 1.2140, 1.2150, 1.2160", \
            "1.2200, 1.2210, 1.2220, 1.2230, 1.2240, 1.2250, 1.2260", \
            "1.2300, 1.2310, 1.2320, 1.2330, 1.2340, 1.2350, 1.2360", \
            "1.2400, 1.2410, 1.2420, 1.2430, 1.2440, 1.2450, 1.2460", \
            "1.2500, 1.2510, 1.2520, 1.2530, 1.2540, 1.2550, 1.2560", \
            "1.2600, 1.2610, 1.2620, 1.2630, 1.2640, 1.2650, 1.2660" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.3000, 1.3010, 1.3020, 1.3030, 1.3040, 1.3050, 1.3060", \
            "1.3100, 1.3110, 1.3120, 1.3130, 1.3140, 1.3150, 1.3160", \
            "1.3200, 1.3210, 1.3220, 1.3230, 1.3240, 1.3250, 1.3260", \
            "1.3300, 1.3310, 1.3320, 1.3330, 1.3340, 1.3350, 1.3360", \
            "1.3400, 1.3410, 1.3420, 1.3430, 1.3440, 1.3450, 1.3460", \
            "1.3500, 1.3510, 1.3520, 1.3530, 1.3540, 1.3550, 1.3560", \
            "1.3600, 1.3610, 1.3620, 1.3630, 1.3640, 1.3650, 1.3660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.4000, 1.4010, 1.4020, 1.4030, 1.4040, 1.4050, 1.4060", \
            "1.4100, 1.4110, 1.4120, 1.4130, 1.4140, 1.4150, 1.4160", \
            "1.4200, 1.4210, 1.4220, 1.4230, 1.4240, 1.4250, 1.4260", \
            "1.4300, 1.4310, 1.4320, 1.4330, 1.4340, 1.4350, 1.4360", \
            "1.4400, 1.4410, 1.4420, 1.4430, 1.4440, 1.4450, 1.4460", \
            "1.4500, 1.4510, 1.4520, 1.4530, 1.4540, 1.4550, 1.4560", \
            "1.4600, 1.4610, 1.4620, 1.4630, 1.4640, 1.4650, 1.4660" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.5000, 1.5010, 1.5020, 1.5030, 1.5040, 1.5050, 1.5060", \
            "1.5100, 1.5110, 1.5120, 1.5130, 1.5140, 1.5150, 1.5160", \
            "1.5200, 1.5210, 1.5220, 1.5230, 1.5240, 1.5250, 1.5260", \
            "1.5300, 1.5310, 1.5320, 1.5330, 1.5340, 1.5350, 1.5360", \
            "1.5400, 1.5410, 1.5420, 1.5430, 1.5440, 1.5450, 1.5460", \
            "1.5500, 1.5510, 1.5520, 1.5530, 1.5540, 1.5550, 1.5560", \
            "1.5600, 1.5610, 1.5620, 1.5630, 1.5640, 1.5650, 1.5660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.6000, 1.6010, 1.6020, 1.6030, 1.6040, 1.6050, 1.6060", \
            "1.6100, 1.6110, 1.6120, 1.6130, 1.6140, 1.6150, 1.6160", \
            "1.6200, 1.6210, 1.6220, 1.6230, 1.6240, 1.6250, 1.6260", \
            "1.6300, 1.6310, 1.6320, 1.6330, 1.6340, 1.6350, 1.6360", \
            "1.6400, 1.6410, 1.6420, 1.6430, 1.6440, 1.6450, 1.6460", \
            "1.6500, 1.6510, 1.6520, 1.6530, 1.6540, 1.6550, 1.6560", \
            "1.6600, 1.6610, 1.6620, 1.6630, 1.6640, 1.6650, 1.6660" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.7000, 1.7010, 1.7020, 1.7030, 1.7040, 1.7050, 1.7060", \
            "1.7100, 1.7110, 1.7120, 1.7130, 1.7140, 1.7150, 1.7160", \
            "1.7200, 1.7210, 1.7220, 1.7230, 1.7240, 1.7250, 1.7260", \
            "1.7300, 1.7310, 1.7320, 1.7330, 1.7340, 1.7350, 1.7360", \
            "1.7400, 1.7410, 1.7420, 1.7430, 1.7440, 1.7450, 1.7460", \
            "1.7500, 1.7510, 1.7520, 1.7530, 1.7540, 1.7550, 1.7560", \
            "1.7600, 1.7610, 1.7620, 1.7630, 1.7640, 1.7650, 1.7660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.8000, 1.8010, 1.8020, 1.8030, 1.8040, 1.8050, 1.8060", \
            "1.8100, 1.8110, 1.8120, 1.8130, 1.8140, 1.8150, 1.8160", \
            "1.8200, 1.8210, 1.8220, 1.8230, 1.8240, 1.8250, 1.8260", \
            "1.8300, 1.8310, 1.8320, 1.8330, 1.8340, 1.8350, 1.8360", \
            "1.8400, 1.8410, 1.8420, 1.8430, 1.8440, 1.8450, 1.8460", \
            "1.8500, 1.8510, 1.8520, 1.8530, 1.8540, 1.8550, 1.8560", \
            "1.8600, 1.8610, 1.8620, 1.8630, 1.8640, 1.8650, 1.8660" \
          );
        }
      }
    }
  }
  cell (mu_dlhq_1) {
    area : 17.7408;
    pin (D) {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0312, 0.0322, 0.0332, 0.0342", \
            "0.0412, 0.0422, 0.0432, 0.0442", \
            "0.0512, 0.0522, 0.0532, 0.0542", \
            "0.0612, 0.0622, 0.0632, 0.0642" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0423, 0.0433, 0.0443, 0.0453", \
            "0.0523, 0.0533, 0.0543, 0.0553", \
            "0.0623, 0.0633, 0.0643, 0.0653", \
            "0.0723, 0.0733, 0.0743, 0.0753" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0534, -0.0524, -0.0514, -0.0504", \
            "-0.0434, -0.0424, -0.0414, -0.0404", \
            "-0.0334, -0.0324, -0.0314, -0.0304", \
            "-0.0234, -0.0224, -0.0214, -0.0204" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0645, -0.0635, -0.0625, -0.0615", \
            "-0.0545, -0.0535, -0.0525, -0.0515", \
            "-0.0445, -0.0435, -0.0425, -0.0415", \
            "-0.0345, -0.0335, -0.0325, -0.0315" \
          );
        }
      }
    }
    pin (G) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "G";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0756, 0.0856, 0.0956, 0.1056" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.1000, 2.1010, 2.1020, 2.1030, 2.1040, 2.1050, 2.1060", \
            "2.1100, 2.1110, 2.1120, 2.1130, 2.1140, 2.1150, 2.1160", \
            "2.1200, 2.1210, 2.1220, 2.1230, 2.1240, 2.1250, 2.1260", \
            "2.1300, 2.1310, 2.1320, 2.1330, 2.1340, 2.1350, 2.1360", \
            "2.1400, 2.1410, 2.1420, 2.1430, 2.1440, 2.1450, 2.1460", \
            "2.1500, 2.1510, 2.1520, 2.1530, 2.1540, 2.1550, 2.1560", \
            "2.1600, 2.1610, 2.1620, 2.1630, 2.1640, 2.1650, 2.1660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.2000, 2.2010, 2.2020, 2.2030, 2.2040, 2.2050, 2.2060", \
            "2.2100, 2.2110, 2.2120, 2.2130, 2.2140, 2.2150, 2.2160", \
            "2.2200, 2.2210, 2.2220, 2.2230, 2.2240, 2.2250, 2.2260", \
            "2.2300, 2.2310, 2.2320, 2.2330, 2.2340, 2.2350, 2.2360", \
            "2.2400, 2.2410, 2.2420, 2.2430, 2.2440, 2.2450, 2.2460", \
            "2.2500, 2.2510, 2.2520, 2.2530, 2.2540, 2.2550, 2.2560", \
            "2.2600, 2.2610, 2.2620, 2.2630, 2.2640, 2.2650, 2.2660" \
          );
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.3000, 2.3010, 2.3020, 2.3030, 2.3040, 2.3050, 2.3060", \
            "2.3100, 2.3110, 2.3120, 2.3130, 2.3140, 2.3150, 2.3160", \
            "2.3200, 2.3210, 2.3220, 2.3230, 2.3240, 2.3250, 2.3260", \
            "2.3300, 2.3310, 2.3320, 2.3330, 2.3340, 2.3350, 2.3360", \
            "2.3400, 2.3410, 2.3420, 2.3430, 2.3440, 2.3450, 2.3460", \
            "2.3500, 2.3510, 2.3520, 2.3530, 2.3540, 2.3550, 2.3560", \
            "2.3600, 2.3610, 2.3620, 2.3630, 2.3640, 2.3650, 2.3660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "2.4000, 2.4010, 2.4020, 2.4030, 2.4040, 2.4050, 2.4060", \
            "2.4100, 2.4110, 2.4120, 2.4130, 2.4140, 2.4150, 2.4160", \
            "2.4200, 2.4210, 2.4220, 2.4230, 2.4240, 2.4250, 2.4260", \
            "2.4300, 2.4310, 2.4320, 2.4330, 2.4340, 2.4350, 2.4360", \
            "2.4400, 2.4410, 2.4420, 2.4430, 2.4440, 2.4450, 2.4460", \
            "2.4500, 2.4510, 2.4520, 2.4530, 2.4540, 2.4550, 2.4560", \
            "2.4600, 2.4610, 2.4620, 2.4630, 2.4640, 2.4650, 2.4660" \
          );
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "G";
    }
  }
  cell (mu_mux4_1) {
    area : 37.0944;
    pin (D0) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (D2) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (D3) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (S0) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (S1) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Z) {
      direction : "output";
      function : "(D0&!S0&!S1)|(D1&S0&!S1)|(D2&!S0&S1)|(D3&S0&S1)";
      timing () {
        related_pin : "D0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.1000, 3.1010, 3.1020, 3.1030, 3.1040, 3.1050, 3.1060", \
            "3.1100, 3.1110, 3.1120, 3.1130, 3.1140, 3.1150, 3.1160", \
            "3.1200, 3.1210, 3.1220, 3.1230, 3.1240, 3.1250, 3.1260", \
            "3.1300, 3.1310, 3.1320, 3.1330, 3.1340, 3.1350, 3.1360", \
            "3.1400, 3.1410, 3.1420, 3.1430, 3.1440, 3.1450, 3.1460", \
            "3.1500, 3.1510, 3.1520, 3.1530, 3.1540, 3.1550, 3.1560", \
            "3.1600, 3.1610, 3.1620, 3.1630, 3.1640, 3.1650, 3.1660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.2000, 3.2010, 3.2020, 3.2030, 3.2040, 3.2050, 3.2060", \
            "3.2100, 3.2110, 3.2120, 3.2130, 3.2140, 3.2150, 3.2160", \
            "3.2200, 3.2210, 3.2220, 3.2230, 3.2240, 3.2250, 3.2260", \
            "3.2300, 3.2310, 3.2320, 3.2330, 3.2340, 3.2350, 3.2360", \
            "3.2400, 3.2410, 3.2420, 3.2430, 3.2440, 3.2450, 3.2460", \
            "3.2500, 3.2510, 3.2520, 3.2530, 3.2540, 3.2550, 3.2560", \
            "3.2600, 3.2610, 3.2620, 3.2630, 3.2640, 3.2650, 3.2660" \
          );
        }
      }
      timing () {
        related_pin : "D1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.3000, 3.3010, 3.3020, 3.3030, 3.3040, 3.3050, 3.3060", \
            "3.3100, 3.3110, 3.3120, 3.3130, 3.3140, 3.3150, 3.3160", \
            "3.3200, 3.3210, 3.3220, 3.3230, 3.3240, 3.3250, 3.3260", \
            "3.3300, 3.3310, 3.3320, 3.3330, 3.3340, 3.3350, 3.3360", \
            "3.3400, 3.3410, 3.3420, 3.3430, 3.3440, 3.3450, 3.3460", \
            "3.3500, 3.3510, 3.3520, 3.3530, 3.3540, 3.3550, 3.3560", \
            "3.3600, 3.3610, 3.3620, 3.3630, 3.3640, 3.3650, 3.3660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.4000, 3.4010, 3.4020, 3.4030, 3.4040, 3.4050, 3.4060", \
            "3.4100, 3.4110, 3.4120, 3.4130, 3.4140, 3.4150, 3.4160", \
            "3.4200, 3.4210, 3.4220, 3.4230, 3.4240, 3.4250, 3.4260", \
            "3.4300, 3.4310, 3.4320, 3.4330, 3.4340, 3.4350, 3.4360", \
            "3.4400, 3.4410, 3.4420, 3.4430, 3.4440, 3.4450, 3.4460", \
            "3.4500, 3.4510, 3.4520, 3.4530, 3.4540, 3.4550, 3.4560", \
            "3.4600, 3.4610, 3.4620, 3.4630, 3.4640, 3.4650, 3.4660" \
          );
        }
      }
      timing () {
        related_pin : "D2";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.5000, 3.5010, 3.5020, 3.5030, 3.5040, 3.5050, 3.5060", \
            "3.5100, 3.5110, 3.5120, 3.5130, 3.5140, 3.5150, 3.5160", \
            "3.5200, 3.5210, 3.5220, 3.5230, 3.5240, 3.5250, 3.5260", \
            "3.5300, 3.5310, 3.5320, 3.5330, 3.5340, 3.5350, 3.5360", \
            "3.5400, 3.5410, 3.5420, 3.5430, 3.5440, 3.5450, 3.5460", \
            "3.5500, 3.5510, 3.5520, 3.5530, 3.5540, 3.5550, 3.5560", \
            "3.5600, 3.5610, 3.5620, 3.5630, 3.5640, 3.5650, 3.5660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.6000, 3.6010, 3.6020, 3.6030, 3.6040, 3.6050, 3.6060", \
            "3.6100, 3.6110, 3.6120, 3.6130, 3.6140, 3.6150, 3.6160", \
            "3.6200, 3.6210, 3.6220, 3.6230, 3.6240, 3.6250, 3.6260", \
            "3.6300, 3.6310, 3.6320, 3.6330, 3.6340, 3.6350, 3.6360", \
            "3.6400, 3.6410, 3.6420, 3.6430, 3.6440, 3.6450, 3.6460", \
            "3.6500, 3.6510, 3.6520, 3.6530, 3.6540, 3.6550, 3.6560", \
            "3.6600, 3.6610, 3.6620, 3.6630, 3.6640, 3.6650, 3.6660" \
          );
        }
      }
      timing () {
        related_pin : "D3";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.7000, 3.7010, 3.7020, 3.7030, 3.7040, 3.7050, 3.7060", \
            "3.7100, 3.7110, 3.7120, 3.7130, 3.7140, 3.7150, 3.7160", \
            "3.7200, 3.7210, 3.7220, 3.7230, 3.7240, 3.7250, 3.7260", \
            "3.7300, 3.7310, 3.7320, 3.7330, 3.7340, 3.7350, 3.7360", \
            "3.7400, 3.7410, 3.7420, 3.7430, 3.7440, 3.7450, 3.7460", \
            "3.7500, 3.7510, 3.7520, 3.7530, 3.7540, 3.7550, 3.7560", \
            "3.7600, 3.7610, 3.7620, 3.7630, 3.7640, 3.7650, 3.7660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.8000, 3.8010, 3.8020, 3.8030, 3.8040, 3.8050, 3.8060", \
            "3.8100, 3.8110, 3.8120, 3.8130, 3.8140, 3.8150, 3.8160", \
            "3.8200, 3.8210, 3.8220, 3.8230, 3.8240, 3.8250, 3.8260", \
            "3.8300, 3.8310, 3.8320, 3.8330, 3.8340, 3.8350, 3.8360", \
            "3.8400, 3.8410, 3.8420, 3.8430, 3.8440, 3.8450, 3.8460", \
            "3.8500, 3.8510, 3.8520, 3.8530, 3.8540, 3.8550, 3.8560", \
            "3.8600, 3.8610, 3.8620, 3.8630, 3.8640, 3.8650, 3.8660" \
          );
        }
      }
      timing () {
        related_pin : "S0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!D0&D1&!S1";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "3.9000, 3.9010, 3.9020, 3.9030, 3.9040, 3.9050, 3.9060", \
            "3.9100, 3.9110, 3.9120, 3.9130, 3.9140, 3.9150, 3.9160", \
            "3.9200, 3.9210, 3.9220, 3.9230, 3.9240, 3.9250, 3.9260", \
            "3.9300, 3.9310, 3.9320, 3.9330, 3.9340, 3.9350, 3.9360", \
            "3.9400, 3.9410, 3.9420, 3.9430, 3.9440, 3.9450, 3.9460", \
            "3.9500, 3.9510, 3.9520, 3.9530, 3.9540, 3.9550, 3.9560", \
            "3.9600, 3.9610, 3.9620, 3.9630, 3.9640, 3.9650, 3.9660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "4.0000, 4.0010, 4.0020, 4.0030, 4.0040, 4.0050, 4.0060", \
            "4.0100, 4.0110, 4.0120, 4.0130, 4.0140, 4.0150, 4.0160", \
            "4.0200, 4.0210, 4.0220, 4.0230, 4.0240, 4.0250, 4.0260", \
            "4.0300, 4.0310, 4.0320, 4.0330, 4.0340, 4.0350, 4.0360", \
            "4.0400, 4.0410, 4.0420, 4.0430, 4.0440, 4.0450, 4.0460", \
            "4.0500, 4.0510, 4.0520, 4.0530, 4.0540, 4.0550, 4.0560", \
            "4.0600, 4.0610, 4.0620, 4.0630, 4.0640, 4.0650, 4.0660" \
          );
        }
      }
      timing () {
        related_pin : "S0";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "4.1000, 4.1010, 4.1020, 4.1030, 4.1040, 4.1050, 4.1060", \
            "4.1100, 4.1110, 4.1120, 4.1130, 4.1140, 4.1150, 4.1160", \
            "4.1200, 4.1210, 4.1220, 4.1230, 4.1240, 4.1250, 4.1260", \
            "4.1300, 4.1310, 4.1320, 4.1330, 4.1340, 4.1350, 4.1360", \
            "4.1400, 4.1410, 4.1420, 4.1430, 4.1440, 4.1450, 4.1460", \
            "4.1500, 4.1510, 4.1520, 4.1530, 4.1540, 4.1550, 4.1560", \
            "4.1600, 4.1610, 4.1620, 4.1630, 4.1640, 4.1650, 4.1660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "4.2000, 4.2010, 4.2020, 4.2030, 4.2040, 4.2050, 4.2060", \
            "4.2100, 4.2110, 4.2120, 4.2130, 4.2140, 4.2150, 4.2160", \
            "4.2200, 4.2210, 4.2220, 4.2230, 4.2240, 4.2250, 4.2260", \
            "4.2300, 4.2310, 4.2320, 4.2330, 4.2340, 4.2350, 4.2360", \
            "4.2400, 4.2410, 4.2420, 4.2430, 4.2440, 4.2450, 4.2460", \
            "4.2500, 4.2510, 4.2520, 4.2530, 4.2540, 4.2550, 4.2560", \
            "4.2600, 4.2610, 4.2620, 4.2630, 4.2640, 4.2650, 4.2660" \
          );
        }
      }
      timing () {
        related_pin : "S1";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "4.3000, 4.3010, 4.3020, 4.3030, 4.3040, 4.3050, 4.3060", \
            "4.3100, 4.3110, 4.3120, 4.3130, 4.3140, 4.3150, 4.3160", \
            "4.3200, 4.3210, 4.3220, 4.3230, 4.3240, 4.3250, 4.3260", \
            "4.3300, 4.3310, 4.3320, 4.3330, 4.3340, 4.3350, 4.3360", \
            "4.3400, 4.3410, 4.3420, 4.3430, 4.3440, 4.3450, 4.3460", \
            "4.3500, 4.3510, 4.3520, 4.3530, 4.3540, 4.3550, 4.3560", \
            "4.3600, 4.3610, 4.3620, 4.3630, 4.3640, 4.3650, 4.3660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "4.4000, 4.4010, 4.4020, 4.4030, 4.4040, 4.4050, 4.4060", \
            "4.4100, 4.4110, 4.4120, 4.4130, 4.4140, 4.4150, 4.4160", \
            "4.4200, 4.4210, 4.4220, 4.4230, 4.4240, 4.4250, 4.4260", \
            "4.4300, 4.4310, 4.4320, 4.4330, 4.4340, 4.4350, 4.4360", \
            "4.4400, 4.4410, 4.4420, 4.4430, 4.4440, 4.4450, 4.4460", \
            "4.4500, 4.4510, 4.4520, 4.4530, 4.4540, 4.4550, 4.4560", \
            "4.4600, 4.4610, 4.4620, 4.4630, 4.4640, 4.4650, 4.4660" \
          );
        }
      }
    }
  }
  cell (mu_mystery_1) {
    area : 9.6768;
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (S) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Y) {
      direction : "output";
      function : "A^S";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "S";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3000, 0.3010, 0.3020, 0.3030, 0.3040, 0.3050, 0.3060", \
            "0.3100, 0.3110, 0.3120, 0.3130, 0.3140, 0.3150, 0.3160", \
            "0.3200, 0.3210, 0.3220, 0.3230, 0.3240, 0.3250, 0.3260", \
            "0.3300, 0.3310, 0.3320, 0.3330, 0.3340, 0.3350, 0.3360", \
            "0.3400, 0.3410, 0.3420, 0.3430, 0.3440, 0.3450, 0.3460", \
            "0.3500, 0.3510, 0.3520, 0.3530, 0.3540, 0.3550, 0.3560", \
            "0.3600, 0.3610, 0.3620, 0.3630, 0.3640, 0.3650, 0.3660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.4000, 0.4010, 0.4020, 0.4030, 0.4040, 0.4050, 0.4060", \
            "0.4100, 0.4110, 0.4120, 0.4130, 0.4140, 0.4150, 0.4160", \
            "0.4200, 0.4210, 0.4220, 0.4230, 0.4240, 0.4250, 0.4260", \
            "0.4300, 0.4310, 0.4320, 0.4330, 0.4340, 0.4350, 0.4360", \
            "0.4400, 0.4410, 0.4420, 0.4430, 0.4440, 0.4450, 0.4460", \
            "0.4500, 0.4510, 0.4520, 0.4530, 0.4540, 0.4550, 0.4560", \
            "0.4600, 0.4610, 0.4620, 0.4630, 0.4640, 0.4650, 0.4660" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        when : "!(S)";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5000, 0.5010, 0.5020, 0.5030, 0.5040, 0.5050, 0.5060", \
            "0.5100, 0.5110, 0.5120, 0.5130, 0.5140, 0.5150, 0.5160", \
            "0.5200, 0.5210, 0.5220, 0.5230, 0.5240, 0.5250, 0.5260", \
            "0.5300, 0.5310, 0.5320, 0.5330, 0.5340, 0.5350, 0.5360", \
            "0.5400, 0.5410, 0.5420, 0.5430, 0.5440, 0.5450, 0.5460", \
            "0.5500, 0.5510, 0.5520, 0.5530, 0.5540, 0.5550, 0.5560", \
            "0.5600, 0.5610, 0.5620, 0.5630, 0.5640, 0.5650, 0.5660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6000, 0.6010, 0.6020, 0.6030, 0.6040, 0.6050, 0.6060", \
            "0.6100, 0.6110, 0.6120, 0.6130, 0.6140, 0.6150, 0.6160", \
            "0.6200, 0.6210, 0.6220, 0.6230, 0.6240, 0.6250, 0.6260", \
            "0.6300, 0.6310, 0.6320, 0.6330, 0.6340, 0.6350, 0.6360", \
            "0.6400, 0.6410, 0.6420, 0.6430, 0.6440, 0.6450, 0.6460", \
            "0.6500, 0.6510, 0.6520, 0.6530, 0.6540, 0.6550, 0.6560", \
            "0.6600, 0.6610, 0.6620, 0.6630, 0.6640, 0.6650, 0.6660" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.7000, 0.7010, 0.7020, 0.7030, 0.7040, 0.7050, 0.7060", \
            "0.7100, 0.7110, 0.7120, 0.7130, 0.7140, 0.7150, 0.7160", \
            "0.7200, 0.7210, 0.7220, 0.7230, 0.7240, 0.7250, 0.7260", \
            "0.7300, 0.7310, 0.7320, 0.7330, 0.7340, 0.7350, 0.7360", \
            "0.7400, 0.7410, 0.7420, 0.7430, 0.7440, 0.7450, 0.7460", \
            "0.7500, 0.7510, 0.7520, 0.7530, 0.7540, 0.7550, 0.7560", \
            "0.7600, 0.7610, 0.7620, 0.7630, 0.7640, 0.7650, 0.7660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.8000, 0.8010, 0.8020, 0.8030, 0.8040, 0.8050, 0.8060", \
            "0.8100, 0.8110, 0.8120, 0.8130, 0.8140, 0.8150, 0.8160", \
            "0.8200, 0.8210, 0.8220, 0.8230, 0.8240, 0.8250, 0.8260", \
            "0.8300, 0.8310, 0.8320, 0.8330, 0.8340, 0.8350, 0.8360", \
            "0.8400, 0.8410, 0.8420, 0.8430, 0.8440, 0.8450, 0.8460", \
            "0.8500, 0.8510, 0.8520, 0.8530, 0.8540, 0.8550, 0.8560", \
            "0.8600, 0.8610, 0.8620, 0.8630, 0.8640, 0.8650, 0.8660" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          values ( \
            "0.9000, 0.9010, 0.9020, 0.9030, 0.9040, 0.9050, 0.9060", \
            "0.9100, 0.9110, 0.9120, 0.9130, 0.9140, 0.9150, 0.9160", \
            "0.9200, 0.9210, 0.9220, 0.9230, 0.9240, 0.9250, 0.9260", \
            "0.9300, 0.9310, 0.9320, 0.9330, 0.9340, 0.9350, 0.9360", \
            "0.9400, 0.9410, 0.9420, 0.9430, 0.9440, 0.9450, 0.9460", \
            "0.9500, 0.9510, 0.9520, 0.9530, 0.9540, 0.9550, 0.9560", \
            "0.9600, 0.9610, 0.9620, 0.9630, 0.9640, 0.9650, 0.9660" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          values ( \
            "1.0000, 1.0010, 1.0020, 1.0030, 1.0040, 1.0050, 1.0060", \
            "1.0100, 1.0110, 1.0120, 1.0130, 1.0140, 1.0150, 1.0160", \
            "1.0200, 1.0210, 1.0220, 1.0230, 1.0240, 1.0250, 1.0260", \
            "1.0300, 1.0310, 1.0320, 1.0330, 1.0340, 1.0350, 1.0360", \
            "1.0400, 1.0410, 1.0420, 1.0430, 1.0440, 1.0450, 1.0460", \
            "1.0500, 1.0510, 1.0520, 1.0530, 1.0540, 1.0550, 1.0560", \
            "1.0600, 1.0610, 1.0620, 1.0630, 1.0640, 1.0650, 1.0660" \
          );
        }
      }
    }
  }
}
