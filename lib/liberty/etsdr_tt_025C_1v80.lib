/* Written by etsdr 0.1.0 (etsdr char) from the project's own ngspice runs on the
   netlists that `signoff extract` writes. Regenerate it; do not edit it. */
library ("etsdr_tt_025C_1v80") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "tt_025C_1v80";
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  default_fanout_load : 1;
  default_cell_leakage_power : 0;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_leakage_power_density : 0;
  lu_table_template (delay_0p5_1_2_3p5_5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.0005, 0.001, 0.002, 0.0035, 0.005");
  }
  power_lut_template (energy_0p5_1_2_3p5_5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.0005, 0.001, 0.002, 0.0035, 0.005");
  }
  lu_table_template (constraint_data_0p1160) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.116");
  }
  lu_table_template (constraint_data_0p2077) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.2077");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 35.0336;
    cell_leakage_power : 0.0528505;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0487245;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0487653;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0569613;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0569508;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D_T";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00558904;
      rise_capacitance : 0.0056235;
      fall_capacitance : 0.00555457;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0254424, 0.0251811, 0.0248682, 0.024543, 0.024228");
        }
        rise_power (clock_power) {
          values ("0, 0, 0, 0, 0");
        }
      }
    }
    pin (D_T) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000550661;
      rise_capacitance : 0.000523484;
      fall_capacitance : 0.000577839;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("-0.479492",\
            "-0.489014",\
            "-0.50293",\
            "-0.526367",\
            "-0.565186");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("-0.488281",\
            "-0.497803",\
            "-0.511719",\
            "-0.535156",\
            "-0.575439");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("0.512451",\
            "0.522705",\
            "0.537354",\
            "0.562256",\
            "0.604004");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("0.507324",\
            "0.516846",\
            "0.532227",\
            "0.557129",\
            "0.597412");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000550653;
      rise_capacitance : 0.000523472;
      fall_capacitance : 0.000577834;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("-0.488281",\
            "-0.497803",\
            "-0.511719",\
            "-0.535156",\
            "-0.575439");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("-0.479492",\
            "-0.489014",\
            "-0.50293",\
            "-0.526367",\
            "-0.565186");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("0.507324",\
            "0.516846",\
            "0.532227",\
            "0.557129",\
            "0.597412");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("0.512451",\
            "0.522705",\
            "0.537354",\
            "0.562256",\
            "0.604004");
        }
      }
    }
    pin (Q_T) {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_0p5_1_2_3p5_5) {
          values ("0.516189, 0.521854, 0.534802, 0.553136, 0.571105",\
            "0.525959, 0.532152, 0.544645, 0.562799, 0.58107",\
            "0.541048, 0.547161, 0.559544, 0.577796, 0.596419",\
            "0.56515, 0.571549, 0.584452, 0.602581, 0.620689",\
            "0.605903, 0.612054, 0.625215, 0.643281, 0.661314");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.1237, 0.13078, 0.146689, 0.1718, 0.196278",\
            "0.122457, 0.131147, 0.146861, 0.171777, 0.196316",\
            "0.123767, 0.131075, 0.146889, 0.17181, 0.196096",\
            "0.123204, 0.13133, 0.146903, 0.171788, 0.196031",\
            "0.122999, 0.130624, 0.147172, 0.171564, 0.196364");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0595804, 0.0639604, 0.0725627, 0.0853992, 0.0982287",\
            "0.0703578, 0.07479, 0.0835327, 0.0963695, 0.109391",\
            "0.0864842, 0.0908052, 0.0995282, 0.112529, 0.125831",\
            "0.110644, 0.116193, 0.126897, 0.141791, 0.15597",\
            "0.143218, 0.150772, 0.164446, 0.183662, 0.201447");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0680536, 0.0740141, 0.0863071, 0.103969, 0.121516",\
            "0.0687085, 0.07477, 0.0868264, 0.104454, 0.122501",\
            "0.0735823, 0.0790802, 0.0898799, 0.106992, 0.12372",\
            "0.0914497, 0.0960833, 0.104421, 0.118807, 0.133758",\
            "0.121843, 0.126959, 0.136631, 0.150598, 0.164158");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0567001, 0.05688, 0.05706, 0.0570603, 0.0572401",\
            "0.0567, 0.0567, 0.05688, 0.05706, 0.0570601",\
            "0.05634, 0.05652, 0.0567, 0.05688, 0.05688",\
            "0.05634, 0.05634, 0.05652, 0.0567, 0.0567",\
            "0.05598, 0.05598, 0.05616, 0.05634, 0.05634");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0576, 0.0576, 0.0558023, 0.0558011, 0.0558054",\
            "0.0558, 0.0558008, 0.0558004, 0.0574209, 0.0558003",\
            "0.05562, 0.0558, 0.05562, 0.05742, 0.05742",\
            "0.05724, 0.0570602, 0.0570602, 0.05742, 0.05562",\
            "0.05688, 0.05508, 0.05688, 0.05688, 0.05706");
        }
      }
    }
    pin (Q_F) {
      direction : output;
      function : "IQN";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_0p5_1_2_3p5_5) {
          values ("0.519535, 0.525502, 0.53832, 0.556655, 0.574819",\
            "0.529679, 0.535642, 0.548617, 0.56704, 0.585201",\
            "0.544725, 0.550872, 0.563555, 0.582165, 0.600078",\
            "0.569731, 0.576019, 0.588986, 0.607284, 0.625434",\
            "0.611273, 0.617595, 0.630539, 0.648948, 0.667058");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.116446, 0.124607, 0.140339, 0.165083, 0.189266",\
            "0.117114, 0.124661, 0.140218, 0.165295, 0.189311",\
            "0.11758, 0.124821, 0.140316, 0.165096, 0.189191",\
            "0.11648, 0.124613, 0.140387, 0.164687, 0.18924",\
            "0.116557, 0.124365, 0.140263, 0.164592, 0.189184");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0567015, 0.0610157, 0.0695104, 0.0824084, 0.0953015",\
            "0.0671753, 0.0714373, 0.0802313, 0.0931508, 0.10617",\
            "0.0833842, 0.0874321, 0.0960578, 0.109521, 0.122115",\
            "0.10655, 0.112395, 0.123018, 0.138371, 0.152506",\
            "0.137807, 0.145678, 0.159779, 0.179518, 0.197576");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0646017, 0.0705222, 0.0822771, 0.100049, 0.117759",\
            "0.0654374, 0.0711235, 0.0830876, 0.100692, 0.118582",\
            "0.0709769, 0.0759954, 0.087247, 0.103793, 0.120458",\
            "0.088989, 0.0936797, 0.102607, 0.116226, 0.130954",\
            "0.119737, 0.12481, 0.134573, 0.148322, 0.162739");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.05598, 0.05598, 0.0561609, 0.0563416, 0.0563417",\
            "0.0558041, 0.05598, 0.0561605, 0.05634, 0.0563411",\
            "0.05562, 0.0558, 0.05598, 0.05616, 0.05616",\
            "0.05562, 0.05562, 0.0558, 0.05598, 0.05598",\
            "0.05526, 0.05526, 0.05544, 0.05562, 0.05562");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0583201, 0.0583203, 0.0583203, 0.0583202, 0.0567",\
            "0.05832, 0.05832, 0.0567, 0.05652, 0.0583201",\
            "0.05652, 0.05652, 0.05652, 0.05634, 0.05652",\
            "0.05796, 0.05616, 0.05796, 0.05634, 0.05814",\
            "0.0576, 0.0576, 0.05778, 0.05778, 0.05598");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 35.0336;
    cell_leakage_power : 0.0506133;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0558001;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0559002;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0433752;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0473779;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D_T";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0065684;
      rise_capacitance : 0.0063128;
      fall_capacitance : 0.006824;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00505862, 0.0047883, 0.004581, 0.00420312, 0.003834");
        }
        fall_power (clock_power) {
          values ("0, 0, 0, 0, 0");
        }
      }
    }
    pin (D_T) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000610995;
      rise_capacitance : 0.000616702;
      fall_capacitance : 0.000605288;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1160) {
          values ("-0.697021",\
            "-0.710938",\
            "-0.72998",\
            "-0.755615",\
            "-0.814941");
        }
        fall_constraint (constraint_data_0p1160) {
          values ("-0.629639",\
            "-0.64502",\
            "-0.664062",\
            "-0.698486",\
            "-0.763672");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1160) {
          values ("0.726318",\
            "0.740967",\
            "0.760742",\
            "0.796631",\
            "0.864014");
        }
        fall_constraint (constraint_data_0p1160) {
          values ("0.758545",\
            "0.773193",\
            "0.792236",\
            "0.827393",\
            "0.89624");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000609745;
      rise_capacitance : 0.000615256;
      fall_capacitance : 0.000604234;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1160) {
          values ("-0.629639",\
            "-0.64502",\
            "-0.664062",\
            "-0.698486",\
            "-0.763672");
        }
        fall_constraint (constraint_data_0p1160) {
          values ("-0.697021",\
            "-0.710938",\
            "-0.72998",\
            "-0.755615",\
            "-0.814941");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1160) {
          values ("0.758545",\
            "0.773193",\
            "0.792236",\
            "0.827393",\
            "0.89624");
        }
        fall_constraint (constraint_data_0p1160) {
          values ("0.726318",\
            "0.740967",\
            "0.760742",\
            "0.796631",\
            "0.864014");
        }
      }
    }
    pin (Q_T) {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_0p5_1_2_3p5_5) {
          values ("0.212613, 0.225047, 0.249614, 0.286062, 0.322158",\
            "0.226999, 0.239326, 0.26401, 0.300606, 0.336972",\
            "0.245671, 0.258098, 0.282891, 0.31956, 0.355869",\
            "0.280899, 0.293668, 0.31807, 0.355266, 0.391814",\
            "0.352689, 0.364967, 0.389602, 0.426525, 0.463255");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.258707, 0.274548, 0.306093, 0.352724, 0.398901",\
            "0.258698, 0.274477, 0.306134, 0.352717, 0.398924",\
            "0.258508, 0.274479, 0.306099, 0.352747, 0.39886",\
            "0.257737, 0.273852, 0.305643, 0.352542, 0.39883",\
            "0.271746, 0.286152, 0.315108, 0.358632, 0.402576");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.744287, 0.750536, 0.761866, 0.777644, 0.791933",\
            "0.759243, 0.765773, 0.776935, 0.792903, 0.806947",\
            "0.77916, 0.785547, 0.796867, 0.812591, 0.827063",\
            "0.815, 0.82135, 0.832626, 0.848408, 0.86291",\
            "0.88192, 0.888225, 0.899558, 0.915389, 0.929911");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.136552, 0.139494, 0.146284, 0.155222, 0.163845",\
            "0.136549, 0.139509, 0.146284, 0.155222, 0.16384",\
            "0.136554, 0.139489, 0.146291, 0.155222, 0.163845",\
            "0.136315, 0.139604, 0.146331, 0.155314, 0.163869",\
            "0.136578, 0.139527, 0.146341, 0.155303, 0.163951");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0817199, 0.08172, 0.0820797, 0.0822596, 0.0822598",\
            "0.0818999, 0.0818999, 0.08208, 0.08226, 0.08262",\
            "0.0819, 0.0819, 0.08226, 0.08226, 0.08244",\
            "0.08172, 0.0819, 0.08208, 0.08226, 0.08226",\
            "0.08154, 0.08154, 0.08172, 0.0819, 0.08208");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0847771, 0.0847789, 0.0847784, 0.0849575, 0.0851376",\
            "0.0847797, 0.08496, 0.08514, 0.08514, 0.0853179",\
            "0.08496, 0.08514, 0.08514, 0.08532, 0.08532",\
            "0.0849598, 0.0849598, 0.0851395, 0.0851394, 0.08532",\
            "0.0846, 0.0846, 0.08478, 0.08478, 0.08478");
        }
      }
    }
    pin (Q_F) {
      direction : output;
      function : "IQN";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.005;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_0p5_1_2_3p5_5) {
          values ("0.157683, 0.170087, 0.194443, 0.230759, 0.266619",\
            "0.17224, 0.184269, 0.208803, 0.245181, 0.281198",\
            "0.191523, 0.203715, 0.228175, 0.264648, 0.300888",\
            "0.227723, 0.239932, 0.264383, 0.301031, 0.337242",\
            "0.297942, 0.311438, 0.337079, 0.373241, 0.409553");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.200066, 0.217332, 0.251402, 0.301114, 0.349363",\
            "0.20017, 0.217448, 0.251304, 0.301269, 0.34939",\
            "0.199746, 0.217093, 0.251296, 0.301156, 0.349441",\
            "0.202609, 0.218583, 0.251406, 0.300659, 0.349088",\
            "0.223913, 0.23868, 0.267952, 0.312835, 0.357325");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.770772, 0.777766, 0.790798, 0.808331, 0.824159",\
            "0.785766, 0.792748, 0.805788, 0.823327, 0.839147",\
            "0.804704, 0.81172, 0.824779, 0.842452, 0.858384",\
            "0.839473, 0.84652, 0.859635, 0.877288, 0.893243",\
            "0.908798, 0.915823, 0.928913, 0.946528, 0.962476");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.115986, 0.120891, 0.128241, 0.138022, 0.147706",\
            "0.11592, 0.120742, 0.128247, 0.138014, 0.147675",\
            "0.116062, 0.120761, 0.128142, 0.138017, 0.147722",\
            "0.115958, 0.120834, 0.128122, 0.137887, 0.147758",\
            "0.115945, 0.120794, 0.128124, 0.137889, 0.147796");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.08298, 0.0831575, 0.0835171, 0.0836975, 0.0836992",\
            "0.0833396, 0.083339, 0.08352, 0.0838785, 0.0840596",\
            "0.08334, 0.08352, 0.08352, 0.08406, 0.08406",\
            "0.0833398, 0.08334, 0.0836995, 0.0837, 0.0840598",\
            "0.08298, 0.08298, 0.08316, 0.08352, 0.0837");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0833397, 0.0833397, 0.08334, 0.0835197, 0.08352",\
            "0.08352, 0.08352, 0.0836999, 0.0837, 0.0837",\
            "0.08352, 0.0837, 0.08352, 0.0837, 0.0837",\
            "0.08334, 0.08352, 0.08334, 0.08352, 0.08352",\
            "0.08316, 0.08316, 0.08316, 0.08334, 0.08334");
        }
      }
    }
  }
}
