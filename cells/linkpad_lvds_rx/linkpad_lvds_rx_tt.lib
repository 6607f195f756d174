/* linkpad_lvds_rx at tt 27 C, iovdd 3.3 V, vdd 1.2 V; characterised on the Magic-extracted netlist */
library (linkpad_lvds_rx_tt) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 27;
  operating_conditions (tt) {
    process : 1; voltage : 1.2; temperature : 27;
  }
  default_operating_conditions : tt;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20; slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (linkpad_lvds_rx) {
    /* LVDS receiver; PADP/PADN a differential pair (arcs: one pin switches, the other at 1.2 V, swing +-0.35 V); IBIAS and supplies not modelled; PADP/PADN capacitance small-signal at 1 MHz at the arcs' levels, EN's the charge of a full 0 -> vdd edge over vdd, mean of both edges */
    area : 28800;
    pad_cell : true;
    cell_leakage_power : 0;
    pin (PADP) {
      direction : input;
      is_pad : true;
      capacitance : 0.3369;
    }
    pin (PADN) {
      direction : input;
      is_pad : true;
      capacitance : 0.3513;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0747;
    }
    pin (IBIAS) {
      direction : input;
      capacitance : 0;
    }
    pin (Y) {
      direction : output;
      function : "EN & PADP & !PADN";
      max_capacitance : 0.05;
      timing () {
        related_pin : "PADP";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.4505, 0.4729", \
            "0.4803, 0.5028" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.4373, 0.458", \
            "0.4574, 0.478" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.04962, 0.07528", \
            "0.05017, 0.07529" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.04007, 0.06453", \
            "0.04021, 0.06448" \
          );
        }
      }
      timing () {
        related_pin : "PADN";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.4668, 0.4892", \
            "0.4891, 0.5115" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.4436, 0.4644", \
            "0.4695, 0.4903" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.04976, 0.07492", \
            "0.04991, 0.07489" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.04021, 0.06491", \
            "0.04002, 0.0649" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1368, 0.1591", \
            "0.1821, 0.2048" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1439, 0.1676", \
            "0.207, 0.2307" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.04953, 0.0748", \
            "0.05028, 0.07542" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.04862, 0.07233", \
            "0.0488, 0.0729" \
          );
        }
      }
    }
  }
}
