/* zolin_csl2cmos_tt.lib, written by zolin/characterise.py (make liberty) at commit 949e00e
   from extracted netlists, tt, 1.2 V, 27 C.
   Delays run from V_TH 0.5134 V at the input to 50 % of VDD at the output.
   Output slews run between 0.2400 V and 0.9600 V, 20 % and 80 % of VDD.
   Inputs are straight ramps from 0.0800 V to 0.8640 V; an
   input threshold is a share of that span, an output threshold a share of VDD.
   Leakage power is the cell's own static supply current times VDD. */
library (zolin_csl2cmos_tt) {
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
  output_threshold_pct_rise : 50.000 ;
  output_threshold_pct_fall : 50.000 ;
  slew_lower_threshold_pct_rise : 20.000 ;
  slew_lower_threshold_pct_fall : 20.000 ;
  slew_upper_threshold_pct_rise : 80.000 ;
  slew_upper_threshold_pct_fall : 80.000 ;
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
  output_voltage (csl2cmos_x1_Y) {
    vol : 0.0000 ;
    voh : 1.2000 ;
    vomin : 0 ;
    vomax : 1.2 ;
  }
  cell (csl2cmos_x1) {
    area : 99.7920 ;
    cell_leakage_power : 35333.8800 ;
    leakage_power () {
      when : "!A" ;
      value : 35168.4000 ;
    }
    leakage_power () {
      when : "A" ;
      value : 35499.3600 ;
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
      capacitance : 0.239637 ;
    }
    pin (VBC) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.010597 ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.024006 ;
      rise_capacitance : 0.024001 ;
      fall_capacitance : 0.024006 ;
    }
    pin (Y) {
      direction : output ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      function : "A" ;
      output_voltage : csl2cmos_x1_Y ;
      max_capacitance : 0.08 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_5x5) {
          values ( \
                "0.20696, 0.23033, 0.27000, 0.34398, 0.50106", \
                "0.25554, 0.27886, 0.31853, 0.39243, 0.54950", \
                "0.36088, 0.38521, 0.42536, 0.49928, 0.65627", \
                "0.51217, 0.54081, 0.58722, 0.66918, 0.83478", \
                "0.72294, 0.76148, 0.81881, 0.91171, 1.08892", \
                "1.01703, 1.07146, 1.15413, 1.27413, 1.47478" \
          ) ;
        }
        rise_transition (delay_5x5) {
          values ( \
                "0.04031, 0.05924, 0.09915, 0.19132, 0.40956", \
                "0.03962, 0.05930, 0.09932, 0.19131, 0.40959", \
                "0.04245, 0.06148, 0.10034, 0.19159, 0.40955", \
                "0.05644, 0.07605, 0.11708, 0.20939, 0.42412", \
                "0.08662, 0.10843, 0.14793, 0.23779, 0.45601", \
                "0.14580, 0.17620, 0.22353, 0.30761, 0.51775" \
          ) ;
        }
        cell_fall (delay_5x5) {
          values ( \
                "0.46179, 0.49899, 0.55994, 0.66379, 0.85450", \
                "0.42620, 0.46343, 0.52436, 0.62811, 0.81867", \
                "0.44854, 0.48655, 0.54784, 0.65176, 0.84246", \
                "0.52954, 0.57074, 0.63635, 0.74497, 0.93977", \
                "0.69291, 0.74240, 0.82019, 0.94480, 1.15847", \
                "0.96553, 1.02788, 1.12684, 1.28156, 1.53517" \
          ) ;
        }
        fall_transition (delay_5x5) {
          values ( \
                "0.07658, 0.10219, 0.15134, 0.24927, 0.45223", \
                "0.07666, 0.10207, 0.15147, 0.24932, 0.45225", \
                "0.07966, 0.10480, 0.15318, 0.25034, 0.45280", \
                "0.09160, 0.11759, 0.16621, 0.26207, 0.46208", \
                "0.12343, 0.15238, 0.20463, 0.30356, 0.50553", \
                "0.18629, 0.22051, 0.28105, 0.39014, 0.60522" \
          ) ;
        }
      }
    }
  }
}
