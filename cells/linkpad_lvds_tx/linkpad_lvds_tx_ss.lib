/* linkpad_lvds_tx ss 27 C; corners: tt = mos_tt / res_typ / cap_typ; ss = mos_ss / res_wcs / cap_wcs; ff = mos_ff / res_bcs / cap_bcs */
library (linkpad_lvds_tx_ss) {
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
  operating_conditions (ss) {
    process : 1; voltage : 1.2; temperature : 27;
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
  cell (linkpad_lvds_tx) {
    /* characterised on the Magic-extracted netlist (kit ESD models added); each pad loaded by its pin capacitance plus 100 ohm across PADP-PADN */
    area : 28800;
    pad_cell : true;
    cell_leakage_power : 0.9875;
    pin (A) {
      direction : input;
      capacitance : 0.3337;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.1469;
    }
    pin (IBIAS) {
      direction : input;
      capacitance : 0;
    }
    pin (PADP) {
      direction : output;
      is_pad : true;
      function : "A";
      three_state : "!EN";
      max_capacitance : 5;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.172, 1.304", \
            "1.269, 1.395" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.133, 1.295", \
            "1.228, 1.392" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.0806, 0.4152", \
            "0.09003, 0.4283" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.1002, 0.4138", \
            "0.08349, 0.408" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "6.204, 7.663", \
            "6.347, 7.807" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "6.111, 7.189", \
            "6.264, 7.335" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8028, 0.4189", \
            "0.7999, 0.4185" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.826, 1.038", \
            "0.8348, 1.037" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "2.098, 2.028", \
            "2.192, 2.132" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "2.052, 1.956", \
            "2.16, 2.06" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.894, 0.9907", \
            "0.9026, 0.9907" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8866, 0.5982", \
            "0.8842, 0.5976" \
          );
        }
      }
    }
    pin (PADN) {
      direction : output;
      is_pad : true;
      function : "!A";
      three_state : "!EN";
      max_capacitance : 5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.139, 1.26", \
            "1.245, 1.364" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.126, 1.273", \
            "1.206, 1.353" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.0628, 0.3003", \
            "0.06721, 0.3041" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.06259, 0.3099", \
            "0.06086, 0.303" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "6.151, 7.713", \
            "6.308, 7.858" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "6.16, 7.156", \
            "6.303, 7.301" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.7437, 0.4463", \
            "0.7557, 0.4469" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8871, 1.013", \
            "0.8835, 1.013" \
          );
        }
      }
      timing () {
        related_pin : "EN";
        timing_sense : non_unate;
        timing_type : three_state_disable;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "2.007, 2.019", \
            "2.115, 2.123" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "2.153, 1.97", \
            "2.241, 2.073" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.9346, 0.973", \
            "0.9319, 0.9729" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8342, 0.6234", \
            "0.8494, 0.6245" \
          );
        }
      }
    }
  }
}
