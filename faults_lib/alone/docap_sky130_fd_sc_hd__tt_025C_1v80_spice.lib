/* Written by docap 0.1 from its own ngspice runs: view spice,
   netlist spice, models discrete /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt,
   corner tt_025C_1v80 (25.0 C, 1.8 V). Header, thresholds, grids and driver waveform from sky130_fd_sc_hd__tt_025C_1v80.lib.
   Power: internal_power is the energy per event drawn from the supplies at Vdd (VPWR and the n-well VPB), integrated from the start of each delay run until the output is within 0.2 % of its rail, minus 1/2 C_load Vdd^2 (OpenSTA's switching energy of the output net); in library energy units (capacitive_load_unit x voltage_unit^2 = 1 pJ). Input pins: the supply energy of an input edge that moves no output, per held side vector (when). leakage_power: Vdd x DC supply current per input state, in leakage_power_unit (1nW); cell_leakage_power: the mean over the states (a tie cell, whose netlist holds no junction: 0 when every source reads within 1e-16 A). max_capacitance: the load where our own worst output transition reaches max_transition, confirmed by a fresh run.
   Not written, 1 cell(s) whose characterisation failed:
   - sky130_fd_sc_hd__nand2_1: a deck includes "/work/main/faults/alone/models/f7d78525c202df749ca32e23d218d3631653017a8ecdff4f9ce11243a8c8076d.lib", which cannot be read
   Accuracy gate (a): each cell's median |error| per class (capacitance, delay, transition, constraint) against the kit's tt_025C_1v80 tables <= 25 % (spice netlist); 1 cell(s) met it. The library's medians over them: cap 13.0 % (3 values), delay 15.5 % (98 values), slew 13.6 % (98 values). */
library ("docap_sky130_fd_sc_hd__tt_025C_1v80_spice") {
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
    nom_temperature : 25;
    nom_voltage : 1.8;
    default_operating_conditions : "tt_025C_1v80";
    operating_conditions ("tt_025C_1v80") {
        process : 1;
        temperature : 25;
        voltage : 1.8;
    }
    voltage_map ("VPWR", 1.8);
    voltage_map ("VGND", 0);
    voltage_map ("VPB", 1.8);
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
    lu_table_template ("docap_del_7x7_447f5d07") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        leakage_power () {
            value : 0.000198035;
            when : "!A";
        }
        leakage_power () {
            value : 0.00150348;
            when : "A";
        }
        cell_leakage_power : 0.000850759;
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
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00200164;
            rise_capacitance : 0.00209958;
            fall_capacitance : 0.00190369;
            max_transition : 1.5;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 0.158682;
            max_transition : 1.5;
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.00583994, 0.00739675, 0.011266, 0.0210905, 0.0468634, 0.11543, 0.298416", \
                        "0.00572758, 0.00720815, 0.0110336, 0.0209146, 0.0467732, 0.115392, 0.298401", \
                        "0.00569, 0.00710056, 0.0108432, 0.0206878, 0.0466114, 0.115314, 0.298369", \
                        "0.00575057, 0.00711241, 0.0107613, 0.0205069, 0.0463977, 0.115169, 0.298299", \
                        "0.00601385, 0.00731924, 0.0108768, 0.0204859, 0.0462442, 0.11498, 0.298176", \
                        "0.00681437, 0.00801854, 0.0114317, 0.0208432, 0.0463625, 0.11489, 0.298027", \
                        "0.00899788, 0.00999408, 0.0131134, 0.022182, 0.0472549, 0.115311, 0.298081");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("-0.00292424, -0.00407803, -0.00749395, -0.0170346, -0.0427531, -0.11153, -0.295225", \
                        "-0.00315914, -0.00430568, -0.00765975, -0.0171168, -0.0427876, -0.111543, -0.29523", \
                        "-0.00332528, -0.00453637, -0.00789829, -0.0172635, -0.0428566, -0.111572, -0.295241", \
                        "-0.00336024, -0.00465538, -0.00810838, -0.0174804, -0.0429839, -0.111629, -0.295264", \
                        "-0.00315522, -0.00453739, -0.00813527, -0.0176497, -0.0431585, -0.111728, -0.295308", \
                        "-0.00236352, -0.00388564, -0.00770257, -0.0174862, -0.0432137, -0.111828, -0.295365", \
                        "-0.00012112, -0.00185203, -0.00605076, -0.0163569, -0.0426248, -0.111638, -0.295325");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("docap_del_7x7_447f5d07") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.0160143, 0.0223238, 0.0380783, 0.0781765, 0.183425, 0.463442, 1.21073", \
                        "0.0220311, 0.0279998, 0.0435399, 0.0838141, 0.189369, 0.469578, 1.21695", \
                        "0.0341083, 0.0420438, 0.0574252, 0.0974853, 0.203253, 0.483754, 1.2313", \
                        "0.0530632, 0.0661101, 0.0892177, 0.130357, 0.235885, 0.516604, 1.26441", \
                        "0.0839672, 0.105059, 0.142962, 0.204505, 0.312534, 0.592916, 1.34089", \
                        "0.138955, 0.170656, 0.230593, 0.331042, 0.487208, 0.770462, 1.51783", \
                        "0.24646, 0.29135, 0.379954, 0.537862, 0.792361, 1.1803, 1.92785");
                }
                cell_fall ("docap_del_7x7_447f5d07") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.00953338, 0.0122396, 0.0189137, 0.0359926, 0.081126, 0.201439, 0.522632", \
                        "0.0127679, 0.0165189, 0.023574, 0.0407534, 0.0859536, 0.206296, 0.527501", \
                        "0.0162284, 0.0221696, 0.0330363, 0.0518856, 0.0971284, 0.217507, 0.538728", \
                        "0.0184102, 0.0278328, 0.0450582, 0.0740504, 0.123139, 0.24344, 0.564645", \
                        "0.0143949, 0.029407, 0.0567746, 0.102635, 0.176682, 0.303652, 0.624545", \
                        "-0.00845718, 0.0152664, 0.0586305, 0.131406, 0.248138, 0.433523, 0.763445", \
                        "-0.0804822, -0.0438969, 0.0239191, 0.138843, 0.323822, 0.615145, 1.07559");
                }
                rise_transition ("docap_del_7x7_447f5d07") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.00999299, 0.017719, 0.0383616, 0.0934811, 0.240671, 0.633716, 1.68328", \
                        "0.0104476, 0.0177244, 0.0383635, 0.0934813, 0.240671, 0.633716, 1.68328", \
                        "0.0169403, 0.0217952, 0.0390018, 0.0934856, 0.240673, 0.633717, 1.68328", \
                        "0.0279776, 0.0360421, 0.0505945, 0.0955212, 0.240674, 0.633717, 1.68328", \
                        "0.0467777, 0.0602323, 0.0832654, 0.122075, 0.244301, 0.633717, 1.68328", \
                        "0.0771026, 0.0991474, 0.138254, 0.199055, 0.300775, 0.638138, 1.68328", \
                        "0.13183, 0.163396, 0.225779, 0.329223, 0.482548, 0.75236, 1.68612");
                }
                fall_transition ("docap_del_7x7_447f5d07") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284");
                    values ("0.00401796, 0.00696714, 0.0151852, 0.0371392, 0.0957663, 0.252321, 0.670374", \
                        "0.00640867, 0.00884151, 0.0156383, 0.0371406, 0.0957669, 0.252321, 0.670374", \
                        "0.0109676, 0.0146511, 0.0216701, 0.0389153, 0.0957687, 0.252323, 0.670375", \
                        "0.0190499, 0.0248627, 0.0353411, 0.0536891, 0.0997805, 0.252323, 0.670375", \
                        "0.0337327, 0.0429872, 0.0593286, 0.0867909, 0.133158, 0.259323, 0.670375", \
                        "0.0612012, 0.0757058, 0.101436, 0.144006, 0.213485, 0.330371, 0.680231", \
                        "0.114239, 0.136553, 0.177015, 0.243923, 0.351255, 0.52483, 0.826007");
                }
            }
        }
    }
}
