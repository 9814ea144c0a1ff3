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
library ("wcl__inv_1__ff_n40C_1v95") {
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
  cell ("wcl__inv_1") {
    area : 3.1968;
    cell_leakage_power : 0.059269;
    leakage_power () {
      value : 6.19205e-06;
      when : "!A";
    }
    leakage_power () {
      value : 0.118532;
      when : "A";
    }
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
    pin ("A") {
      direction : input;
      capacitance : 0.00282228;
      rise_capacitance : 0.00282229;
      fall_capacitance : 0.00282228;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0189305, 0.0284603, 0.0676684, 0.234455, 0.959837", \
                  "0.0274936, 0.0367354, 0.0756301, 0.242866, 0.968511", \
                  "0.0440829, 0.0606061, 0.10737, 0.27338, 0.999144", \
                  "0.0784634, 0.104063, 0.185044, 0.38645, 1.10814", \
                  "0.171202, 0.208163, 0.330505, 0.676634, 1.50364");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0157441, 0.0287797, 0.0855573, 0.33317, 1.41337", \
                  "0.0196205, 0.0301597, 0.0855657, 0.333162, 1.41337", \
                  "0.037139, 0.0505556, 0.0944268, 0.333165, 1.41338", \
                  "0.0732375, 0.0951701, 0.163205, 0.360051, 1.41337", \
                  "0.184861, 0.21014, 0.31108, 0.602517, 1.47703");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0118084, 0.0163338, 0.0349612, 0.114898, 0.463107", \
                  "0.0170117, 0.0234979, 0.0429362, 0.122969, 0.471216", \
                  "0.0203901, 0.0323532, 0.0661908, 0.151669, 0.499758", \
                  "0.010199, 0.0311589, 0.091582, 0.237577, 0.600659", \
                  "-0.0611717, -0.0259932, 0.0795665, 0.339794, 0.927212");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.00690309, 0.0124695, 0.0368173, 0.143073, 0.606691", \
                  "0.0119157, 0.0164096, 0.0372121, 0.143071, 0.606692", \
                  "0.0249769, 0.0329629, 0.055992, 0.144739, 0.606702", \
                  "0.0594733, 0.0724039, 0.111377, 0.210478, 0.608702", \
                  "0.16685, 0.184475, 0.246586, 0.413251, 0.814414");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0100553, 0.0135474, 0.0279098, 0.0890082, 0.354766", \
                  "0.00990678, 0.0132077, 0.0275361, 0.0888544, 0.354727", \
                  "0.0107694, 0.0138181, 0.0275972, 0.0886578, 0.354646", \
                  "0.0151824, 0.0177735, 0.0305419, 0.0899454, 0.354928", \
                  "0.0331486, 0.0347697, 0.0450698, 0.100507, 0.360004");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("-0.00247147, -0.00546411, -0.0192231, -0.0800446, -0.345725", \
                  "-0.00288136, -0.00585191, -0.0194315, -0.0801078, -0.345741", \
                  "-0.00271047, -0.00600809, -0.0197448, -0.0802573, -0.34578", \
                  "0.00131052, -0.00298888, -0.0188354, -0.0802115, -0.34579", \
                  "0.0192399, 0.0137969, -0.00645809, -0.0762241, -0.344695");
        }
      }
    }
  }
}
