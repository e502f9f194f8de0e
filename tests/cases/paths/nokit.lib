/* A made-up two-cell library for the path check's tests: an inverter and a flip-flop, each arc
   in one timing group, so that OpenSTA's SDF of it reads back to the same delays */
library ("nokit") {
  technology (cmos);
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1.0000000000, "pf");
  input_threshold_pct_fall : 50.000000000 ;
  input_threshold_pct_rise : 50.000000000 ;
  output_threshold_pct_fall : 50.000000000 ;
  output_threshold_pct_rise : 50.000000000 ;
  slew_derate_from_library : 1.0000000000 ;
  slew_lower_threshold_pct_fall : 20.000000000 ;
  slew_lower_threshold_pct_rise : 20.000000000 ;
  slew_upper_threshold_pct_fall : 80.000000000 ;
  slew_upper_threshold_pct_rise : 80.000000000 ;
  nom_process : 1.0000000000 ;
  nom_temperature : 25.000000000 ;
  nom_voltage : 1.8000000000 ;
  default_operating_conditions : "typical" ;
  operating_conditions ("typical") {
    voltage : 1.8000000000 ;
    process : 1.0000000000 ;
    temperature : 25.000000000 ;
  }
  lu_table_template ("delay") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("0.0100000000, 0.5000000000");
    index_2 ("0.0010000000, 0.0500000000");
  }
  lu_table_template ("constraint") {
    variable_1 : "related_pin_transition" ;
    variable_2 : "constrained_pin_transition" ;
    index_1 ("0.0100000000, 0.5000000000");
    index_2 ("0.0100000000, 0.5000000000");
  }
  cell ("nokit_inv") {
    area : 3.7536000000 ;
    pin ("A") {
      direction : "input" ;
      capacitance : 0.0020000000 ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise ("delay") {
          values ("0.0300000000, 0.3000000000", \
                  "0.0800000000, 0.3600000000");
        }
        rise_transition ("delay") {
          values ("0.0200000000, 0.5000000000", \
                  "0.1200000000, 0.5400000000");
        }
        cell_fall ("delay") {
          values ("0.0200000000, 0.2000000000", \
                  "0.0600000000, 0.2500000000");
        }
        fall_transition ("delay") {
          values ("0.0150000000, 0.3500000000", \
                  "0.1000000000, 0.4000000000");
        }
      }
    }
  }
  cell ("nokit_dff") {
    area : 20.000000000 ;
    ff ("IQ", "IQN") {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin ("CLK") {
      direction : "input" ;
      clock : true ;
      capacitance : 0.0018000000 ;
    }
    pin ("D") {
      direction : "input" ;
      capacitance : 0.0017000000 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint ("constraint") {
          values ("0.0800000000, 0.2000000000", \
                  "0.0500000000, 0.1600000000");
        }
        fall_constraint ("constraint") {
          values ("0.1000000000, 0.2400000000", \
                  "0.0700000000, 0.2000000000");
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint ("constraint") {
          values ("-0.0300000000, 0.0200000000", \
                  "0.0100000000, 0.0800000000");
        }
        fall_constraint ("constraint") {
          values ("-0.0400000000, 0.0100000000", \
                  "0.0000000000, 0.0600000000");
        }
      }
    }
    pin ("Q") {
      direction : "output" ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise ("delay") {
          values ("0.2500000000, 0.5000000000", \
                  "0.3000000000, 0.5600000000");
        }
        rise_transition ("delay") {
          values ("0.0400000000, 0.5200000000", \
                  "0.0500000000, 0.5400000000");
        }
        cell_fall ("delay") {
          values ("0.2300000000, 0.4200000000", \
                  "0.2800000000, 0.4700000000");
        }
        fall_transition ("delay") {
          values ("0.0300000000, 0.3600000000", \
                  "0.0400000000, 0.3800000000");
        }
      }
    }
  }
}
