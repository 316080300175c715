/* ep_dice_lat_1 with 4 x 4 constraint tables, for tests/test_verilog_model.py */
library (epiguard_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  cell (ep_dice_lat_1) {
    area : 41.7312;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "D";
        timing_type : combinational;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.15, 0.25", \
            "0.17, 0.27" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.16, 0.26", \
            "0.18, 0.28" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.12, 0.22", \
            "0.14, 0.23" \
          );
        }
        cell_fall (DELAY_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.13, 0.24", \
            "0.15, 0.25" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0027;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.100, 0.300, 0.500, 0.700", \
            "0.250, 0.450, 0.650, 0.850", \
            "0.400, 0.600, 0.800, 1.000", \
            "0.550, 0.750, 0.950, 1.150" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.080, 0.060, 0.040, 0.020", \
            "0.300, 0.280, 0.260, 0.240", \
            "0.500, 0.480, 0.460, 0.440", \
            "0.700, 0.680, 0.660, 0.640" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.090, -0.250, -0.400, -0.550", \
            "-0.300, -0.450, -0.600, -0.750", \
            "-0.500, -0.650, -0.800, -0.950", \
            "-0.700, -0.850, -1.000, -1.150" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.050, -0.040, -0.030, -0.020", \
            "-0.250, -0.240, -0.230, -0.220", \
            "-0.450, -0.440, -0.430, -0.420", \
            "-0.650, -0.640, -0.630, -0.620" \
          );
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.0064;
      timing () {
        related_pin : "GATE";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.120, 0.480, 1.000, 2.000" \
          );
        }
      }
    }
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
  }
}
