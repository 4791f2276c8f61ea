/* ipso_rail_tt_1p20V_25C as charz wrote it at commit cc08b1d, without ipso_wellbias_1. Its load index is the
   capacitor on Z alone, so OpenSTA, which adds Z's own capacitance to the net, reads its delays slow. */
library (ipso_rail_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VBIAS, 1.2);
  operating_conditions (ipso_rail_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ipso_rail_tt_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (ipso_ebufn_fs_4) {
    area : 76.2048;
    cell_leakage_power : 385.536;
    leakage_power () {
      value : 542.665;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 208.195;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 550.601;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 240.682;
      when : "A&TE_B";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pg_pin (VBIAS) {
      pg_type : nwell;
      voltage_name : VBIAS;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.3;
      min_capacitance : 0.001;
      capacitance : 0.00789569;
      rise_capacitance : 0.00853443;
      rise_capacitance_range (0.0061562, 0.0109127);
      fall_capacitance : 0.00725695;
      fall_capacitance_range (0.0061566, 0.0083573);
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0705668, 0.114563, 0.143088, 0.189682, 0.26726, 0.396232, 0.61098", \
            "0.100414, 0.143887, 0.172402, 0.219089, 0.296832, 0.425938, 0.640852", \
            "0.122934, 0.166798, 0.195188, 0.241831, 0.319551, 0.44875, 0.663733", \
            "0.156172, 0.200745, 0.229062, 0.27555, 0.353135, 0.482266, 0.697187", \
            "0.201949, 0.246964, 0.275227, 0.321233, 0.398363, 0.527182, 0.741845", \
            "0.260755, 0.306816, 0.334242, 0.379247, 0.455035, 0.582495, 0.796319", \
            "0.333194, 0.381363, 0.408617, 0.451317, 0.52362, 0.647819, 0.858402" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0244434, 0.079036, 0.118237, 0.183424, 0.292922, 0.475351, 0.779637", \
            "0.0249165, 0.0791138, 0.118239, 0.183466, 0.29292, 0.47545, 0.779403", \
            "0.0270194, 0.0797265, 0.11849, 0.183509, 0.292951, 0.475376, 0.77962", \
            "0.0302891, 0.0818149, 0.119767, 0.184062, 0.293164, 0.475435, 0.779616", \
            "0.0379985, 0.0862077, 0.122683, 0.185729, 0.293879, 0.475886, 0.779828", \
            "0.0536985, 0.0956048, 0.12968, 0.189946, 0.296161, 0.477048, 0.780408", \
            "0.0840969, 0.120342, 0.148646, 0.202822, 0.303429, 0.481001, 0.782891" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0865353, 0.118183, 0.135969, 0.163409, 0.207668, 0.2805, 0.401526", \
            "0.11479, 0.145799, 0.163464, 0.190839, 0.235055, 0.307862, 0.428873", \
            "0.141394, 0.1725, 0.190052, 0.217321, 0.261435, 0.334151, 0.455102", \
            "0.17854, 0.211025, 0.228887, 0.25653, 0.301053, 0.373512, 0.494163", \
            "0.227306, 0.26207, 0.280484, 0.307938, 0.351761, 0.424178, 0.545473", \
            "0.289097, 0.326804, 0.346534, 0.375196, 0.418834, 0.489489, 0.608506", \
            "0.365409, 0.406591, 0.428317, 0.45932, 0.505338, 0.576419, 0.692742" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0247753, 0.0533529, 0.0731532, 0.106464, 0.163662, 0.26082, 0.424138", \
            "0.0252672, 0.0535027, 0.0732179, 0.106457, 0.163635, 0.260784, 0.424174", \
            "0.0284356, 0.0549675, 0.0741004, 0.106903, 0.163759, 0.260785, 0.424126", \
            "0.0350919, 0.0604998, 0.0789015, 0.110794, 0.16631, 0.262014, 0.424321", \
            "0.0460778, 0.0704556, 0.0867158, 0.116174, 0.170059, 0.265376, 0.427054", \
            "0.0638852, 0.0882326, 0.10354, 0.129481, 0.178314, 0.26873, 0.42902", \
            "0.0949161, 0.119785, 0.134765, 0.159491, 0.202938, 0.284696, 0.436466" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0467582, 0.0988711, 0.126715, 0.17263, 0.249711, 0.378353, 0.592917", \
            "0.0690943, 0.127599, 0.15537, 0.201146, 0.278119, 0.406699, 0.621254", \
            "0.0791447, 0.149231, 0.177142, 0.222811, 0.299655, 0.428157, 0.642658", \
            "0.0875431, 0.178799, 0.210842, 0.259561, 0.336896, 0.46548, 0.679978", \
            "0.0826657, 0.210665, 0.252846, 0.312892, 0.403199, 0.53894, 0.754235", \
            "0.0330721, 0.223326, 0.292855, 0.375808, 0.494333, 0.661613, 0.903245", \
            "-0.139009, 0.15388, 0.285531, 0.416104, 0.588263, 0.817473, 1.12535" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0438752, 0.0851193, 0.120336, 0.184019, 0.292982, 0.475448, 0.779396", \
            "0.0514215, 0.0892406, 0.121618, 0.184262, 0.292964, 0.475424, 0.779603", \
            "0.0597655, 0.0990742, 0.125861, 0.185005, 0.293132, 0.475426, 0.779355", \
            "0.0702614, 0.122558, 0.144801, 0.194823, 0.297325, 0.475692, 0.779406", \
            "0.0890748, 0.165808, 0.190117, 0.234652, 0.328595, 0.494937, 0.785478", \
            "0.129143, 0.248317, 0.276081, 0.322825, 0.414411, 0.576778, 0.841617", \
            "0.210554, 0.403321, 0.440713, 0.495425, 0.584371, 0.755715, 1.02386" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0862825, 0.118726, 0.136648, 0.164228, 0.208607, 0.281512, 0.402525", \
            "0.112256, 0.144619, 0.162514, 0.190096, 0.234479, 0.307383, 0.428382", \
            "0.133706, 0.166995, 0.184935, 0.212554, 0.256945, 0.329821, 0.450882", \
            "0.163898, 0.200237, 0.218923, 0.247123, 0.291978, 0.364868, 0.485781", \
            "0.200965, 0.243144, 0.263281, 0.292492, 0.337781, 0.411037, 0.532359", \
            "0.240339, 0.29315, 0.316308, 0.34817, 0.39507, 0.468664, 0.589622", \
            "0.274002, 0.34354, 0.37241, 0.409959, 0.461681, 0.53826, 0.660347" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0232772, 0.053861, 0.0738137, 0.107143, 0.164236, 0.261183, 0.424414", \
            "0.0232081, 0.0537204, 0.0736865, 0.107102, 0.16422, 0.261169, 0.424328", \
            "0.0251309, 0.0545471, 0.0741832, 0.107313, 0.164319, 0.261202, 0.424362", \
            "0.0296684, 0.0584913, 0.077602, 0.10997, 0.165925, 0.261962, 0.424413", \
            "0.0385593, 0.0664196, 0.0842519, 0.114973, 0.169335, 0.2643, 0.42595", \
            "0.0540083, 0.0818721, 0.0983536, 0.126329, 0.17701, 0.268339, 0.428169", \
            "0.077671, 0.108407, 0.124417, 0.150297, 0.196363, 0.281666, 0.435842" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.041228, 0.0412485, 0.0412629, 0.0412864, 0.0413242, 0.0414261, 0.041543", \
            "0.0751889, 0.0752113, 0.0752277, 0.0752549, 0.0753004, 0.0753762, 0.0755026", \
            "0.100533, 0.100555, 0.10057, 0.100597, 0.100642, 0.100717, 0.100842", \
            "0.137897, 0.137919, 0.137935, 0.137961, 0.138005, 0.138079, 0.138202", \
            "0.191082, 0.191103, 0.191119, 0.191146, 0.191191, 0.191266, 0.191391", \
            "0.266782, 0.266805, 0.266821, 0.266848, 0.266893, 0.266967, 0.267091", \
            "0.37739, 0.377412, 0.377428, 0.377454, 0.377498, 0.377571, 0.377692" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0163432, 0.0163426, 0.0163423, 0.0163415, 0.0163397, 0.0163496, 0.0163512", \
            "0.0319288, 0.031929, 0.0319289, 0.0319287, 0.0319283, 0.0319292, 0.0319369", \
            "0.0477208, 0.0477213, 0.0477213, 0.0477212, 0.047721, 0.0477206, 0.04772", \
            "0.0739707, 0.0739703, 0.0739704, 0.0739707, 0.0739713, 0.0739723, 0.0739741", \
            "0.116459, 0.116458, 0.116458, 0.116458, 0.116459, 0.116462, 0.116465", \
            "0.185758, 0.185757, 0.185757, 0.185756, 0.185755, 0.185753, 0.18575", \
            "0.301152, 0.301152, 0.301152, 0.301152, 0.301152, 0.301152, 0.301152" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0301804, 0.030202, 0.0302171, 0.030242, 0.0302837, 0.0303552, 0.0304817", \
            "0.0364058, 0.0364275, 0.0364426, 0.0364676, 0.0365094, 0.0365791, 0.0366954", \
            "0.0398899, 0.0399117, 0.0399268, 0.0399519, 0.039994, 0.040064, 0.0401806", \
            "0.0514896, 0.0515117, 0.0515271, 0.0515525, 0.0515951, 0.051666, 0.0517842", \
            "0.0760718, 0.0760945, 0.0761104, 0.0761366, 0.0761805, 0.0762537, 0.0763758", \
            "0.12547, 0.125493, 0.125508, 0.125534, 0.125576, 0.125647, 0.125766", \
            "0.224423, 0.224446, 0.224461, 0.224487, 0.22453, 0.224603, 0.224723" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0215112, 0.0215114, 0.0215115, 0.0215117, 0.0215121, 0.0215129, 0.0215162", \
            "0.051844, 0.0518434, 0.051843, 0.0518422, 0.051841, 0.0518415, 0.051846", \
            "0.0853331, 0.0853335, 0.0853337, 0.0853341, 0.0853349, 0.085336, 0.085338", \
            "0.153589, 0.153588, 0.153588, 0.153587, 0.153585, 0.153583, 0.153578", \
            "0.290818, 0.290818, 0.290818, 0.290819, 0.290819, 0.29082, 0.290822", \
            "0.565031, 0.565031, 0.565031, 0.565031, 0.565032, 0.565032, 0.565033", \
            "1.11286, 1.11286, 1.11286, 1.11286, 1.11287, 1.11287, 1.11287" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0156516, 0.0164018, 0.0165835, 0.0167162, 0.0167969, 0.0168289, 0.0167995", \
            "0.0151345, 0.015639, 0.0158233, 0.016002, 0.0161501, 0.0162459, 0.0162563", \
            "0.015316, 0.0155768, 0.0157281, 0.0158978, 0.0160598, 0.0161829, 0.0162298", \
            "0.016446, 0.0161713, 0.0162146, 0.0163083, 0.0164405, 0.0165507, 0.0166337", \
            "0.0201693, 0.0185278, 0.018302, 0.0181621, 0.0181025, 0.0180938, 0.0181223", \
            "0.030288, 0.0257284, 0.0247276, 0.0238813, 0.0232203, 0.0227562, 0.0224032", \
            "0.0549264, 0.0463169, 0.0432776, 0.0404265, 0.0378939, 0.0357856, 0.0341322" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0272865, 0.0269998, 0.0270723, 0.0271464, 0.0272047, 0.0272436, 0.0272673", \
            "0.027529, 0.026757, 0.0267519, 0.0267861, 0.0268275, 0.0268593, 0.0268791", \
            "0.0287348, 0.0273457, 0.0271879, 0.0271113, 0.0270806, 0.0270676, 0.0270588", \
            "0.0319434, 0.0294126, 0.0288674, 0.0284705, 0.0281966, 0.0280083, 0.0278749", \
            "0.0383907, 0.0345297, 0.0332444, 0.0321471, 0.0312937, 0.0306533, 0.0301801", \
            "0.0513248, 0.0460821, 0.0437934, 0.0413352, 0.0391626, 0.0374359, 0.0361014", \
            "0.0785593, 0.0714538, 0.0680646, 0.063797, 0.0590049, 0.0546411, 0.0510877" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0307672, 0.0307562, 0.0307474, 0.0307383, 0.0307233, 0.0307009, 0.0306365", \
            "0.0306132, 0.0306028, 0.030594, 0.030585, 0.0305706, 0.0305474, 0.0304772", \
            "0.0306711, 0.0306555, 0.030646, 0.0306368, 0.0306237, 0.0305991, 0.0305316", \
            "0.0309253, 0.0309133, 0.0308989, 0.0308825, 0.0308712, 0.0308302, 0.0307839", \
            "0.0316151, 0.0315955, 0.0315853, 0.0315687, 0.0315454, 0.0315057, 0.0314628", \
            "0.0332061, 0.0331508, 0.0331333, 0.0331116, 0.0331086, 0.0331013, 0.0330072", \
            "0.036584, 0.0364195, 0.0363812, 0.036335, 0.036314, 0.0363147, 0.0363087" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0364621, 0.0364823, 0.0364847, 0.0364862, 0.0364873, 0.0364886, 0.0364898", \
            "0.036356, 0.0363829, 0.0363863, 0.0363887, 0.0363905, 0.0363921, 0.0363938", \
            "0.0366378, 0.0366682, 0.0366729, 0.0366766, 0.0366794, 0.0366817, 0.0366836", \
            "0.0373172, 0.0373538, 0.0373614, 0.0373673, 0.0373725, 0.0373764, 0.037379", \
            "0.0388361, 0.0388876, 0.0389028, 0.0389157, 0.038926, 0.0389329, 0.0389385", \
            "0.0422392, 0.042335, 0.04237, 0.0424008, 0.0424263, 0.042446, 0.0424599", \
            "0.0496125, 0.0497966, 0.0498644, 0.0499378, 0.0500046, 0.0500587, 0.0500983" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.00873001;
      rise_capacitance : 0.0087582;
      rise_capacitance_range (0.00806067, 0.00945573);
      fall_capacitance : 0.00870183;
      fall_capacitance_range (0.00794774, 0.00945591);
    }
    pin (TE_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 2.5074;
      capacitance : 0.012343;
      rise_capacitance : 0.012223;
      rise_capacitance_range (0.0119554, 0.0124906);
      fall_capacitance : 0.0124629;
      fall_capacitance_range (0.0121765, 0.0127494);
    }
  }
}
