/* Small library for the libdiff tests */
library (libdiff_old) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (energy_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (hidden_3) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1, 1");
  }
  cell (inv_x1) {
    area : 2.5;
    cell_leakage_power : 2.0;
    leakage_power () {
      when : "!A";
      value : 3.1;
    }
    leakage_power () {
      when : "A";
      value : 1.0;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0020;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0019;
      internal_power () {
        related_pg_pin : VPWR;
        rise_power (hidden_3) {
          values ("0.0040, 0.0052, 0.0200");
        }
        fall_power (hidden_3) {
          values ("0.0110, 0.0098, 0.0125");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : A;
        timing_type : combinational;
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.010, 0.020, 0.110", \
                  "0.030, 0.045, 0.150", \
                  "0.200, 0.240, 0.500");
        }
        rise_transition (delay_3x3) {
          values ("0.012, 0.031, 0.210", \
                  "0.025, 0.044, 0.226", \
                  "0.180, 0.205, 0.420");
        }
        cell_fall (delay_3x3) {
          values ("0.009, 0.018, 0.101", \
                  "0.027, 0.041, 0.139", \
                  "0.190, 0.228, 0.470");
        }
        fall_transition (delay_3x3) {
          values ("0.008, 0.027, 0.190", \
                  "0.022, 0.040, 0.205", \
                  "0.170, 0.196, 0.800");
        }
      }
      internal_power () {
        related_pin : A;
        related_pg_pin : VPWR;
        rise_power (energy_3x3) {
          values ("0.0300, 0.0310, 0.0335", \
                  "0.0280, 0.0295, 0.0330", \
                  "0.0410, 0.0420, 0.0460");
        }
        fall_power (energy_3x3) {
          values ("0.0030, 0.0041, 0.0062", \
                  "0.0036, 0.0044, 0.0069", \
                  "0.0075, 0.0081, 0.0093");
        }
      }
    }
  }
}
