/* Written by docap 0.1 from its own ngspice runs: view spice,
   netlist magic, models /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice section tt. */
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
    lu_table_template ("docap_del_7x7_0") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
    }
    lu_table_template ("docap_del_7x7_1") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
    }
    lu_table_template ("docap_del_7x7_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
    }
    cell ("sky130_fd_sc_hd__clkinv_8") {
        area : 16.2656;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.0210397;
            rise_capacitance : 0.0217232;
            fall_capacitance : 0.0203562;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(!A)";
            max_capacitance : 1.38154;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("docap_del_7x7_0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
                    values ("0.0153706, 0.0163983, 0.0200668, 0.0326788, 0.0774675, 0.24345, 0.864538", \
                        "0.0212237, 0.0221746, 0.0256793, 0.0382825, 0.0833266, 0.249474, 0.870618", \
                        "0.03204, 0.03358, 0.0385459, 0.0518816, 0.0969875, 0.263381, 0.884636", \
                        "0.0488398, 0.051345, 0.0593806, 0.0804946, 0.129008, 0.29554, 0.916977", \
                        "0.0751834, 0.0792675, 0.0924248, 0.12699, 0.200037, 0.370049, 0.991592", \
                        "0.118056, 0.124396, 0.145107, 0.200943, 0.320042, 0.543044, 1.16392", \
                        "0.193222, 0.202606, 0.233646, 0.319905, 0.51212, 0.872448, 1.56259");
                }
                cell_fall ("docap_del_7x7_0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
                    values ("0.0168006, 0.0178857, 0.0217754, 0.0351289, 0.082111, 0.255752, 0.905329", \
                        "0.0208516, 0.0218955, 0.0257312, 0.0392784, 0.0867104, 0.260593, 0.910247", \
                        "0.0279757, 0.0296006, 0.0349554, 0.0497547, 0.0974943, 0.271772, 0.921585", \
                        "0.0364159, 0.0389399, 0.0472171, 0.0700352, 0.123082, 0.297678, 0.94775", \
                        "0.0436965, 0.0476431, 0.060606, 0.0961919, 0.176224, 0.357976, 1.00818", \
                        "0.042545, 0.0486262, 0.0686562, 0.12402, 0.248789, 0.4973, 1.14806", \
                        "0.0157202, 0.0248166, 0.0549245, 0.139169, 0.332579, 0.718988, 1.47337");
                }
                rise_transition ("docap_del_7x7_0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
                    values ("0.00911954, 0.0103157, 0.0148224, 0.0316784, 0.0947738, 0.331074, 1.21623", \
                        "0.00984535, 0.0108141, 0.0148337, 0.0316778, 0.0947739, 0.331074, 1.21623", \
                        "0.0162969, 0.0173791, 0.0201494, 0.0331821, 0.0947806, 0.331076, 1.21623", \
                        "0.0269527, 0.0284327, 0.033202, 0.0468166, 0.0971072, 0.331077, 1.21623", \
                        "0.0463594, 0.0487483, 0.0564101, 0.0765175, 0.123624, 0.331516, 1.21623", \
                        "0.0791109, 0.0830853, 0.0959418, 0.129357, 0.199017, 0.370981, 1.21623", \
                        "0.137332, 0.143302, 0.163233, 0.218147, 0.333213, 0.548177, 1.24795");
                }
                fall_transition ("docap_del_7x7_0") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00187299, 0.00701619, 0.0262825, 0.0984538, 0.368806, 1.38154");
                    values ("0.00834492, 0.00949991, 0.0138421, 0.0301263, 0.0911536, 0.319778, 1.1762", \
                        "0.00891848, 0.00990023, 0.0138497, 0.0301291, 0.0911541, 0.319778, 1.1762", \
                        "0.0145926, 0.0157301, 0.0193582, 0.0319191, 0.0911574, 0.31978, 1.1762", \
                        "0.0245634, 0.0262369, 0.0316717, 0.046631, 0.0947524, 0.31978, 1.1762", \
                        "0.0420338, 0.0446884, 0.053217, 0.0758784, 0.127602, 0.321688, 1.1762", \
                        "0.0724969, 0.0766625, 0.0901079, 0.125782, 0.203596, 0.376237, 1.1762", \
                        "0.128445, 0.134627, 0.154933, 0.210426, 0.332294, 0.572727, 1.23311");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.7584;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00433072;
            rise_capacitance : 0.00441898;
            fall_capacitance : 0.00424246;
        }
        pin ("B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00442554;
            rise_capacitance : 0.00445418;
            fall_capacitance : 0.0043969;
        }
        pin ("Y") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A&B) | (!A&!B)";
            max_capacitance : 0.0695901;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0941496, 0.104351, 0.127183, 0.178253, 0.293095, 0.553067, 1.14367", \
                        "0.0990167, 0.109313, 0.132311, 0.183606, 0.298704, 0.558832, 1.14952", \
                        "0.111237, 0.121548, 0.144615, 0.196116, 0.311514, 0.571957, 1.16284", \
                        "0.138436, 0.148685, 0.171661, 0.223109, 0.33865, 0.59942, 1.19062", \
                        "0.195852, 0.207515, 0.232436, 0.284226, 0.399746, 0.660686, 1.25226", \
                        "0.297201, 0.313295, 0.346651, 0.412628, 0.539807, 0.801576, 1.39362", \
                        "0.467737, 0.492453, 0.543116, 0.639834, 0.812893, 1.12051, 1.7193");
                }
                cell_fall ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0363873, 0.0402855, 0.0488135, 0.0674372, 0.108587, 0.200939, 0.410126", \
                        "0.0413357, 0.0452657, 0.0538426, 0.0725176, 0.113695, 0.206054, 0.415247", \
                        "0.0508884, 0.0548346, 0.0634647, 0.0822329, 0.123494, 0.215897, 0.425115", \
                        "0.0675616, 0.0723394, 0.0822871, 0.102409, 0.144055, 0.23671, 0.446068", \
                        "0.0904053, 0.097415, 0.111608, 0.138627, 0.188444, 0.284258, 0.494242", \
                        "0.110704, 0.121889, 0.144443, 0.1866, 0.259624, 0.382224, 0.604211", \
                        "0.102754, 0.121126, 0.158046, 0.226544, 0.343229, 0.529529, 0.823345");
                }
                rise_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.07616, 0.0895078, 0.11986, 0.188859, 0.345689, 0.70225, 1.5132", \
                        "0.0761579, 0.0895068, 0.11986, 0.188851, 0.345695, 0.702251, 1.5132", \
                        "0.0761532, 0.0895058, 0.11986, 0.188856, 0.34569, 0.70226, 1.5132", \
                        "0.0766393, 0.0895612, 0.119803, 0.188848, 0.345691, 0.70226, 1.5132", \
                        "0.0915425, 0.102997, 0.129839, 0.193592, 0.345709, 0.70226, 1.5132", \
                        "0.132307, 0.145424, 0.173692, 0.233787, 0.3689, 0.705535, 1.5132", \
                        "0.214585, 0.231833, 0.267499, 0.338105, 0.477496, 0.774637, 1.52582");
                }
                fall_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0243009, 0.029053, 0.0397132, 0.0636426, 0.117692, 0.240463, 0.519773", \
                        "0.0244096, 0.029173, 0.0398338, 0.0637369, 0.117733, 0.24047, 0.519775", \
                        "0.0249609, 0.0295737, 0.0399912, 0.0637746, 0.117754, 0.24047, 0.519774", \
                        "0.0313309, 0.0357315, 0.0453841, 0.066965, 0.118552, 0.240475, 0.519774", \
                        "0.0484941, 0.0537042, 0.064613, 0.0868363, 0.133209, 0.245195, 0.519778", \
                        "0.0833455, 0.0906925, 0.105537, 0.133676, 0.185838, 0.289295, 0.535272", \
                        "0.149689, 0.160676, 0.182688, 0.22337, 0.293649, 0.415181, 0.648196");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.07708, 0.0829297, 0.0952296, 0.121031, 0.177115, 0.303314, 0.590288", \
                        "0.0812606, 0.0871078, 0.0994104, 0.125246, 0.181388, 0.307626, 0.594655", \
                        "0.089945, 0.0957481, 0.107992, 0.133847, 0.190156, 0.316544, 0.603633", \
                        "0.108359, 0.114196, 0.126464, 0.152403, 0.208991, 0.335719, 0.622985", \
                        "0.136959, 0.143086, 0.155773, 0.182138, 0.239235, 0.366358, 0.653905", \
                        "0.16965, 0.17655, 0.190267, 0.21748, 0.274756, 0.402344, 0.690517", \
                        "0.184877, 0.193857, 0.210744, 0.24109, 0.299682, 0.427149, 0.715498");
                }
                cell_fall ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0870666, 0.0919644, 0.101944, 0.121963, 0.16371, 0.256005, 0.465045", \
                        "0.0925475, 0.0974447, 0.107427, 0.127454, 0.169207, 0.261503, 0.470544", \
                        "0.10587, 0.110753, 0.120716, 0.140744, 0.182522, 0.274842, 0.483896", \
                        "0.137639, 0.142487, 0.152416, 0.172455, 0.214317, 0.306742, 0.515869", \
                        "0.203411, 0.2086, 0.219028, 0.239648, 0.281866, 0.374416, 0.583641", \
                        "0.312231, 0.318657, 0.330925, 0.353526, 0.397227, 0.49037, 0.699811", \
                        "0.48896, 0.497515, 0.513536, 0.541326, 0.589215, 0.683502, 0.892848");
                }
                rise_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0281905, 0.034449, 0.0488518, 0.0824528, 0.160648, 0.340186, 0.749355", \
                        "0.0282054, 0.0344685, 0.0488754, 0.0824881, 0.160712, 0.340299, 0.749539", \
                        "0.0282524, 0.0345301, 0.0489275, 0.0825133, 0.160723, 0.340318, 0.749571", \
                        "0.0290496, 0.0351849, 0.0493725, 0.0826858, 0.160754, 0.340321, 0.749575", \
                        "0.0316835, 0.0376766, 0.05153, 0.0842123, 0.161517, 0.340526, 0.749575", \
                        "0.0381862, 0.0437534, 0.0565573, 0.0873865, 0.162866, 0.341382, 0.750089", \
                        "0.0524712, 0.0581112, 0.0699415, 0.0972083, 0.167342, 0.342417, 0.750881");
                }
                fall_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0234202, 0.0279659, 0.0380149, 0.0605739, 0.112794, 0.234411, 0.51336", \
                        "0.0234274, 0.0279725, 0.0380185, 0.060576, 0.112795, 0.234412, 0.513361", \
                        "0.0234748, 0.0280181, 0.0380668, 0.0605989, 0.1128, 0.234415, 0.513363", \
                        "0.0236597, 0.0281879, 0.0382186, 0.0606907, 0.112828, 0.234419, 0.513363", \
                        "0.0268629, 0.0311573, 0.0407625, 0.0625303, 0.113655, 0.234553, 0.513378", \
                        "0.0357827, 0.0399146, 0.0488339, 0.068967, 0.117585, 0.236367, 0.513977", \
                        "0.05128, 0.0559977, 0.0653506, 0.0842771, 0.128029, 0.240393, 0.515437");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0813113, 0.0916316, 0.114631, 0.165875, 0.280849, 0.540897, 1.13154", \
                        "0.0845337, 0.0949958, 0.118252, 0.169863, 0.285236, 0.545537, 1.13632", \
                        "0.0953264, 0.105759, 0.129063, 0.180924, 0.296727, 0.557488, 1.14856", \
                        "0.124021, 0.134291, 0.157328, 0.208943, 0.324806, 0.585959, 1.17746", \
                        "0.187815, 0.200236, 0.225645, 0.276825, 0.391961, 0.652852, 1.2446", \
                        "0.292853, 0.311568, 0.349809, 0.422502, 0.55084, 0.810003, 1.40082", \
                        "0.466222, 0.494012, 0.551338, 0.6614, 0.855649, 1.17606, 1.76547");
                }
                cell_fall ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0295742, 0.0332915, 0.0415187, 0.0597824, 0.100604, 0.192664, 0.401623", \
                        "0.0345616, 0.0384258, 0.0468707, 0.0653666, 0.106346, 0.19847, 0.407456", \
                        "0.0437448, 0.0477935, 0.0564346, 0.0752054, 0.116446, 0.208727, 0.417788", \
                        "0.0572182, 0.0626563, 0.0735623, 0.0946876, 0.136734, 0.229509, 0.438818", \
                        "0.0725208, 0.0809441, 0.0974347, 0.127344, 0.179571, 0.276521, 0.486753", \
                        "0.0791233, 0.0929521, 0.119747, 0.167368, 0.245868, 0.372404, 0.596123", \
                        "0.0473599, 0.070696, 0.115377, 0.193563, 0.319853, 0.513981, 0.81285");
                }
                rise_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0760267, 0.0894179, 0.119823, 0.188854, 0.34569, 0.702251, 1.5132", \
                        "0.0759932, 0.0893984, 0.119815, 0.188845, 0.345696, 0.702251, 1.5132", \
                        "0.0758411, 0.0893041, 0.119778, 0.188848, 0.34569, 0.70226, 1.5132", \
                        "0.0775845, 0.0900437, 0.119358, 0.188764, 0.34569, 0.70226, 1.5132", \
                        "0.102854, 0.113402, 0.137284, 0.196373, 0.345527, 0.70226, 1.5132", \
                        "0.153635, 0.169329, 0.200705, 0.259949, 0.381495, 0.705497, 1.5132", \
                        "0.238385, 0.262384, 0.309617, 0.395234, 0.541377, 0.810749, 1.52749");
                }
                fall_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0176598, 0.0224525, 0.03324, 0.0573938, 0.111582, 0.234262, 0.513361", \
                        "0.0178966, 0.0227055, 0.0335145, 0.0576258, 0.111697, 0.234286, 0.513365", \
                        "0.0191358, 0.0235923, 0.0338977, 0.0577372, 0.111805, 0.234333, 0.513377", \
                        "0.02663, 0.0310378, 0.0406101, 0.0615306, 0.112742, 0.234455, 0.513417", \
                        "0.0442227, 0.0496477, 0.0607057, 0.0828073, 0.128604, 0.239471, 0.513585", \
                        "0.0792885, 0.0869638, 0.102223, 0.130578, 0.182404, 0.285015, 0.529506", \
                        "0.14882, 0.159519, 0.181167, 0.221461, 0.291244, 0.411992, 0.643923");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0760366, 0.0818884, 0.0941675, 0.11984, 0.175624, 0.301507, 0.588321", \
                        "0.0799212, 0.0857604, 0.098028, 0.12374, 0.179612, 0.305531, 0.59233", \
                        "0.0896171, 0.0953816, 0.107543, 0.133271, 0.189398, 0.315555, 0.602435", \
                        "0.110744, 0.116575, 0.128795, 0.154641, 0.211148, 0.337796, 0.624943", \
                        "0.139353, 0.145421, 0.158024, 0.184391, 0.241894, 0.369089, 0.656576", \
                        "0.16994, 0.176802, 0.190321, 0.217177, 0.274282, 0.402243, 0.691041", \
                        "0.180525, 0.189588, 0.206483, 0.236372, 0.29414, 0.421371, 0.710094");
                }
                cell_fall ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0887677, 0.0929142, 0.10169, 0.120212, 0.160586, 0.251901, 0.460367", \
                        "0.0933789, 0.0975274, 0.106318, 0.124874, 0.165281, 0.256613, 0.465087", \
                        "0.105669, 0.109839, 0.118693, 0.137357, 0.177865, 0.269232, 0.477703", \
                        "0.1362, 0.140484, 0.149537, 0.168491, 0.209281, 0.300795, 0.509286", \
                        "0.196452, 0.201266, 0.211181, 0.231252, 0.272915, 0.364649, 0.573158", \
                        "0.294764, 0.300799, 0.312612, 0.334895, 0.378426, 0.47145, 0.680556", \
                        "0.455118, 0.463285, 0.478929, 0.506687, 0.554926, 0.649335, 0.858614");
                }
                rise_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.0282062, 0.0344695, 0.0488859, 0.0825108, 0.160732, 0.34032, 0.749577", \
                        "0.0282151, 0.0344791, 0.0488941, 0.0825117, 0.160732, 0.34032, 0.749577", \
                        "0.0282956, 0.0345508, 0.0489684, 0.0825387, 0.160736, 0.340321, 0.749577", \
                        "0.0295573, 0.0356739, 0.0496884, 0.0828145, 0.16078, 0.340324, 0.749577", \
                        "0.0321859, 0.0381114, 0.0519456, 0.0848412, 0.162322, 0.340876, 0.749578", \
                        "0.0396809, 0.0449111, 0.0571775, 0.0876179, 0.163336, 0.342588, 0.750946", \
                        "0.0552778, 0.0606451, 0.0717427, 0.0977907, 0.167292, 0.34291, 0.752126");
                }
                fall_transition ("docap_del_7x7_1") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0005, 0.00113824, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901");
                    values ("0.02842, 0.0331363, 0.0434731, 0.0663942, 0.118868, 0.24063, 0.519775", \
                        "0.0284577, 0.0331719, 0.0434971, 0.0664045, 0.11887, 0.240631, 0.519777", \
                        "0.0286282, 0.0333092, 0.0435944, 0.0664382, 0.118874, 0.240629, 0.519777", \
                        "0.0291056, 0.033752, 0.0439011, 0.0665908, 0.118911, 0.240633, 0.519776", \
                        "0.0305497, 0.0352256, 0.0454341, 0.0680822, 0.119689, 0.240865, 0.519779", \
                        "0.036504, 0.0411828, 0.0509231, 0.0720115, 0.121421, 0.241152, 0.519455", \
                        "0.0500981, 0.0555898, 0.0662133, 0.0866184, 0.131227, 0.243514, 0.519039");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__ebufn_2") {
        area : 11.2608;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pin ("A") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00183145;
            rise_capacitance : 0.00193591;
            fall_capacitance : 0.00172699;
        }
        pin ("TE_B") {
            direction : "input";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : 0.00405679;
            rise_capacitance : 0.00416796;
            fall_capacitance : 0.00394562;
        }
        pin ("Z") {
            direction : "output";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            function : "(A)";
            three_state : "(TE_B)";
            max_capacitance : 0.128191;
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.108602, 0.115147, 0.131346, 0.170962, 0.267324, 0.504584, 1.09661", \
                        "0.11333, 0.119871, 0.136064, 0.175687, 0.272087, 0.509372, 1.1014", \
                        "0.124288, 0.130779, 0.146871, 0.186378, 0.282831, 0.520312, 1.11247", \
                        "0.148626, 0.154993, 0.170848, 0.210078, 0.306596, 0.544632, 1.13731", \
                        "0.188476, 0.194753, 0.210382, 0.249252, 0.345359, 0.583656, 1.17698", \
                        "0.23958, 0.245904, 0.261401, 0.299618, 0.395081, 0.633232, 1.22685", \
                        "0.288906, 0.296085, 0.312732, 0.351146, 0.44519, 0.682059, 1.27577");
                }
                cell_fall ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.130897, 0.134331, 0.14224, 0.159459, 0.196149, 0.279028, 0.48156", \
                        "0.136079, 0.139515, 0.14743, 0.164661, 0.201363, 0.284249, 0.486783", \
                        "0.14897, 0.152402, 0.160312, 0.17754, 0.214253, 0.297149, 0.49969", \
                        "0.180386, 0.183804, 0.19169, 0.208906, 0.245649, 0.328598, 0.531179", \
                        "0.253081, 0.256522, 0.264452, 0.281769, 0.318707, 0.40185, 0.604558", \
                        "0.384107, 0.388298, 0.397739, 0.417427, 0.456986, 0.541752, 0.744399", \
                        "0.592523, 0.598005, 0.610308, 0.635391, 0.681998, 0.771469, 0.97494");
                }
                rise_transition ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.0660754, 0.074266, 0.0948411, 0.146397, 0.275296, 0.598182, 1.40848", \
                        "0.0660769, 0.0742668, 0.0948417, 0.146398, 0.275296, 0.598182, 1.40848", \
                        "0.0660909, 0.0742765, 0.0948488, 0.1464, 0.275299, 0.598183, 1.40848", \
                        "0.0661649, 0.0743349, 0.0948666, 0.146398, 0.275297, 0.598184, 1.40848", \
                        "0.0678907, 0.0758304, 0.0959578, 0.146897, 0.275425, 0.598183, 1.40848", \
                        "0.0732753, 0.0804888, 0.0992106, 0.148539, 0.276384, 0.598698, 1.40848", \
                        "0.0887405, 0.0950196, 0.111151, 0.155235, 0.278286, 0.599737, 1.4093");
                }
                fall_transition ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.036368, 0.0390272, 0.0455832, 0.0616828, 0.101832, 0.205489, 0.473614", \
                        "0.0363705, 0.0390306, 0.0455853, 0.0616811, 0.101831, 0.205489, 0.473614", \
                        "0.0364146, 0.0390672, 0.0456225, 0.0617086, 0.101842, 0.205491, 0.473615", \
                        "0.0365123, 0.0391644, 0.0457278, 0.0617935, 0.101875, 0.205499, 0.473616", \
                        "0.0381541, 0.040689, 0.047001, 0.0626832, 0.102326, 0.205617, 0.473623", \
                        "0.0508108, 0.0532593, 0.0591268, 0.0733846, 0.11006, 0.209264, 0.474216", \
                        "0.0731572, 0.0760506, 0.082638, 0.0969887, 0.13012, 0.220875, 0.478473");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "positive_unate";
                timing_type : "three_state_disable";
                rise_transition ("scalar") {
                    values ("0");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
                cell_rise ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.177721, 0.18595, 0.205878, 0.253142, 0.365695, 0.641685, 1.33116", \
                        "0.181652, 0.189913, 0.209972, 0.257611, 0.370686, 0.646941, 1.33645", \
                        "0.188361, 0.196533, 0.216546, 0.264604, 0.37894, 0.656495, 1.34665", \
                        "0.198775, 0.206732, 0.226383, 0.274248, 0.389468, 0.668939, 1.36055", \
                        "0.214438, 0.221967, 0.240896, 0.287806, 0.402209, 0.682283, 1.37531", \
                        "0.231872, 0.238957, 0.256747, 0.301379, 0.412873, 0.690921, 1.38389", \
                        "0.228798, 0.236145, 0.253702, 0.296258, 0.403832, 0.676896, 1.36553");
                }
                cell_fall ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.121392, 0.126522, 0.139162, 0.170017, 0.245385, 0.431689, 0.897048", \
                        "0.11181, 0.117043, 0.129873, 0.160986, 0.236595, 0.423058, 0.8885", \
                        "0.0964022, 0.101927, 0.115255, 0.146992, 0.223239, 0.410189, 0.875903", \
                        "0.0723906, 0.0762913, 0.0876213, 0.122328, 0.199738, 0.387508, 0.853782", \
                        "0.0390011, 0.0437595, 0.0554147, 0.0830219, 0.151634, 0.342879, 0.808709", \
                        "-0.0339459, -0.0288879, -0.0166253, 0.0122571, 0.0794828, 0.249168, 0.713937", \
                        "-0.208349, -0.202204, -0.187283, -0.152403, -0.0752816, 0.0914253, 0.517544");
                }
            }
            timing () {
                related_pin : "TE_B";
                timing_sense : "negative_unate";
                timing_type : "three_state_enable";
                cell_rise ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.0745993, 0.0807296, 0.0961535, 0.135023, 0.232845, 0.478434, 1.09503", \
                        "0.0807768, 0.0869131, 0.102347, 0.141226, 0.239052, 0.484641, 1.10124", \
                        "0.0947111, 0.100856, 0.116299, 0.155187, 0.253017, 0.498607, 1.1152", \
                        "0.123606, 0.129785, 0.145251, 0.184135, 0.281963, 0.527557, 1.14416", \
                        "0.178674, 0.186352, 0.204649, 0.246523, 0.344568, 0.590229, 1.20686", \
                        "0.273298, 0.284742, 0.311069, 0.367852, 0.484615, 0.733564, 1.35031", \
                        "0.424712, 0.443819, 0.486946, 0.57614, 0.744841, 1.05354, 1.68085");
                }
                cell_fall ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.0998235, 0.102634, 0.109353, 0.12492, 0.160436, 0.243839, 0.449209", \
                        "0.104648, 0.107458, 0.114176, 0.129743, 0.165259, 0.248662, 0.454032", \
                        "0.117609, 0.120418, 0.127136, 0.142701, 0.178215, 0.261617, 0.466987", \
                        "0.149595, 0.152406, 0.159125, 0.174695, 0.210214, 0.293616, 0.498984", \
                        "0.215009, 0.217991, 0.225036, 0.241097, 0.27706, 0.360655, 0.566073", \
                        "0.321663, 0.325251, 0.333466, 0.351268, 0.389236, 0.474318, 0.680258", \
                        "0.492186, 0.496893, 0.507509, 0.529544, 0.572598, 0.661383, 0.868331");
                }
                rise_transition ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.0740087, 0.0830405, 0.105797, 0.16326, 0.307259, 0.667232, 1.57028", \
                        "0.0740286, 0.0830538, 0.105808, 0.16329, 0.307267, 0.667233, 1.57028", \
                        "0.0740757, 0.0830887, 0.105833, 0.163315, 0.307276, 0.667233, 1.57028", \
                        "0.0760085, 0.0846771, 0.106695, 0.163427, 0.307258, 0.667233, 1.57028", \
                        "0.093619, 0.101382, 0.120755, 0.172203, 0.309051, 0.667227, 1.57028", \
                        "0.143622, 0.152388, 0.173526, 0.222863, 0.341715, 0.674279, 1.57028", \
                        "0.260731, 0.270801, 0.295081, 0.350375, 0.473949, 0.761745, 1.58685");
                }
                fall_transition ("docap_del_7x7_2") {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
                    index_2 ("0.0032537, 0.00400938, 0.00590717, 0.0106732, 0.0226425, 0.0527016, 0.128191");
                    values ("0.0310491, 0.0340364, 0.0413624, 0.0591018, 0.102412, 0.211588, 0.489744", \
                        "0.0310483, 0.0340395, 0.0413633, 0.0591012, 0.102412, 0.211587, 0.489744", \
                        "0.0310756, 0.0340704, 0.0413869, 0.0591141, 0.10242, 0.211591, 0.489745", \
                        "0.031125, 0.0341127, 0.0414069, 0.0591443, 0.102434, 0.211596, 0.489746", \
                        "0.0337979, 0.0366293, 0.043666, 0.0607891, 0.103306, 0.211824, 0.489762", \
                        "0.0421174, 0.0447482, 0.0512709, 0.0672872, 0.107825, 0.214169, 0.490328", \
                        "0.0579061, 0.0605571, 0.0669842, 0.0823007, 0.119785, 0.220071, 0.492063");
                }
            }
        }
    }
}
