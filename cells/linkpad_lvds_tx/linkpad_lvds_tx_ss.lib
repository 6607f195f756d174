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
    /* characterised on the Magic-extracted netlist (kit ESD models added); each pad loaded by its pin capacitance plus 100 ohm across PADP-PADN; A and EN capacitance: the charge of a full 0 -> vdd edge over vdd, mean of both edges (input_caps); leakage: EN low, the power the supplies deliver (each current times its voltage), the larger of the A states (IBIAS's 100 uA from its source) */
    area : 28800;
    pad_cell : true;
    cell_leakage_power : 0.1273;
    pin (A) {
      direction : input;
      capacitance : 0.1787;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.1587;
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
            "1.174, 1.306", \
            "1.271, 1.398" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.135, 1.298", \
            "1.23, 1.395" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.08249, 0.421", \
            "0.09142, 0.4342" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.1039, 0.4189", \
            "0.08755, 0.4131" \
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
            "6.227, 7.672", \
            "6.371, 7.815" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "6.137, 7.194", \
            "6.295, 7.34" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.7944, 0.4173", \
            "0.793, 0.4168" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8371, 1.04", \
            "0.8512, 1.04" \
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
            "2.081, 2.029", \
            "2.169, 2.133" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "2.052, 1.952", \
            "2.157, 2.056" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.9102, 0.9915", \
            "0.9243, 0.9916" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8857, 0.596", \
            "0.8852, 0.5953" \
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
            "1.142, 1.263", \
            "1.248, 1.366" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.128, 1.276", \
            "1.208, 1.355" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.06568, 0.3058", \
            "0.0699, 0.3097" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.06631, 0.3148", \
            "0.06334, 0.308" \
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
            "6.182, 7.722", \
            "6.344, 7.867" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "6.181, 7.161", \
            "6.324, 7.306" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.7536, 0.4456", \
            "0.7702, 0.4462" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8824, 1.016", \
            "0.8804, 1.015" \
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
            "2.008, 2.021", \
            "2.114, 2.125" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "2.132, 1.967", \
            "2.214, 2.07" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.9356, 0.9741", \
            "0.9344, 0.9739" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8544, 0.6221", \
            "0.8766, 0.6232" \
          );
        }
      }
    }
  }
}
