/* zolin_tt.lib, written by zolin/characterise.py (make liberty) at commit 949e00e
   from extracted netlists, tt, 1.2 V, 27 C.
   Delays run from V_TH 0.5134 V at the input to V_TH at the output.
   Output slews run between 0.2245 V and 0.7084 V, 20 % and 80 % of the CSL swing
   0.0632 V to 0.8697 V.
   Inputs are straight ramps from 0.0800 V to 0.8640 V; an
   input threshold is a share of that span, an output threshold a share of VDD.
   Leakage power is the cell's own static supply current times VDD. */
library (zolin_tt) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.2 ;
  nom_temperature : 27 ;
  operating_conditions (tt) {
    process : 1 ;
    voltage : 1.2 ;
    temperature : 27 ;
  }
  default_operating_conditions : tt ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VSS, 0) ;
  input_threshold_pct_rise : 55.285 ;
  input_threshold_pct_fall : 55.285 ;
  output_threshold_pct_rise : 42.786 ;
  output_threshold_pct_fall : 42.786 ;
  slew_lower_threshold_pct_rise : 18.707 ;
  slew_lower_threshold_pct_fall : 18.707 ;
  slew_upper_threshold_pct_rise : 59.033 ;
  slew_upper_threshold_pct_fall : 59.033 ;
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
    vol : 0.0632 ;
    voh : 0.8697 ;
    vomin : 0 ;
    vomax : 1.2 ;
  }
  output_voltage (csl_buf_x2_Y) {
    vol : 0.0625 ;
    voh : 0.8697 ;
    vomin : 0 ;
    vomax : 1.2 ;
  }
  cell (csl_inv_x1) {
    area : 30.2400 ;
    cell_leakage_power : 17580.6600 ;
    leakage_power () {
      when : "!A" ;
      value : 17414.0400 ;
    }
    leakage_power () {
      when : "A" ;
      value : 17747.2800 ;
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
      capacitance : 0.077848 ;
    }
    pin (VBC) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.003500 ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.008975 ;
      rise_capacitance : 0.008975 ;
      fall_capacitance : 0.008975 ;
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
                "0.33393, 0.47715, 0.78056, 1.43090, 2.87570", \
                "0.31193, 0.44240, 0.73736, 1.38720, 2.83545", \
                "0.33502, 0.46098, 0.73804, 1.36117, 2.78963", \
                "0.38532, 0.53123, 0.81842, 1.41038, 2.77688", \
                "0.43558, 0.62556, 0.98623, 1.65006, 2.96680", \
                "0.43214, 0.67557, 1.16028, 2.04207, 3.62660" \
          ) ;
        }
        rise_transition (delay_5x5) {
          values ( \
                "0.29785, 0.46747, 0.84802, 1.69303, 3.59380", \
                "0.30929, 0.47199, 0.84801, 1.69301, 3.59376", \
                "0.38598, 0.52912, 0.87354, 1.69780, 3.59369", \
                "0.61172, 0.73680, 1.03048, 1.77132, 3.60595", \
                "1.23066, 1.33556, 1.60993, 2.23691, 3.83519", \
                "3.14105, 3.15824, 3.31141, 3.88571, 5.27553" \
          ) ;
        }
        cell_fall (delay_5x5) {
          values ( \
                "0.09694, 0.12269, 0.17948, 0.30412, 0.58362", \
                "0.16021, 0.19474, 0.25248, 0.37404, 0.65183", \
                "0.20932, 0.26758, 0.36787, 0.52396, 0.79480", \
                "0.25014, 0.33620, 0.49277, 0.74813, 1.13593", \
                "0.28575, 0.39829, 0.61762, 1.00680, 1.64207", \
                "0.31557, 0.45171, 0.73034, 1.26362, 2.22483" \
          ) ;
        }
        fall_transition (delay_5x5) {
          values ( \
                "0.09131, 0.13316, 0.22775, 0.43963, 0.91823", \
                "0.14497, 0.16876, 0.24180, 0.43930, 0.91822", \
                "0.29241, 0.32556, 0.38203, 0.51457, 0.92763", \
                "0.61486, 0.66214, 0.74422, 0.87955, 1.15201", \
                "1.39982, 1.47444, 1.59988, 1.79942, 2.12040", \
                "3.46014, 3.58446, 3.79807, 4.12960, 4.63235" \
          ) ;
        }
      }
    }
  }
  cell (csl_buf_x2) {
    area : 90.7200 ;
    cell_leakage_power : 52742.1000 ;
    leakage_power () {
      when : "!A" ;
      value : 52908.8400 ;
    }
    leakage_power () {
      when : "A" ;
      value : 52575.3600 ;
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
      capacitance : 0.219496 ;
    }
    pin (VBC) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.008977 ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.008977 ;
      rise_capacitance : 0.008976 ;
      fall_capacitance : 0.008977 ;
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
                "0.52055, 0.58740, 0.73774, 1.06932, 1.80262", \
                "0.59066, 0.65659, 0.80466, 1.13251, 1.86286", \
                "0.72684, 0.78842, 0.92802, 1.24298, 1.95971", \
                "0.92622, 0.98418, 1.11368, 1.40885, 2.09641", \
                "1.17193, 1.23550, 1.36719, 1.64280, 2.28562", \
                "1.43646, 1.51635, 1.67867, 1.98958, 2.60364" \
          ) ;
        }
        rise_transition (delay_5x5) {
          values ( \
                "0.28058, 0.36058, 0.54619, 0.96565, 1.91420", \
                "0.28078, 0.36082, 0.54637, 0.96571, 1.91420", \
                "0.28785, 0.36552, 0.54858, 0.96620, 1.91422", \
                "0.34386, 0.41150, 0.57744, 0.97590, 1.91555", \
                "0.51037, 0.56355, 0.69708, 1.04676, 1.93605", \
                "0.97879, 1.02197, 1.13109, 1.39704, 2.13592" \
          ) ;
        }
        cell_fall (delay_5x5) {
          values ( \
                "0.88839, 0.92552, 0.99840, 1.13044, 1.36162", \
                "0.85273, 0.88980, 0.96259, 1.09457, 1.32572", \
                "0.87453, 0.91143, 0.98403, 1.11591, 1.34711", \
                "0.98024, 1.01815, 1.09290, 1.22847, 1.46476", \
                "1.18748, 1.23073, 1.31750, 1.47720, 1.75436", \
                "1.43789, 1.49020, 1.59855, 1.80723, 2.18510" \
          ) ;
        }
        fall_transition (delay_5x5) {
          values ( \
                "0.38130, 0.41041, 0.47016, 0.58787, 0.82373", \
                "0.38154, 0.41071, 0.47044, 0.58806, 0.82383", \
                "0.38658, 0.41525, 0.47430, 0.59104, 0.82581", \
                "0.43048, 0.45780, 0.51391, 0.62555, 0.85318", \
                "0.61303, 0.64215, 0.70097, 0.81512, 1.04026", \
                "1.09202, 1.13077, 1.20860, 1.35786, 1.64473" \
          ) ;
        }
      }
    }
  }
  cell (csl_bias_ref) {
    area : 1013.0400 ;
    dont_use : true ;
    cell_leakage_power : 133828.8000 ;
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
      capacitance : 0.477742 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.219001 ;
    }
  }
  cell (csl_tap) {
    area : 30.2400 ;
    dont_use : true ;
    cell_leakage_power : 0.1951 ;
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
      capacitance : 0.047087 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.069332 ;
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
    cell_leakage_power : 0.0180 ;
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
      capacitance : 0.046472 ;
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
    cell_leakage_power : 0.1235 ;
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
      capacitance : 0.068242 ;
    }
    pin (VBC) {
      direction : inout ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.036781 ;
    }
  }
}
