/* linkpad_lvds_tx tt 27 C; corners: tt = mos_tt / res_typ / cap_typ; ss = mos_ss / res_wcs / cap_wcs; ff = mos_ff / res_bcs / cap_bcs */
library (linkpad_lvds_tx_tt) {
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
  cell (linkpad_lvds_tx) {
    /* characterised on the Magic-extracted netlist (kit ESD models added); each pad loaded by its pin capacitance plus 100 ohm across PADP-PADN; A and EN capacitance: the charge of a full 0 -> vdd edge over vdd, mean of both edges (input_caps); leakage: EN low, the power the supplies deliver (each current times its voltage), the larger of the A states (IBIAS's 100 uA from its source) */
    area : 28800;
    pad_cell : true;
    cell_leakage_power : 1.825;
    pin (A) {
      direction : input;
      capacitance : 0.1815;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.16;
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
            "0.9941, 1.141", \
            "1.075, 1.221" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.045, 1.173", \
            "1.114, 1.253" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.06023, 0.3782", \
            "0.06033, 0.3844" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.6567, 0.4526", \
            "0.5326, 0.4448" \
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
            "5.734, 7.09", \
            "5.872, 7.23" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "5.687, 6.706", \
            "5.814, 6.848" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.751, 0.3563", \
            "0.7483, 0.356" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.7983, 0.9624", \
            "0.7832, 0.9621" \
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
            "1.725, 1.72", \
            "1.839, 1.817" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.712, 1.61", \
            "1.813, 1.707" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8711, 0.9355", \
            "0.8586, 0.9355" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8417, 0.5288", \
            "0.8387, 0.5281" \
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
            "0.968, 1.098", \
            "1.058, 1.187" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.034, 1.158", \
            "1.099, 1.232" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.05015, 0.287", \
            "0.05104, 0.2913" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.3679, 0.3411", \
            "0.2107, 0.3372" \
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
            "5.715, 7.138", \
            "5.841, 7.278" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "5.7, 6.674", \
            "5.839, 6.815" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.7137, 0.3801", \
            "0.7004, 0.3803" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8314, 0.9398", \
            "0.8288, 0.9394" \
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
            "1.673, 1.712", \
            "1.773, 1.809" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "1.777, 1.626", \
            "1.893, 1.724" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8897, 0.9194", \
            "0.8876, 0.9193" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.05, 0.3");
          index_2 ("0.5, 5");
          values ( \
            "0.8094, 0.552", \
            "0.7946, 0.5522" \
          );
        }
      }
    }
  }
}
