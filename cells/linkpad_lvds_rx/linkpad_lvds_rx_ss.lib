/* linkpad_lvds_rx at ss 125 C, iovdd 3.3 V, vdd 1.2 V; characterised on the Magic-extracted netlist */
library (linkpad_lvds_rx_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 125;
  operating_conditions (ss) {
    process : 1; voltage : 1.2; temperature : 125;
  }
  default_operating_conditions : ss;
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
      capacitance : 0.3385;
    }
    pin (PADN) {
      direction : input;
      is_pad : true;
      capacitance : 0.3532;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.07408;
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
            "0.5511, 0.5798", \
            "0.5791, 0.6077" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.5245, 0.5513", \
            "0.5425, 0.5693" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.0621, 0.09458", \
            "0.06186, 0.09462" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.04983, 0.0819", \
            "0.0503, 0.08174" \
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
            "0.5666, 0.5952", \
            "0.5863, 0.6149" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.5358, 0.5627", \
            "0.5598, 0.5868" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.06182, 0.09432", \
            "0.06191, 0.09427" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.05054, 0.08203", \
            "0.05054, 0.0821" \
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
            "0.1643, 0.1927", \
            "0.21, 0.2385" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.1775, 0.2081", \
            "0.2403, 0.2708" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.06105, 0.09402", \
            "0.0615, 0.0943" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.2");
          index_2 ("0.005, 0.05");
          values ( \
            "0.06166, 0.0921", \
            "0.06168, 0.09239" \
          );
        }
      }
    }
  }
}
