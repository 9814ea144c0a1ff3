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
library ("wcl__buf_1__ff_n40C_1v95") {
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
  cell ("wcl__buf_1") {
    area : 6.3936;
    cell_leakage_power : 0.118542;
    leakage_power () {
      value : 0.118542;
      when : "!A";
    }
    leakage_power () {
      value : 0.118542;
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
      capacitance : 0.00284129;
      rise_capacitance : 0.00284133;
      fall_capacitance : 0.00284126;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.036964, 0.0463094, 0.0848079, 0.250799, 0.975547", \
                  "0.0445483, 0.0538163, 0.092463, 0.258708, 0.98349", \
                  "0.0574796, 0.0668381, 0.105658, 0.272128, 0.997009", \
                  "0.0649178, 0.0758621, 0.114956, 0.281387, 1.00626", \
                  "0.021179, 0.0378083, 0.0870684, 0.256832, 0.981802");
        }
        rise_transition ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0191963, 0.0317821, 0.0881261, 0.335261, 1.41353", \
                  "0.0192812, 0.0318235, 0.0881265, 0.33526, 1.41353", \
                  "0.021071, 0.0328901, 0.0885174, 0.335267, 1.41354", \
                  "0.0287459, 0.0387732, 0.0899699, 0.33586, 1.41353", \
                  "0.0468273, 0.060367, 0.10645, 0.342117, 1.41452");
        }
        cell_fall ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0453979, 0.0513121, 0.0708703, 0.14307, 0.453098", \
                  "0.0537828, 0.0596888, 0.0792941, 0.151535, 0.461575", \
                  "0.0805847, 0.0872055, 0.108099, 0.180749, 0.490762", \
                  "0.130307, 0.139236, 0.164884, 0.240705, 0.551285", \
                  "0.244606, 0.256696, 0.292079, 0.378683, 0.688867");
        }
        fall_transition ("delay_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0127037, 0.0177766, 0.038128, 0.129466, 0.540079", \
                  "0.0127503, 0.0178119, 0.038134, 0.129465, 0.54008", \
                  "0.0155149, 0.0203651, 0.039887, 0.129683, 0.540085", \
                  "0.023111, 0.0288506, 0.0475945, 0.132854, 0.540669", \
                  "0.0375919, 0.0447229, 0.0670177, 0.142766, 0.54216");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.00885791, 0.012191, 0.0262382, 0.0870438, 0.352682", \
                  "0.00845346, 0.0117559, 0.0258714, 0.0867794, 0.35243", \
                  "0.00836189, 0.0116008, 0.0256979, 0.0867143, 0.352415", \
                  "0.0116023, 0.014634, 0.0283507, 0.0892149, 0.354893", \
                  "0.0300325, 0.0328259, 0.0455181, 0.103907, 0.368567");
        }
        fall_power ("energy_5x5") {
          index_1 ("0.01, 0.035, 0.1225, 0.4287, 1.5");
          index_2 ("0.0005, 0.00218, 0.00952, 0.04155, 0.1813");
          values ("0.0171602, 0.0141032, 0.000280702, -0.0605907, -0.326291", \
                  "0.0168536, 0.0137884, 4.5045e-06, -0.0608304, -0.32652", \
                  "0.017448, 0.0143521, 0.000607659, -0.0601538, -0.325821", \
                  "0.0217195, 0.0184757, 0.00461818, -0.0561913, -0.321905", \
                  "0.0400528, 0.0362195, 0.0214898, -0.0400784, -0.306231");
        }
      }
    }
  }
}
