/* Written by etsdr 0.1.0 (etsdr char) from the project's own ngspice runs on the
   netlists that `signoff extract` writes. Regenerate it; do not edit it. */
library ("etsdr_ss_100C_1v60") {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1.0;
  nom_voltage : 1.6;
  nom_temperature : 100;
  operating_conditions ("ss_100C_1v60") {
    process : 1.0;
    voltage : 1.6;
    temperature : 100;
  }
  default_operating_conditions : "ss_100C_1v60";
  voltage_map (VPWR, 1.6);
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
  lu_table_template (constraint_data_0p1766) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1766");
  }
  lu_table_template (constraint_data_0p3305) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.3305");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 40.0384;
    cell_leakage_power : 0.0530119;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0517434;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.051746;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0542782;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.05428;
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
      capacitance : 0.0088213;
      rise_capacitance : 0.00862323;
      fall_capacitance : 0.00901938;
      internal_power () {
        fall_power (clock_power) {
          values ("0.023437, 0.0230398, 0.02304, 0.02272, 0.02264");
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
      capacitance : 0.000619172;
      rise_capacitance : 0.000596814;
      fall_capacitance : 0.00064153;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3305) {
          values ("-0.92041",\
            "-0.936035",\
            "-0.954785",\
            "-0.98291",\
            "-1.03291");
        }
        fall_constraint (constraint_data_0p3305) {
          values ("-0.919678",\
            "-0.936553",\
            "-0.954678",\
            "-0.984678",\
            "-1.03468");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3305) {
          values ("0.962158",\
            "0.978408",\
            "0.997783",\
            "1.02778",\
            "1.08278");
        }
        fall_constraint (constraint_data_0p3305) {
          values ("0.959961",\
            "0.976211",\
            "0.995586",\
            "1.02559",\
            "1.07809");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000619109;
      rise_capacitance : 0.000596692;
      fall_capacitance : 0.000641527;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3305) {
          values ("-0.919678",\
            "-0.936553",\
            "-0.954678",\
            "-0.984678",\
            "-1.03468");
        }
        fall_constraint (constraint_data_0p3305) {
          values ("-0.92041",\
            "-0.936035",\
            "-0.954785",\
            "-0.98291",\
            "-1.03291");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3305) {
          values ("0.959961",\
            "0.976211",\
            "0.995586",\
            "1.02559",\
            "1.07809");
        }
        fall_constraint (constraint_data_0p3305) {
          values ("0.962158",\
            "0.978408",\
            "0.997783",\
            "1.02778",\
            "1.08278");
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
          values ("0.95831, 0.969295, 0.988788, 1.0179, 1.04676",\
            "0.975265, 0.986149, 1.00589, 1.03573, 1.06346",\
            "0.993587, 1.00476, 1.02589, 1.05548, 1.08396",\
            "1.02293, 1.03385, 1.05554, 1.08524, 1.11343",\
            "1.07871, 1.08867, 1.11085, 1.13901, 1.16899");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.177246, 0.187974, 0.211108, 0.243624, 0.27563",\
            "0.177555, 0.187918, 0.211092, 0.242942, 0.276392",\
            "0.177113, 0.187487, 0.210503, 0.24289, 0.277364",\
            "0.178387, 0.188249, 0.209926, 0.242521, 0.276423",\
            "0.176747, 0.187456, 0.208886, 0.243481, 0.275664");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.105262, 0.112767, 0.127706, 0.15052, 0.173311",\
            "0.119558, 0.127531, 0.142876, 0.165912, 0.188817",\
            "0.140799, 0.148393, 0.16438, 0.187513, 0.210418",\
            "0.180416, 0.188135, 0.203706, 0.226868, 0.250434",\
            "0.242379, 0.252532, 0.271871, 0.29897, 0.324538");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.109458, 0.120679, 0.141779, 0.174109, 0.206373",\
            "0.111127, 0.122252, 0.143081, 0.175407, 0.207712",\
            "0.111592, 0.12236, 0.144162, 0.176755, 0.209308",\
            "0.11954, 0.129006, 0.148943, 0.178944, 0.210753",\
            "0.148532, 0.158064, 0.173637, 0.20089, 0.228503");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0419211, 0.0422406, 0.0428807, 0.0422405, 0.0432005",\
            "0.04352, 0.04384, 0.04448, 0.04384, 0.0448",\
            "0.04352, 0.04384, 0.04288, 0.04384, 0.0432",\
            "0.04192, 0.04224, 0.04288, 0.04224, 0.0432",\
            "0.04192, 0.04064, 0.04128, 0.04224, 0.0416");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0448, 0.0448, 0.0432, 0.0432, 0.0432553",\
            "0.0448, 0.0448, 0.0448, 0.0448, 0.0432",\
            "0.0432, 0.0448, 0.0432, 0.0432, 0.0448",\
            "0.0432, 0.0432, 0.0448, 0.0432, 0.0448",\
            "0.0432, 0.0416, 0.0416, 0.0432, 0.0416");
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
          values ("0.960571, 0.971383, 0.990672, 1.0202, 1.04869",\
            "0.977065, 0.987575, 1.0072, 1.03718, 1.06541",\
            "0.996897, 1.00727, 1.02765, 1.05648, 1.08593",\
            "1.02654, 1.03788, 1.05775, 1.08757, 1.11626",\
            "1.08126, 1.09225, 1.11308, 1.1434, 1.17151");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.177948, 0.187509, 0.209797, 0.242766, 0.276166",\
            "0.176179, 0.18727, 0.209766, 0.242957, 0.274517",\
            "0.177065, 0.187251, 0.209225, 0.241784, 0.274794",\
            "0.17662, 0.187197, 0.210129, 0.242208, 0.274559",\
            "0.177246, 0.187321, 0.20981, 0.242969, 0.276409");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.104739, 0.112509, 0.127489, 0.150211, 0.172984",\
            "0.1189, 0.126797, 0.142339, 0.165334, 0.188429",\
            "0.140057, 0.147964, 0.163301, 0.18677, 0.210083",\
            "0.178666, 0.186485, 0.202204, 0.224963, 0.248715",\
            "0.240978, 0.250293, 0.269271, 0.2967, 0.320996");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.109121, 0.119755, 0.140752, 0.173205, 0.205357",\
            "0.110124, 0.121113, 0.142628, 0.17503, 0.206592",\
            "0.111139, 0.121836, 0.143249, 0.175765, 0.207933",\
            "0.11926, 0.128945, 0.148104, 0.178923, 0.209735",\
            "0.151361, 0.159885, 0.173767, 0.200136, 0.228943");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04352, 0.042244, 0.04448, 0.0422565, 0.0432266",\
            "0.04352, 0.04224, 0.04288, 0.04384, 0.0432047",\
            "0.04192, 0.04384, 0.04288, 0.04384, 0.0432",\
            "0.04192, 0.04224, 0.04288, 0.04384, 0.0432",\
            "0.04192, 0.04224, 0.04288, 0.04224, 0.0416");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0416007, 0.0448, 0.0432005, 0.0432, 0.0432",\
            "0.0448, 0.0432, 0.0432006, 0.0448, 0.0432",\
            "0.0448, 0.0432, 0.0448, 0.0448, 0.0448",\
            "0.0416, 0.0416, 0.0448, 0.0432, 0.0448",\
            "0.0432, 0.0416, 0.0432, 0.0416, 0.0432");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0565391;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0572062;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0572053;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0558827;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0558623;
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
      capacitance : 0.00502599;
      rise_capacitance : 0.00480468;
      fall_capacitance : 0.00524729;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00632859, 0.00622427, 0.00608265, 0.00597961, 0.00636077");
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
      capacitance : 0.000749341;
      rise_capacitance : 0.000750822;
      fall_capacitance : 0.00074786;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1766) {
          values ("-1.07715",\
            "-1.0959",\
            "-1.11715",\
            "-1.15715",\
            "-1.23027");
        }
        fall_constraint (constraint_data_0p1766) {
          values ("-1.07861",\
            "-1.09674",\
            "-1.11924",\
            "-1.15861",\
            "-1.23236");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1766) {
          values ("1.2207",\
            "1.23883",\
            "1.26195",\
            "1.30258",\
            "1.37695");
        }
        fall_constraint (constraint_data_0p1766) {
          values ("1.22144",\
            "1.23894",\
            "1.26144",\
            "1.29956",\
            "1.37519");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000749629;
      rise_capacitance : 0.000750831;
      fall_capacitance : 0.000748427;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1766) {
          values ("-1.07861",\
            "-1.09674",\
            "-1.11924",\
            "-1.15861",\
            "-1.23236");
        }
        fall_constraint (constraint_data_0p1766) {
          values ("-1.07715",\
            "-1.0959",\
            "-1.11715",\
            "-1.15715",\
            "-1.23027");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1766) {
          values ("1.22144",\
            "1.23894",\
            "1.26144",\
            "1.29956",\
            "1.37519");
        }
        fall_constraint (constraint_data_0p1766) {
          values ("1.2207",\
            "1.23883",\
            "1.26195",\
            "1.30258",\
            "1.37695");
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
          values ("0.247569, 0.265898, 0.302463, 0.357178, 0.410345",\
            "0.264849, 0.282974, 0.31954, 0.374144, 0.4279",\
            "0.286729, 0.30506, 0.342114, 0.397098, 0.451941",\
            "0.326862, 0.345836, 0.383119, 0.438114, 0.492171",\
            "0.402344, 0.421951, 0.459344, 0.514185, 0.569329");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.354197, 0.380262, 0.43149, 0.507666, 0.581522",\
            "0.354511, 0.379989, 0.432216, 0.507614, 0.581566",\
            "0.353885, 0.38047, 0.431716, 0.507665, 0.58149",\
            "0.353452, 0.379603, 0.43176, 0.507668, 0.581499",\
            "0.364333, 0.388014, 0.436483, 0.508856, 0.580773");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.2439, 1.25454, 1.2751, 1.30228, 1.32734",\
            "1.26234, 1.2734, 1.29293, 1.32073, 1.34648",\
            "1.28585, 1.29671, 1.31793, 1.34483, 1.37059",\
            "1.32681, 1.33756, 1.35815, 1.38564, 1.41111",\
            "1.40117, 1.41322, 1.43167, 1.46132, 1.48517");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.209433, 0.21621, 0.229314, 0.245448, 0.261849",\
            "0.210055, 0.215377, 0.228804, 0.246565, 0.262401",\
            "0.210937, 0.216417, 0.22761, 0.245958, 0.261041",\
            "0.20908, 0.214804, 0.229243, 0.245218, 0.26341",\
            "0.208589, 0.215215, 0.227638, 0.245219, 0.261464");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0627199, 0.0627199, 0.0627199, 0.06272, 0.0628799",\
            "0.06272, 0.06288, 0.06288, 0.0630398, 0.0630399",\
            "0.06288, 0.06288, 0.06288, 0.06304, 0.06288",\
            "0.06272, 0.06288, 0.06272, 0.06288, 0.06288",\
            "0.0624, 0.06224, 0.06208, 0.0616, 0.06096");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0639988, 0.063999, 0.0638388, 0.0638395, 0.0639988",\
            "0.064, 0.064, 0.0639998, 0.064, 0.0641585",\
            "0.06416, 0.06416, 0.06416, 0.064, 0.06416",\
            "0.064, 0.064, 0.0641598, 0.064, 0.0639999",\
            "0.06352, 0.06352, 0.06352, 0.06336, 0.06304");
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
          values ("0.248357, 0.266512, 0.302742, 0.357192, 0.411225",\
            "0.265644, 0.28432, 0.32083, 0.375331, 0.429015",\
            "0.289195, 0.307084, 0.344106, 0.398572, 0.452854",\
            "0.329887, 0.348414, 0.384998, 0.43967, 0.493997",\
            "0.407602, 0.424802, 0.461886, 0.517146, 0.571925");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.354837, 0.380623, 0.432172, 0.507946, 0.581931",\
            "0.354603, 0.381087, 0.432665, 0.508288, 0.58191",\
            "0.354506, 0.380907, 0.43255, 0.508174, 0.582059",\
            "0.354122, 0.380427, 0.432126, 0.508069, 0.581838",\
            "0.363641, 0.388247, 0.436862, 0.509179, 0.58131");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.24435, 1.25476, 1.27527, 1.3026, 1.32817",\
            "1.26166, 1.27304, 1.29315, 1.32103, 1.34532",\
            "1.28389, 1.29497, 1.31674, 1.34322, 1.36847",\
            "1.32424, 1.33544, 1.35535, 1.38333, 1.40864",\
            "1.39816, 1.40891, 1.43033, 1.45685, 1.4825");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.209455, 0.217538, 0.228494, 0.245935, 0.262217",\
            "0.209701, 0.216402, 0.228397, 0.245861, 0.260501",\
            "0.210079, 0.216909, 0.227566, 0.245444, 0.262218",\
            "0.209386, 0.216092, 0.229125, 0.246289, 0.260964",\
            "0.209688, 0.216225, 0.229807, 0.246008, 0.260203");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0627188, 0.0627191, 0.0628784, 0.0628792, 0.0628795",\
            "0.06272, 0.0628783, 0.0628796, 0.0630388, 0.0630392",\
            "0.06288, 0.06288, 0.06288, 0.06288, 0.06304",\
            "0.06272, 0.0628796, 0.0628799, 0.0628799, 0.0628798",\
            "0.0624, 0.0624, 0.06224, 0.06176, 0.06112");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0639999, 0.0638399, 0.0639998, 0.0639999, 0.0639999",\
            "0.064, 0.0639999, 0.0641599, 0.0641599, 0.064",\
            "0.06416, 0.06416, 0.06416, 0.064, 0.06416",\
            "0.064, 0.064, 0.06416, 0.064, 0.064",\
            "0.06368, 0.06368, 0.06352, 0.0632, 0.0632");
        }
      }
    }
  }
}
