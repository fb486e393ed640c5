/* Written by docap 0.1 from its own ngspice runs: view spice,
   netlist magic, models discrete /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice section tt,
   corner tt_025C_1v80 (25.0 C, 1.8 V). Header, thresholds, grids and driver waveform from sky130_fd_sc_hd__tt_025C_1v80.lib.
   Sequential constraints: the smallest skew at which the output still ends right within 10 % clock-to-output push-out
   (the kit's violation_delay_degrade_pct), or within a glitch of 10 % of Vdd where it must hold, found by bisection
   in ngspice to 0.5 ps; min_pulse_width is at least the pulse's two full ramps.
   Power: internal_power is the energy per event drawn from the supplies at Vdd (VPWR and the n-well VPB), integrated from the start of each delay run until the output is within 0.2 % of its rail, minus 1/2 C_load Vdd^2 (OpenSTA's switching energy of the output net); in library energy units (capacitive_load_unit x voltage_unit^2 = 1 pJ). Input pins: the supply energy of an input edge that moves no output, per held side vector (when). leakage_power: Vdd x DC supply current per input state, in leakage_power_unit (1nW); cell_leakage_power: the mean over the states (a tie cell, whose netlist holds no junction: 0 when every source reads within 1e-16 A). max_capacitance: the load where our own worst output transition reaches max_transition, confirmed by a fresh run.
   Sequential cells' power (OpenSTA sums an input pin's groups as energy x when-duty x the pin's toggle density, a plain group with duty 1, and an output's group related to pin P as energy x the output's toggle density): each input pin has one plain internal_power group, the mean supply energy of its edge over the vectors (other pins and the stored state) where that edge moves no output: the clock's with next_state = IQ (D = Q), a data, scan or enable pin's with the clock at its idle level (a flip-flop's master latch open, a latch closed, a clock gate's latch open), an async pin's deassert and its assert where the output already holds its value. An output's group related to P is the increment of the event that moves it: the event's supply energy on the timing tables' own delay points, less P's plain-group energy of that edge at that slew (a clock edge that moves Q counts CLK's group plus Q's increment), less 1/2 C_load Vdd^2, shared equally by the outputs the event moves. leakage_power per reachable state (inputs and the stored state through the outputs), each loaded by the cell's own inputs and held to 1 s in a transient, the currents read at its end and extrapolated to gmin 0. */
library ("docap_sky130_fd_sc_hd__tt_025C_1v80_spice_magic") {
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
    lu_table_template ("docap_del_7x7_7d55a132") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
    }
    lu_table_template ("docap_mpw_3_0c7a6769") {
        variable_1 : "related_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
    }
    lu_table_template ("docap_con_3x3_27898d79") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1 ("0.01, 0.5, 1.5");
        index_2 ("0.01, 0.5, 1.5");
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        area : 25.024;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
            clear : "!RESET_B";
        }
        leakage_power () {
            value : 0.0134285;
            when : "!CLK&!D&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.013479;
            when : "!CLK&!D&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0166869;
            when : "!CLK&!D&RESET_B&Q";
        }
        leakage_power () {
            value : 0.0175766;
            when : "!CLK&D&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.017606;
            when : "!CLK&D&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0206111;
            when : "!CLK&D&RESET_B&Q";
        }
        leakage_power () {
            value : 0.00864288;
            when : "CLK&!D&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.00872745;
            when : "CLK&!D&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0164835;
            when : "CLK&!D&RESET_B&Q";
        }
        leakage_power () {
            value : 0.017879;
            when : "CLK&D&!RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0179636;
            when : "CLK&D&RESET_B&!Q";
        }
        leakage_power () {
            value : 0.0255171;
            when : "CLK&D&RESET_B&Q";
        }
        cell_leakage_power : 0.0162168;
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
        pin ("CLK") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00191114;
            rise_capacitance : 0.00202438;
            fall_capacitance : 0.0017979;
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                rise_constraint ("docap_mpw_3_0c7a6769") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.148401, 0.833383, 2.50005");
                }
                fall_constraint ("docap_mpw_3_0c7a6769") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.182142, 0.833383, 2.50005");
                }
            }
            max_transition : 1.5;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.0175709, 0.0174894, 0.0172996, 0.0169255, 0.0165706, 0.0165084, 0.0171276");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.0269168, 0.026743, 0.0265069, 0.0262432, 0.0259611, 0.0259408, 0.0265908");
                }
            }
        }
        pin ("D") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00203203;
            rise_capacitance : 0.00213721;
            fall_capacitance : 0.00192686;
            clock : "false";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("docap_con_3x3_27898d79") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.0724721, 0.1873, 0.265352", \
                        "0.000338086, 0.104191, 0.167361", \
                        "-0.00622766, 0.0926574, 0.151197");
                }
                fall_constraint ("docap_con_3x3_27898d79") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.102987, 0.328281, 0.659049", \
                        "-0.00135234, 0.216699, 0.540555", \
                        "-0.0679627, 0.1462, 0.464573");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("docap_con_3x3_27898d79") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.029561, -0.133206, -0.184934", \
                        "0.0240041, -0.072233, -0.118627", \
                        "0.0273476, -0.0660465, -0.112764");
                }
                fall_constraint ("docap_con_3x3_27898d79") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.0209788, -0.218065, -0.445955", \
                        "0.0821549, -0.120388, -0.386981", \
                        "0.142965, -0.0564281, -0.327313");
                }
            }
            max_transition : 1.5;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.0134057, 0.0133376, 0.0132569, 0.0131531, 0.0130327, 0.0130666, 0.0135891");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.0196986, 0.0195784, 0.0194379, 0.0193139, 0.0192326, 0.0193864, 0.0200976");
                }
            }
        }
        pin ("RESET_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00383287;
            rise_capacitance : 0.00383308;
            fall_capacitance : 0.00383266;
            clock : "false";
            timing () {
                related_pin : "CLK";
                timing_type : "recovery_rising";
                rise_constraint ("docap_con_3x3_27898d79") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("-0.186425, -0.0378656, 0.315174", \
                        "-0.329634, -0.198312, 0.0968254", \
                        "-0.432687, -0.310675, -0.0460349");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "removal_rising";
                rise_constraint ("docap_con_3x3_27898d79") {
                    index_1 ("0.01, 0.5, 1.5");
                    index_2 ("0.01, 0.5, 1.5");
                    values ("0.267956, 0.419565, 0.703726", \
                        "0.394208, 0.54328, 0.820772", \
                        "0.491173, 0.634495, 0.903805");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_type : "min_pulse_width";
                fall_constraint ("docap_mpw_3_0c7a6769") {
                    index_1 ("0.01, 0.5, 1.5");
                    values ("0.167146, 0.833383, 2.50005");
                }
            }
            max_transition : 1.5;
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("-0.00572018, -0.00572261, -0.00572985, -0.00572487, -0.00572222, -0.0057142, -0.00569927");
                }
                fall_power ("power_inputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    values ("0.00574877, 0.0057416, 0.00573909, 0.00573781, 0.00573819, 0.00573932, 0.00574029");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "IQ";
            max_capacitance : 0.160495;
            max_transition : 1.5;
            internal_power () {
                related_pin : "CLK";
                rise_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.0199934, 0.0213813, 0.0250563, 0.0347118, 0.0600799, 0.126852, 0.302873", \
                        "0.0199949, 0.0213865, 0.0250553, 0.0347098, 0.0600799, 0.126851, 0.302895", \
                        "0.0200067, 0.0213982, 0.0250688, 0.034722, 0.060091, 0.126866, 0.302945", \
                        "0.0199741, 0.0213616, 0.0250328, 0.0346872, 0.0600539, 0.126829, 0.302995", \
                        "0.0199046, 0.0212973, 0.0249701, 0.0346147, 0.0599797, 0.126761, 0.303092", \
                        "0.0198413, 0.0212265, 0.024895, 0.0345431, 0.0598977, 0.126674, 0.303241", \
                        "0.019787, 0.02117, 0.0248367, 0.0344773, 0.0598223, 0.126586, 0.303302");
                }
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.0204883, 0.0192184, 0.015835, 0.00667302, -0.0181305, -0.0845026, -0.260996", \
                        "0.020474, 0.0192051, 0.0158235, 0.00666221, -0.0181471, -0.084514, -0.261012", \
                        "0.0204601, 0.0191908, 0.0158062, 0.00663731, -0.0181597, -0.0845378, -0.261033", \
                        "0.0204304, 0.0191579, 0.0157736, 0.00661175, -0.0181867, -0.0845732, -0.261066", \
                        "0.0204727, 0.0192055, 0.0158236, 0.00665435, -0.0181434, -0.0845313, -0.261025", \
                        "0.020568, 0.0192922, 0.0159081, 0.00674681, -0.0180529, -0.084449, -0.260946", \
                        "0.0207221, 0.0194442, 0.0160581, 0.00689768, -0.0179015, -0.0843037, -0.2608");
                }
            }
            internal_power () {
                related_pin : "RESET_B";
                fall_power ("power_outputs_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.0270536, 0.025785, 0.0223966, 0.0132397, -0.0115573, -0.0779219, -0.254409", \
                        "0.0268809, 0.0256112, 0.0222259, 0.0130691, -0.0117255, -0.0780916, -0.25458", \
                        "0.0266517, 0.0253796, 0.0219903, 0.0128284, -0.0119643, -0.0783294, -0.25482", \
                        "0.0264202, 0.0251433, 0.021742, 0.0125636, -0.012224, -0.0785835, -0.255063", \
                        "0.026207, 0.0249159, 0.0214773, 0.0122551, -0.0125232, -0.0788388, -0.255286", \
                        "0.0260897, 0.0247495, 0.0212427, 0.0119517, -0.0128528, -0.0791339, -0.255537", \
                        "0.0266293, 0.0252203, 0.0216104, 0.0121999, -0.0126957, -0.0789921, -0.255362");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_sense : "non_unate";
                timing_type : "rising_edge";
                cell_rise ("docap_del_7x7_7d55a132") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.279505, 0.287892, 0.306505, 0.348469, 0.452327, 0.723995, 1.44277", \
                        "0.284263, 0.292651, 0.311259, 0.353221, 0.457077, 0.728748, 1.44752", \
                        "0.295378, 0.303764, 0.322376, 0.364334, 0.468183, 0.739844, 1.45861", \
                        "0.320932, 0.329314, 0.347927, 0.389879, 0.493717, 0.765369, 1.48412", \
                        "0.367369, 0.375759, 0.394366, 0.43631, 0.540135, 0.811773, 1.53052", \
                        "0.430725, 0.439109, 0.457727, 0.499671, 0.603479, 0.875097, 1.59384", \
                        "0.503364, 0.511769, 0.530404, 0.57235, 0.676146, 0.947753, 1.66651");
                }
                cell_fall ("docap_del_7x7_7d55a132") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.31993, 0.327234, 0.34195, 0.369617, 0.423483, 0.544019, 0.853039", \
                        "0.32464, 0.331945, 0.346654, 0.374321, 0.428187, 0.548727, 0.857749", \
                        "0.335561, 0.342859, 0.357571, 0.385241, 0.439106, 0.559642, 0.868663", \
                        "0.360658, 0.367953, 0.382671, 0.410337, 0.464204, 0.584744, 0.89376", \
                        "0.405969, 0.413269, 0.427983, 0.455648, 0.509515, 0.630055, 0.939076", \
                        "0.467334, 0.474631, 0.489347, 0.517016, 0.570884, 0.691416, 1.00044", \
                        "0.536275, 0.543579, 0.558299, 0.585967, 0.639837, 0.760368, 1.06939");
                }
                rise_transition ("docap_del_7x7_7d55a132") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.0291103, 0.0363991, 0.0548857, 0.105027, 0.245121, 0.624353, 1.6331", \
                        "0.029116, 0.0364026, 0.0548891, 0.105028, 0.245122, 0.624353, 1.6331", \
                        "0.0291541, 0.0364374, 0.0549111, 0.105037, 0.245123, 0.624354, 1.6331", \
                        "0.0291716, 0.0364466, 0.0549209, 0.105038, 0.245126, 0.624355, 1.6331", \
                        "0.0291765, 0.0364492, 0.0549273, 0.105045, 0.245127, 0.624355, 1.6331", \
                        "0.0291979, 0.0364763, 0.0549518, 0.105059, 0.245132, 0.624357, 1.6331", \
                        "0.0292794, 0.0365583, 0.0550029, 0.105097, 0.245143, 0.624357, 1.6331");
                }
                fall_transition ("docap_del_7x7_7d55a132") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.0266202, 0.0310626, 0.0404846, 0.0614555, 0.113108, 0.255516, 0.653172", \
                        "0.0266225, 0.0310647, 0.0404859, 0.0614572, 0.113109, 0.255516, 0.653172", \
                        "0.0266373, 0.0310814, 0.040499, 0.0614735, 0.113112, 0.255519, 0.653173", \
                        "0.0266472, 0.0310861, 0.040504, 0.0614721, 0.113118, 0.25552, 0.653173", \
                        "0.0266453, 0.0310832, 0.0405049, 0.0614738, 0.113117, 0.25552, 0.653173", \
                        "0.0266435, 0.0310873, 0.040513, 0.0614753, 0.11312, 0.25552, 0.653174", \
                        "0.0266546, 0.0310944, 0.0405098, 0.0614712, 0.113121, 0.255521, 0.653174");
                }
            }
            timing () {
                related_pin : "RESET_B";
                timing_sense : "positive_unate";
                timing_type : "clear";
                cell_fall ("docap_del_7x7_7d55a132") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.145132, 0.152675, 0.167768, 0.197557, 0.25432, 0.374254, 0.685135", \
                        "0.150173, 0.157714, 0.172784, 0.202584, 0.259367, 0.37936, 0.690198", \
                        "0.163006, 0.170548, 0.185595, 0.215362, 0.27217, 0.392252, 0.703025", \
                        "0.195045, 0.202569, 0.217588, 0.247296, 0.304119, 0.424552, 0.735006", \
                        "0.271956, 0.279432, 0.294448, 0.324148, 0.380944, 0.502299, 0.811825", \
                        "0.42455, 0.433999, 0.452408, 0.486468, 0.545857, 0.668838, 0.977336", \
                        "0.671548, 0.684465, 0.710114, 0.756104, 0.82517, 0.955461, 1.26367");
                }
                fall_transition ("docap_del_7x7_7d55a132") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00132718, 0.00352281, 0.00935082, 0.0248204, 0.0658824, 0.174876");
                    values ("0.0279756, 0.03274, 0.0431065, 0.066561, 0.114928, 0.261368, 0.654296", \
                        "0.0279904, 0.032757, 0.0431214, 0.0665738, 0.114945, 0.261362, 0.654253", \
                        "0.0280325, 0.0327953, 0.0431624, 0.0666092, 0.114978, 0.261355, 0.654192", \
                        "0.0280224, 0.0328104, 0.0432021, 0.0666604, 0.115007, 0.261295, 0.653875", \
                        "0.0281608, 0.0329513, 0.0433499, 0.0667697, 0.114957, 0.261019, 0.65289", \
                        "0.0388282, 0.0439859, 0.0544642, 0.07627, 0.121664, 0.261688, 0.65191", \
                        "0.0584127, 0.0653838, 0.0791834, 0.103438, 0.145688, 0.270575, 0.65257");
                }
            }
        }
    }
}
