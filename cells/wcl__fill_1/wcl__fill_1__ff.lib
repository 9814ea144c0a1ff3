/*
  Characterized by tools/characterize.cpp (char/nldm.cpp) with ngspice on Magic's extraction
  of our own layouts; models: sky130A combined/sky130.lib.spice section ff, -40 C, 1.95 V.
  Delays 50 % input to 50 % output; transitions 20-80 % of the supply, not scaled
  (slew_derate_from_library 1); the input transition index is the 20-80 % time of a linear ramp.
  Internal power (pJ per output edge): energy from VPWR and VPB over the edge's 20 ns window
  minus 1/2 C_load V^2; the window's leakage (< 1e-4 pJ) is not subtracted.
  Input capacitance: input charge / V over one edge at the middle table point (Miller included).
  Leakage (nW) per input state at the DC operating point, from every source at the supply
  (rails and input), gmin 1e-18 S, a current below abstol (1e-15 A) read as 0;
  cell_leakage_power is the mean over the states. A cell whose
  extracted netlist holds only capacitors (tap, fill) has no DC path: leakage 0, not simulated.
  Numbers: 6 significant digits (%.6g).
  Extraction: R+C (Magic extresist).
*/
library ("wcl__fill_1__ff_n40C_1v95") {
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
  cell ("wcl__fill_1") {
    area : 1.5984;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
  }
}
