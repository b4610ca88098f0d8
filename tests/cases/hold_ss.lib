library (hold_case) {
  nom_temperature : 125;
  nom_voltage : 1.08;
  cell (twg_rdff_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.1, 0.1, 0.1, 0.1", \
            "0.2, 0.2, 0.2, 0.2", \
            "0.3, 0.3, 0.3, 0.3", \
            "0.4, 0.4, 0.4, 0.4" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.01, -0.02, -0.03, -0.04", \
            "-0.2, -0.136, -0.09, -0.08", \
            "-0.05, -0.06, -0.07, -0.08", \
            "-0.09, -0.1, -0.11, -0.12" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5", \
            "0.5, 0.5, 0.5, 0.5" \
          );
        }
      }
    }
  }
}
