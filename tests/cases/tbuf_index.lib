/* tbuf_index.lib -- a three-state buffer whose internal_power values equal
   their load index (pJ at pF), for tests/three_state.test ts-5: OpenSTA's
   internal power then reads the index it looked the table up at. Z has
   capacitance 0.003 pF. Made by hand for the test. */
library (tbuf_index) {
  delay_model : table_lookup;
  time_unit : "1ns"; voltage_unit : "1V"; current_unit : "1mA";
  capacitive_load_unit (1, pf); leakage_power_unit : "1nW"; pulling_resistance_unit : "1kohm";
  nom_voltage : 1.8; nom_temperature : 25; nom_process : 1;
  input_threshold_pct_rise : 50; input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50; output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;
  voltage_map (VPWR, 1.8); voltage_map (VGND, 0);
  lu_table_template (t2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); }
  power_lut_template (p2) { variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; index_1 ("0.01, 1.0"); index_2 ("0.001, 0.1"); }
  cell (tbuf) {
    area : 1;
    pg_pin (VPWR) { voltage_name : VPWR; pg_type : primary_power; }
    pg_pin (VGND) { voltage_name : VGND; pg_type : primary_ground; }
    pin (A) { direction : input; capacitance : 0.001; related_power_pin : VPWR; related_ground_pin : VGND; }
    pin (TE_B) { direction : input; capacitance : 0.001; related_power_pin : VPWR; related_ground_pin : VGND; }
    pin (Z) {
      direction : output; function : "A"; three_state : "TE_B"; capacitance : 0.003;
      related_power_pin : VPWR; related_ground_pin : VGND;
      timing () { related_pin : "A"; timing_sense : positive_unate;
        cell_rise (t2) { values ("0.1, 0.2", "0.1, 0.2"); } cell_fall (t2) { values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (t2) { values ("0.1, 0.2", "0.1, 0.2"); } fall_transition (t2) { values ("0.1, 0.2", "0.1, 0.2"); } }
      internal_power () { related_pin : "A";
        rise_power (p2) { values ("0.001, 0.1", "0.001, 0.1"); }
        fall_power (p2) { values ("0.001, 0.1", "0.001, 0.1"); } }
    }
  }
}
