/* Test input written for tests/test_mapping_bench.py, not a characterised library.
   Its tables are made up with plausible sky130 magnitudes, so that Yosys and ABC have five cell
   classes to map to. ABC fits each arc between the first and the last but one load point, so
   every table has three loads. */
library (mapping_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (tt_025C_1v80) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VNB, 0);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 0.3");
    index_2 ("0.001, 0.005, 0.02");
  }

  cell (inv_x1) {
    area : 1.25;
    cell_leakage_power : 0.01;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!A";
      max_capacitance : 0.05;
      timing () {
        related_pin : A;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0265, 0.0445, 0.112", \
                  "0.0445, 0.0625, 0.13", \
                  "0.0845, 0.1025, 0.17");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.022, 0.058, 0.193", \
                  "0.031, 0.067, 0.202", \
                  "0.051, 0.087, 0.222");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.02, 0.032, 0.077", \
                  "0.038, 0.05, 0.095", \
                  "0.078, 0.09, 0.135");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.016, 0.04, 0.13", \
                  "0.025, 0.049, 0.139", \
                  "0.045, 0.069, 0.159");
        }
      }
    }
  }

  cell (nand2_x1) {
    area : 1.88;
    cell_leakage_power : 0.01;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!(A&B)";
      max_capacitance : 0.05;
      timing () {
        related_pin : A;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0315, 0.0495, 0.117", \
                  "0.0495, 0.0675, 0.135", \
                  "0.0895, 0.1075, 0.175");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.025, 0.061, 0.196", \
                  "0.034, 0.07, 0.205", \
                  "0.054, 0.09, 0.225");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.036, 0.052, 0.112", \
                  "0.054, 0.07, 0.13", \
                  "0.094, 0.11, 0.17");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.027, 0.059, 0.179", \
                  "0.036, 0.068, 0.188", \
                  "0.056, 0.088, 0.208");
        }
      }
      timing () {
        related_pin : B;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0345, 0.0525, 0.12", \
                  "0.0525, 0.0705, 0.138", \
                  "0.0925, 0.1105, 0.178");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0268, 0.0628, 0.1978", \
                  "0.0358, 0.0718, 0.2068", \
                  "0.0558, 0.0918, 0.2268");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.039, 0.055, 0.115", \
                  "0.057, 0.073, 0.133", \
                  "0.097, 0.113, 0.173");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0288, 0.0608, 0.1808", \
                  "0.0378, 0.0698, 0.1898", \
                  "0.0578, 0.0898, 0.2098");
        }
      }
    }
  }

  cell (nor2_x1) {
    area : 1.88;
    cell_leakage_power : 0.01;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0024;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0025;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!(A|B)";
      max_capacitance : 0.05;
      timing () {
        related_pin : A;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.05, 0.082, 0.202", \
                  "0.068, 0.1, 0.22", \
                  "0.108, 0.14, 0.26");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.041, 0.105, 0.345", \
                  "0.05, 0.114, 0.354", \
                  "0.07, 0.134, 0.374");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.025, 0.037, 0.082", \
                  "0.043, 0.055, 0.1", \
                  "0.083, 0.095, 0.14");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.019, 0.043, 0.133", \
                  "0.028, 0.052, 0.142", \
                  "0.048, 0.072, 0.162");
        }
      }
      timing () {
        related_pin : B;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.054, 0.086, 0.206", \
                  "0.072, 0.104, 0.224", \
                  "0.112, 0.144, 0.264");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0434, 0.1074, 0.3474", \
                  "0.0524, 0.1164, 0.3564", \
                  "0.0724, 0.1364, 0.3764");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.027, 0.039, 0.084", \
                  "0.045, 0.057, 0.102", \
                  "0.085, 0.097, 0.142");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0202, 0.0442, 0.1342", \
                  "0.0292, 0.0532, 0.1432", \
                  "0.0492, 0.0732, 0.1632");
        }
      }
    }
  }

  cell (aoi21_x1) {
    area : 2.50;
    cell_leakage_power : 0.01;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0024;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0025;
    }
    pin (B) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0026;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "!((A1&A2)|B)";
      max_capacitance : 0.05;
      timing () {
        related_pin : A1;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.055, 0.087, 0.207", \
                  "0.073, 0.105, 0.225", \
                  "0.113, 0.145, 0.265");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.044, 0.108, 0.348", \
                  "0.053, 0.117, 0.357", \
                  "0.073, 0.137, 0.377");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.041, 0.057, 0.117", \
                  "0.059, 0.075, 0.135", \
                  "0.099, 0.115, 0.175");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.03, 0.062, 0.182", \
                  "0.039, 0.071, 0.191", \
                  "0.059, 0.091, 0.211");
        }
      }
      timing () {
        related_pin : A2;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.058, 0.09, 0.21", \
                  "0.076, 0.108, 0.228", \
                  "0.116, 0.148, 0.268");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0458, 0.1098, 0.3498", \
                  "0.0548, 0.1188, 0.3588", \
                  "0.0748, 0.1388, 0.3788");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.044, 0.06, 0.12", \
                  "0.062, 0.078, 0.138", \
                  "0.102, 0.118, 0.178");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0318, 0.0638, 0.1838", \
                  "0.0408, 0.0728, 0.1928", \
                  "0.0608, 0.0928, 0.2128");
        }
      }
      timing () {
        related_pin : B;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.048, 0.08, 0.2", \
                  "0.066, 0.098, 0.218", \
                  "0.106, 0.138, 0.258");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0398, 0.1038, 0.3438", \
                  "0.0488, 0.1128, 0.3528", \
                  "0.0688, 0.1328, 0.3728");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.03, 0.042, 0.087", \
                  "0.048, 0.06, 0.105", \
                  "0.088, 0.1, 0.145");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.022, 0.046, 0.136", \
                  "0.031, 0.055, 0.145", \
                  "0.051, 0.075, 0.165");
        }
      }
    }
  }

  cell (mux2_x1) {
    area : 3.75;
    cell_leakage_power : 0.01;
    pg_pin (VPWR) {
      voltage_name : VPWR;
      pg_type : primary_power;
    }
    pg_pin (VGND) {
      voltage_name : VGND;
      pg_type : primary_ground;
    }
    pg_pin (VPB) {
      voltage_name : VPB;
      pg_type : nwell;
    }
    pg_pin (VNB) {
      voltage_name : VNB;
      pg_type : pwell;
    }
    pin (A0) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0022;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0022;
    }
    pin (S) {
      direction : input;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      capacitance : 0.0035;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 0.05;
      timing () {
        related_pin : A0;
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.076, 0.092, 0.152", \
                  "0.094, 0.11, 0.17", \
                  "0.134, 0.15, 0.21");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.051, 0.083, 0.203", \
                  "0.06, 0.092, 0.212", \
                  "0.08, 0.112, 0.232");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0805, 0.0945, 0.147", \
                  "0.0985, 0.1125, 0.165", \
                  "0.1385, 0.1525, 0.205");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.053, 0.081, 0.186", \
                  "0.062, 0.09, 0.195", \
                  "0.082, 0.11, 0.215");
        }
      }
      timing () {
        related_pin : A1;
        timing_type : combinational;
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.076, 0.092, 0.152", \
                  "0.094, 0.11, 0.17", \
                  "0.134, 0.15, 0.21");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.051, 0.083, 0.203", \
                  "0.06, 0.092, 0.212", \
                  "0.08, 0.112, 0.232");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0805, 0.0945, 0.147", \
                  "0.0985, 0.1125, 0.165", \
                  "0.1385, 0.1525, 0.205");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.053, 0.081, 0.186", \
                  "0.062, 0.09, 0.195", \
                  "0.082, 0.11, 0.215");
        }
      }
      timing () {
        related_pin : S;
        timing_type : combinational;
        timing_sense : non_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.091, 0.107, 0.167", \
                  "0.109, 0.125, 0.185", \
                  "0.149, 0.165, 0.225");
        }
        rise_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.06, 0.092, 0.212", \
                  "0.069, 0.101, 0.221", \
                  "0.089, 0.121, 0.241");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.0955, 0.1095, 0.162", \
                  "0.1135, 0.1275, 0.18", \
                  "0.1535, 0.1675, 0.22");
        }
        fall_transition (delay_3x3) {
          index_1 ("0.01, 0.1, 0.3");
          index_2 ("0.001, 0.005, 0.02");
          values ("0.062, 0.09, 0.195", \
                  "0.071, 0.099, 0.204", \
                  "0.091, 0.119, 0.224");
        }
      }
    }
  }
}
