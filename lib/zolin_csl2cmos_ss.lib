/* zolin_csl2cmos_ss.lib, written by zolin/characterise.py (make liberty) at commit 949e00e
   from extracted netlists, ss, 1.08 V, 125 C.
   Delays run from V_TH 0.4585 V at the input to 50 % of VDD at the output.
   Output slews run between 0.2160 V and 0.8640 V, 20 % and 80 % of VDD.
   Inputs are straight ramps from 0.0800 V to 0.7776 V; an
   input threshold is a share of that span, an output threshold a share of VDD.
   Leakage power is the cell's own static supply current times VDD. */
library (zolin_csl2cmos_ss) {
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
    voh : 1.0800 ;
    vomin : 0 ;
    vomax : 1.08 ;
  }
  cell (csl2cmos_x1) {
    area : 99.7920 ;
    cell_leakage_power : 14751.7740 ;
    leakage_power () {
      when : "!A" ;
      value : 14693.1840 ;
    }
    leakage_power () {
      when : "A" ;
      value : 14810.3640 ;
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
      capacitance : 0.212810 ;
    }
    pin (VBC) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.010260 ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : "VDD" ;
      related_ground_pin : "VSS" ;
      capacitance : 0.022614 ;
      rise_capacitance : 0.022610 ;
      fall_capacitance : 0.022614 ;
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
                "0.35565, 0.39576, 0.46235, 0.58298, 0.83333", \
                "0.40303, 0.44315, 0.50975, 0.63036, 0.88069", \
                "0.51048, 0.55026, 0.61647, 0.73677, 0.98701", \
                "0.73677, 0.78160, 0.85453, 0.98184, 1.23327", \
                "1.05942, 1.11674, 1.20366, 1.34813, 1.62449", \
                "1.51445, 1.59827, 1.71934, 1.89743, 2.20925" \
          ) ;
        }
        rise_transition (delay_5x5) {
          values ( \
                "0.06906, 0.10021, 0.16404, 0.30679, 0.64527", \
                "0.06883, 0.10037, 0.16405, 0.30676, 0.64529", \
                "0.06777, 0.09935, 0.16334, 0.30641, 0.64516", \
                "0.08255, 0.11471, 0.17981, 0.31796, 0.64816", \
                "0.12226, 0.15460, 0.21931, 0.36310, 0.70106", \
                "0.20565, 0.24851, 0.31480, 0.45190, 0.79127" \
          ) ;
        }
        cell_fall (delay_5x5) {
          values ( \
                "0.88610, 0.95286, 1.05872, 1.23842, 1.56470", \
                "0.81751, 0.88425, 0.99007, 1.16974, 1.49586", \
                "0.80287, 0.86964, 0.97543, 1.15497, 1.48094", \
                "0.88265, 0.95216, 1.06096, 1.24275, 1.56990", \
                "1.09796, 1.17858, 1.30115, 1.49887, 1.84390", \
                "1.49724, 1.59963, 1.75502, 1.99368, 2.39193" \
          ) ;
        }
        fall_transition (delay_5x5) {
          values ( \
                "0.14365, 0.18547, 0.26741, 0.43273, 0.77043", \
                "0.14367, 0.18549, 0.26741, 0.43280, 0.77048", \
                "0.14365, 0.18548, 0.26749, 0.43289, 0.77054", \
                "0.15435, 0.19612, 0.27671, 0.43937, 0.77392", \
                "0.19346, 0.23804, 0.31888, 0.48139, 0.81392", \
                "0.28067, 0.33506, 0.42515, 0.59618, 0.94509" \
          ) ;
        }
      }
    }
  }
}
