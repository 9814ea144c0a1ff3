/*
  Adiabatic single-rail cell wcl__adcl_nand2_1 (ADCL): the lab bench (char/bench.cpp) at 10 MHz, 10 fF on the output, one
  sinusoidal power-clock (vdd/2 falling at each cycle's start, trough T/4, peak 3T/4), rectangular inputs
  switching at each cycle's start, every input transition in one session. Modelled as a flip-flop
  clocked by the power-clock; the output follows the clock through a diode, and only when it
  changes: rising_edge arcs from the clock's rising 50 % to the output's 50 % when it rises,
  falling_edge arcs from the clock's falling 50 % (the cycle's start) to its 50 % when it falls;
  transitions are six times the 50-60 % time (the output swings about Vd to vdd - Vd, so the
  40/60 % band is what every settled output passes). Setup/hold: how far the inputs may move against the clock's
  rising 50 % before a run stops matching the nominal one (the output off its side or inside the
  40/60 % band at 7T/8; cycle energies are signed and not compared), by bisection of half the period
  in steps of T/128, on five cycles of every input rising and falling together. Internal power on
  the clock: the mean energy per clock cycle (pJ) over every input transition, on the rising edge.
  Sensitivity (a change of parasitics that moves the named output by the stated margin flips the
  constraint by one step):
    setup: step 0.781 ns; last passing shift: Y in cycle 2 22 mV inside its band; first failing: Y in
      cycle 2 4 mV outside its band
    hold: step 0.781 ns; last passing shift: Y in cycle 3 130 mV inside its band; first failing:
      ngspice did not finish the run
  Extraction: R+C (Magic extresist).
*/
library ("wcl__adcl_nand2_1__ff_n40C_1v95") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  input_threshold_pct_fall : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_inout_pin_cap : 0;
  default_fanout_load : 1;
  default_max_transition : 1.5;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.95;
  voltage_map ("VPWR", 1.95);
  voltage_map ("VPB", 1.95);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("ff_n40C_1v95") {
    process : 1;
    temperature : -40;
    voltage : 1.95;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "ff_n40C_1v95";
  lu_table_template ("delay_5x5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
    index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
  }
  power_lut_template ("energy_5x5") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
    index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
  }
  cell ("wcl__adcl_nand2_1") {
    area : 14.3856;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    ff ("IQ", "IQN") {
      clocked_on : "PC";
      next_state : "(!A&!B) | (!A&B) | (A&!B)";
    }
    pin ("PC") {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power (scalar) {
          values ("0.00285323");
        }
        fall_power (scalar) {
          values ("0");
        }
      }
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("20.0625");
        }
        fall_constraint (scalar) {
          values ("20.0625");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("36.9688");
        }
        fall_constraint (scalar) {
          values ("36.9688");
        }
      }
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("20.0625");
        }
        fall_constraint (scalar) {
          values ("20.0625");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("36.9688");
        }
        fall_constraint (scalar) {
          values ("36.9688");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("16.2075");
        }
        rise_transition (scalar) {
          values ("24.21");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (scalar) {
          values ("13.175");
        }
        fall_transition (scalar) {
          values ("12.51");
        }
      }
    }
  }
}
