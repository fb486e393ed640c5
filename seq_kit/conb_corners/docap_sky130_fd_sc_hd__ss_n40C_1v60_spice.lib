/* Written by docap 0.1 from its own ngspice runs: view spice,
   netlist spice, models discrete /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section ss,
   corner ss_n40C_1v60 (-40.0 C, 1.6 V). Header, thresholds, grids and driver waveform from sky130_fd_sc_hd__ss_n40C_1v60.lib.
   Power: internal_power is the energy per event drawn from the supplies at Vdd (VPWR and the n-well VPB), integrated from the start of each delay run until the output is within 0.2 % of its rail, minus 1/2 C_load Vdd^2 (OpenSTA's switching energy of the output net); in library energy units (capacitive_load_unit x voltage_unit^2 = 1 pJ). Input pins: the supply energy of an input edge that moves no output, per held side vector (when). leakage_power: Vdd x DC supply current per input state, in leakage_power_unit (1nW); cell_leakage_power: the mean over the states (a tie cell, whose netlist holds no junction: 0 when every source reads within 1e-16 A). max_capacitance: the load where our own worst output transition reaches max_transition, confirmed by a fresh run. */
library ("docap_sky130_fd_sc_hd__ss_n40C_1v60_spice") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise : 50;
    input_threshold_pct_fall : 50;
    output_threshold_pct_rise : 50;
    output_threshold_pct_fall : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library : 1;
    nom_process : 1;
    nom_temperature : -40;
    nom_voltage : 1.6;
    default_operating_conditions : "ss_n40C_1v60";
    operating_conditions ("ss_n40C_1v60") {
        process : 1;
        temperature : -40;
        voltage : 1.6;
    }
    voltage_map ("VPWR", 1.6);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.6);
    voltage_map ("VNB", 0);
    default_max_transition : 1.5;
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7");
        index_2 ("1, 2, 3, 4, 5, 6, 7");
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536;
        cell_leakage_power : 0;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pin ("HI") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "1";
        }
        pin ("LO") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "0";
        }
    }
}
