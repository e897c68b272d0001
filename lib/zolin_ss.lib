/* zolin_ss.lib, written by zolin/characterise.py (make liberty) at commit 949e00e
   from extracted netlists, ss, 1.08 V, 125 C.
   Delays run from V_TH 0.4585 V at the input to V_TH at the output.
   Output slews run between 0.2026 V and 0.6387 V, 20 % and 80 % of the CSL swing
   0.0572 V to 0.7841 V.
   Inputs are straight ramps from 0.0800 V to 0.7776 V; an
   input threshold is a share of that span, an output threshold a share of VDD.
   Leakage power is the cell's own static supply current times VDD. */
library (zolin_ss) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.08 ;
  nom_temperature : 125 ;
  operating_conditions (ss) {
    process : 1 ;
    voltage : 1.08 ;
    temperature : 125 ;
  }
  default_operating_conditions : ss ;
  voltage_map (VDD, 1.08) ;
  voltage_map (VSS, 0) ;
  input_threshold_pct_rise : 54.260 ;
  input_threshold_pct_fall : 54.260 ;
  output_threshold_pct_rise : 42.455 ;
  output_threshold_pct_fall : 42.455 ;
  slew_lower_threshold_pct_rise : 18.758 ;
  slew_lower_threshold_pct_fall : 18.758 ;
  slew_upper_threshold_pct_rise : 59.141 ;
  slew_upper_threshold_pct_fall : 59.141 ;
  slew_derate_from_library : 1 ;
  default_cell_leakage_power : 0 ;
  default_fanout_load : 1 ;
  default_inout_pin_cap : 0 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  default_leakage_power_density : 0 ;
  default_max_transition : 8 ;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.05, 0.2, 0.5, 1.2, 3, 8") ;
    index_2 ("0.002, 0.006, 0.015, 0.035, 0.08") ;
  }
  output_voltage (csl_inv_x1_Y) {
    vol : 0.0572 ;
    voh : 0.7841 ;
    vomin : 0 ;
    vomax : 1.08 ;
  }
  output_voltage (csl_buf_x2_Y) {
    vol : 0.0564 ;
    voh : 0.7844 ;
    vomin : 0 ;
    vomax : 1.08 ;
  }
  cell (csl_inv_x1) {
    area : 30.2400 ;
    cell_leakage_power : 7332.2226 ;
    leakage_power () {
      when : "!A" ;
      value : 7267.7412 ;
    }
    leakage_power () {
      when : "A" ;
      value : 7396.7040 ;
    }
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.069040 ;
    }
    pin (VBC) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.003292 ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.008418 ;
      rise_capacitance : 0.008418 ;
      fall_capacitance : 0.008418 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "!A" ;
      output_voltage : csl_inv_x1_Y ;
      max_capacitance : 0.08 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          values ( \
                "0.65249, 0.92531, 1.50226, 2.75123, 5.53890", \
                "0.58734, 0.85257, 1.43370, 2.69369, 5.49089", \
                "0.59238, 0.83576, 1.38868, 2.62966, 5.41924", \
                "0.65721, 0.90739, 1.43442, 2.60859, 5.33560", \
                "0.76399, 1.07076, 1.66321, 2.82138, 5.38867", \
                "0.84278, 1.24969, 2.02806, 3.44466, 6.11286" \
          ) ;
        }
        rise_transition (delay_5x5) {
          values ( \
                "0.56856, 0.89936, 1.64214, 3.29174, 7.00188", \
                "0.56885, 0.89941, 1.64214, 3.29173, 7.00185", \
                "0.62351, 0.92636, 1.64687, 3.29170, 7.00180", \
                "0.85260, 1.11369, 1.75045, 3.31792, 7.00169", \
                "1.51338, 1.75751, 2.31368, 3.65369, 7.09408", \
                "3.48829, 3.64325, 4.15331, 5.37460, 8.24199" \
          ) ;
        }
        cell_fall (delay_5x5) {
          values ( \
                "0.15979, 0.21103, 0.32324, 0.56939, 1.12157", \
                "0.23823, 0.28555, 0.39468, 0.63914, 1.19043", \
                "0.33277, 0.41413, 0.55029, 0.78673, 1.33194", \
                "0.42264, 0.55307, 0.77935, 1.13189, 1.68269", \
                "0.50593, 0.69315, 1.04064, 1.62014, 2.51137", \
                "0.57987, 0.82263, 1.30189, 2.17316, 3.64233" \
          ) ;
        }
        fall_transition (delay_5x5) {
          values ( \
                "0.17323, 0.25448, 0.43949, 0.85408, 1.79010", \
                "0.19231, 0.26038, 0.43842, 0.85393, 1.79009", \
                "0.35799, 0.39756, 0.51464, 0.86695, 1.79006", \
                "0.71874, 0.78666, 0.90388, 1.12432, 1.85823", \
                "1.59397, 1.69890, 1.87609, 2.15985, 2.63579", \
                "3.86894, 4.04588, 4.34443, 4.80521, 5.51289" \
          ) ;
        }
      }
    }
  }
  cell (csl_buf_x2) {
    area : 90.7200 ;
    cell_leakage_power : 21996.3600 ;
    leakage_power () {
      when : "!A" ;
      value : 22061.2680 ;
    }
    leakage_power () {
      when : "A" ;
      value : 21931.4520 ;
    }
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.195606 ;
    }
    pin (VBC) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.008713 ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.008419 ;
      rise_capacitance : 0.008419 ;
      fall_capacitance : 0.008419 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "A" ;
      output_voltage : csl_buf_x2_Y ;
      max_capacitance : 0.08 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          values ( \
                "0.94565, 1.07422, 1.36345, 2.00144, 3.41508", \
                "1.01559, 1.14360, 1.43135, 2.06715, 3.47939", \
                "1.16142, 1.28589, 1.56593, 2.18991, 3.59163", \
                "1.45621, 1.57081, 1.83082, 2.42320, 3.78781", \
                "1.87508, 1.98768, 2.23104, 2.77915, 4.07136", \
                "2.37796, 2.51088, 2.78105, 3.31750, 4.50614" \
          ) ;
        }
        rise_transition (delay_5x5) {
          values ( \
                "0.53552, 0.69140, 1.05287, 1.87067, 3.72050", \
                "0.53560, 0.69153, 1.05298, 1.87070, 3.72049", \
                "0.53695, 0.69278, 1.05384, 1.87089, 3.72050", \
                "0.57519, 0.72056, 1.06763, 1.87381, 3.72056", \
                "0.74936, 0.87050, 1.17287, 1.92231, 3.72949", \
                "1.28740, 1.38478, 1.61948, 2.22936, 3.86157" \
          ) ;
        }
        cell_fall (delay_5x5) {
          values ( \
                "1.66635, 1.73857, 1.87996, 2.13505, 2.58018", \
                "1.59352, 1.66567, 1.80697, 2.06201, 2.50715", \
                "1.57334, 1.64532, 1.78641, 2.04126, 2.48631", \
                "1.66250, 1.73458, 1.87568, 2.13080, 2.57652", \
                "1.94142, 2.01869, 2.17135, 2.44803, 2.92518", \
                "2.38774, 2.47981, 2.66627, 3.01439, 3.62583" \
          ) ;
        }
        fall_transition (delay_5x5) {
          values ( \
                "0.73322, 0.78814, 0.90083, 1.12338, 1.57198", \
                "0.73347, 0.78836, 0.90106, 1.12358, 1.57209", \
                "0.73461, 0.78958, 0.90225, 1.12456, 1.57276", \
                "0.76290, 0.81613, 0.92547, 1.14242, 1.58430", \
                "0.94655, 0.99825, 1.10322, 1.30972, 1.72877", \
                "1.52003, 1.58219, 1.70706, 1.94727, 2.41407" \
          ) ;
        }
      }
    }
  }
  cell (csl_bias_ref) {
    area : 1013.0400 ;
    dont_use : true ;
    cell_leakage_power : 64146.3840 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.542051 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.212391 ;
    }
  }
  cell (csl_tap) {
    area : 30.2400 ;
    dont_use : true ;
    cell_leakage_power : 0.0456 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.041790 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.065357 ;
    }
  }
  cell (csl_fill_1) {
    area : 3.0240 ;
    dont_use : true ;
    cell_leakage_power : 0.0000 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.000152 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.000142 ;
    }
  }
  cell (csl_fill_2) {
    area : 6.0480 ;
    dont_use : true ;
    cell_leakage_power : 0.0000 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.000284 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.000264 ;
    }
  }
  cell (csl_fill_4) {
    area : 12.0960 ;
    dont_use : true ;
    cell_leakage_power : 0.0042 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.041065 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.000564 ;
    }
  }
  cell (csl_fill_8) {
    area : 24.1920 ;
    dont_use : true ;
    cell_leakage_power : 0.0288 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (VBP) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.060285 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.034700 ;
    }
  }
}
