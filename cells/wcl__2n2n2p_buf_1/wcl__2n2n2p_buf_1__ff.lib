/*
  Adiabatic cell wcl__2n2n2p_buf_1: the lab bench (char/bench.cpp) at 10 MHz, 10 fF on each output rail, trapezoidal four-phase
  power-clock with quarter-period ramps, inputs shaped as the previous phase's outputs, every input
  transition in one session. Modelled as a flip-flop clocked by the power-clock: rising_edge arcs
  from the clock's 50 % to each rail's 50 % in evaluate, falling_edge arcs in recover; transitions are
  twice the 50-80 % time (a recovered rail stops near |Vtp|). Setup/hold: how far the inputs may move
  against the clock's rising 50 % before a run stops matching the nominal one (a rail off its side or
  outside 10/90 % at mid-hold, or a cycle's energy more than 5 % off), by bisection of half the period
  in steps of T/128, on five cycles of every input rising and falling together. Internal power on
  the clock: the mean energy per clock cycle (pJ) over every input transition, on the rising edge.
  Sensitivity (a change of parasitics that moves the named rail or cycle energy by the stated
  margin flips the constraint by one step):
    setup: step 0.781 ns; last passing shift: OUT in cycle 0 195 mV inside its band, cycle 1 energy
      0.35 points inside the 5 % window; first failing: OUT in cycle 0 195 mV inside its band, cycle 1
      energy 0.04 points outside the 5 % window
    hold: step 0.781 ns; last passing shift: OUT_B in cycle 0 195 mV inside its band, cycle 0 energy
      0.70 points inside the 5 % window; first failing: OUT_B in cycle 0 195 mV inside its band, cycle
      1 energy 0.36 points outside the 5 % window
  Extraction: R+C (Magic extresist).
*/
library ("wcl__2n2n2p_buf_1__ff_n40C_1v95") {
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
  cell ("wcl__2n2n2p_buf_1") {
    area : 11.1888;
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
      next_state : "A";
    }
    pin ("PC") {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      internal_power () {
        rise_power (scalar) {
          values ("0.00892442");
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
          values ("9.375");
        }
        fall_constraint (scalar) {
          values ("9.375");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("16.4062");
        }
        fall_constraint (scalar) {
          values ("16.4062");
        }
      }
    }
    pin ("A_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("9.375");
        }
        fall_constraint (scalar) {
          values ("9.375");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        rise_constraint (scalar) {
          values ("16.4062");
        }
        fall_constraint (scalar) {
          values ("16.4062");
        }
      }
    }
    pin ("OUT") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("1.726");
        }
        rise_transition (scalar) {
          values ("11.864");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (scalar) {
          values ("0.725");
        }
        fall_transition (scalar) {
          values ("16.138");
        }
      }
    }
    pin ("OUT_B") {
      direction : output;
      function : "IQN";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (scalar) {
          values ("1.7775");
        }
        rise_transition (scalar) {
          values ("11.7651");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : falling_edge;
        cell_fall (scalar) {
          values ("0.727867");
        }
        fall_transition (scalar) {
          values ("16.1396");
        }
      }
    }
  }
}
