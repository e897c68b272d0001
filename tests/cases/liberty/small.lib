/* small library for the reader's tests */
library (small) {
  time_unit : "1ns" ;
  leakage_power_unit : "1nW" ;
  input_threshold_pct_rise : 55.0 ;
  operating_conditions (tt) {
    voltage : 1.2 ;
    temperature : 27 ;
  }
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1, 1.0") ;
    index_2 ("0.01, 0.02, 0.04") ;
  }
  cell (inv) {
    area : 30.24 ;
    leakage_power () {
      when : "!A" ;
      value : 17414.0 ;
    }
    leakage_power () {
      when : "A" ;
      value : 17748.0 ;
    }
    pin (A) {
      direction : input ;
      capacitance : 0.009 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_2x3) {
          values ( \
            "1.0, 2.0, 4.0", \
            "3.0, 4.0, 6.0" \
          ) ;
        }
        cell_fall (delay_2x3) {
          values ( \
            "0.5, 0.6, 0.8", \
            "0.9, 1.0, 1.2" \
          ) ;
        }
      }
    }
  }
}
