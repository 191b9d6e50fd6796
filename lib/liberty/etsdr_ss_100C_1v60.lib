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
  lu_table_template (constraint_data_0p1822) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1822");
  }
  lu_table_template (constraint_data_0p3130) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.313");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 35.0336;
    cell_leakage_power : 0.0552283;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0541239;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0531361;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0568266;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0568267;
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
      capacitance : 0.00548797;
      rise_capacitance : 0.00556575;
      fall_capacitance : 0.0054102;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0200798, 0.0198399, 0.0196, 0.01936, 0.0192");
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
      capacitance : 0.000557492;
      rise_capacitance : 0.00053449;
      fall_capacitance : 0.000580494;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3130) {
          values ("-0.861816",\
            "-0.875566",\
            "-0.894941",\
            "-0.929941",\
            "-0.989941");
        }
        fall_constraint (constraint_data_0p3130) {
          values ("-0.878662",\
            "-0.891787",\
            "-0.909912",\
            "-0.946787",\
            "-1.00741");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3130) {
          values ("0.916748",\
            "0.931123",\
            "0.951123",\
            "0.987998",\
            "1.05175");
        }
        fall_constraint (constraint_data_0p3130) {
          values ("0.907227",\
            "0.919727",\
            "0.941602",\
            "0.977227",\
            "1.0416");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000557506;
      rise_capacitance : 0.000534519;
      fall_capacitance : 0.000580492;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3130) {
          values ("-0.878662",\
            "-0.891787",\
            "-0.909912",\
            "-0.946787",\
            "-1.00741");
        }
        fall_constraint (constraint_data_0p3130) {
          values ("-0.861816",\
            "-0.875566",\
            "-0.894941",\
            "-0.929941",\
            "-0.989941");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3130) {
          values ("0.907227",\
            "0.919727",\
            "0.941602",\
            "0.977227",\
            "1.0416");
        }
        fall_constraint (constraint_data_0p3130) {
          values ("0.916748",\
            "0.931123",\
            "0.951123",\
            "0.987998",\
            "1.05175");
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
          values ("0.912882, 0.923888, 0.942861, 0.969972, 0.99734",\
            "0.928506, 0.937805, 0.95732, 0.983503, 1.01055",\
            "0.947904, 0.958311, 0.976476, 1.00369, 1.03126",\
            "0.984087, 0.994213, 1.01213, 1.04147, 1.06776",\
            "1.04793, 1.05791, 1.07664, 1.10387, 1.13222");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.18368, 0.193097, 0.217075, 0.251978, 0.287172",\
            "0.186212, 0.192554, 0.21711, 0.252051, 0.285151",\
            "0.1866, 0.194152, 0.217811, 0.251502, 0.286987",\
            "0.183623, 0.194851, 0.21681, 0.251089, 0.287119",\
            "0.183679, 0.192469, 0.216254, 0.251814, 0.286551");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.100374, 0.108535, 0.123935, 0.147083, 0.170399",\
            "0.114756, 0.12248, 0.138278, 0.161523, 0.184939",\
            "0.134969, 0.143245, 0.158778, 0.182954, 0.206155",\
            "0.173097, 0.181489, 0.197108, 0.221589, 0.244922",\
            "0.235775, 0.245793, 0.2654, 0.29284, 0.318593");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.121384, 0.132022, 0.153709, 0.18584, 0.21809",\
            "0.122226, 0.133315, 0.155064, 0.186905, 0.219953",\
            "0.123514, 0.134013, 0.155933, 0.188892, 0.220727",\
            "0.133522, 0.142373, 0.161785, 0.193236, 0.223679",\
            "0.168084, 0.175589, 0.192089, 0.21609, 0.242809");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04512, 0.04544, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04544, 0.04448, 0.04544, 0.0448",\
            "0.04672, 0.04704, 0.04608, 0.04704, 0.0464",\
            "0.04512, 0.04544, 0.04608, 0.04544, 0.0464",\
            "0.04512, 0.04544, 0.04448, 0.04544, 0.0448");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0448, 0.0448, 0.0448021, 0.0448, 0.0448022",\
            "0.0448, 0.0464, 0.0464, 0.0464, 0.0464",\
            "0.0464, 0.0464, 0.0464, 0.0464, 0.0448",\
            "0.0464, 0.0448, 0.0464, 0.0464, 0.0464",\
            "0.0464, 0.0464, 0.0448, 0.0464, 0.0448");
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
          values ("0.920777, 0.931071, 0.951596, 0.978327, 1.00536",\
            "0.934225, 0.945511, 0.964775, 0.992159, 1.01912",\
            "0.956241, 0.965217, 0.984062, 1.01191, 1.03909",\
            "0.991371, 1.0029, 1.02146, 1.04966, 1.076",\
            "1.05755, 1.06637, 1.0862, 1.11357, 1.14182");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.174037, 0.186424, 0.208454, 0.243074, 0.277843",\
            "0.174783, 0.185438, 0.208727, 0.242881, 0.277798",\
            "0.177736, 0.185956, 0.207152, 0.244136, 0.278306",\
            "0.174852, 0.185993, 0.209236, 0.243399, 0.277541",\
            "0.177318, 0.18695, 0.208626, 0.243019, 0.277658");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0952129, 0.103099, 0.118504, 0.141731, 0.164909",\
            "0.109126, 0.117313, 0.132729, 0.155897, 0.179193",\
            "0.129541, 0.137454, 0.153309, 0.176878, 0.200144",\
            "0.16724, 0.176018, 0.191915, 0.215578, 0.239316",\
            "0.227375, 0.237813, 0.257795, 0.284098, 0.31223");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.115403, 0.125835, 0.147265, 0.179379, 0.211751",\
            "0.116226, 0.126645, 0.14844, 0.180599, 0.21249",\
            "0.117837, 0.127786, 0.149381, 0.181909, 0.214292",\
            "0.128677, 0.137301, 0.156971, 0.18677, 0.218074",\
            "0.161076, 0.170511, 0.187283, 0.21269, 0.237036");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04512, 0.0438445, 0.04448, 0.04544, 0.0448",\
            "0.0435221, 0.04544, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04544, 0.04608, 0.04384, 0.0448",\
            "0.04512, 0.04384, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04384, 0.04608, 0.04384, 0.0448");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0464, 0.0464, 0.0448002, 0.0464, 0.0464",\
            "0.0464, 0.048, 0.0448, 0.0464, 0.0448",\
            "0.0464, 0.0464, 0.0464, 0.0448, 0.0448",\
            "0.0464, 0.0448, 0.048, 0.0464, 0.0448",\
            "0.0464, 0.0448, 0.0464, 0.0464, 0.0464");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 35.0336;
    cell_leakage_power : 0.0556464;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0550805;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0551152;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0524963;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0598936;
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
      capacitance : 0.00619994;
      rise_capacitance : 0.00571819;
      fall_capacitance : 0.00668169;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00430472, 0.00420353, 0.004048, 0.00394405, 0.00472002");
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
      capacitance : 0.000620509;
      rise_capacitance : 0.000621915;
      fall_capacitance : 0.000619104;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1822) {
          values ("-1.15991",\
            "-1.17991",\
            "-1.20241",\
            "-1.23491",\
            "-1.28991");
        }
        fall_constraint (constraint_data_0p1822) {
          values ("-1.04053",\
            "-1.06115",\
            "-1.0849",\
            "-1.12303",\
            "-1.19553");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1822) {
          values ("1.20459",\
            "1.22396",\
            "1.24771",\
            "1.28834",\
            "1.36271");
        }
        fall_constraint (constraint_data_0p1822) {
          values ("1.25732",\
            "1.27607",\
            "1.29857",\
            "1.3392",\
            "1.41357");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000619278;
      rise_capacitance : 0.000620472;
      fall_capacitance : 0.000618084;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1822) {
          values ("-1.04053",\
            "-1.06115",\
            "-1.0849",\
            "-1.12303",\
            "-1.19553");
        }
        fall_constraint (constraint_data_0p1822) {
          values ("-1.15991",\
            "-1.17991",\
            "-1.20241",\
            "-1.23491",\
            "-1.28991");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1822) {
          values ("1.25732",\
            "1.27607",\
            "1.29857",\
            "1.3392",\
            "1.41357");
        }
        fall_constraint (constraint_data_0p1822) {
          values ("1.20459",\
            "1.22396",\
            "1.24771",\
            "1.28834",\
            "1.36271");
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
          values ("0.30803, 0.326548, 0.36294, 0.416784, 0.470452",\
            "0.325951, 0.344432, 0.381244, 0.435508, 0.489641",\
            "0.34907, 0.367467, 0.403993, 0.458995, 0.512728",\
            "0.388753, 0.40731, 0.443724, 0.499222, 0.553042",\
            "0.464497, 0.481808, 0.519341, 0.575025, 0.630193");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.374263, 0.398851, 0.446796, 0.518048, 0.5882",\
            "0.374495, 0.398986, 0.447142, 0.51801, 0.588317",\
            "0.374651, 0.398933, 0.446835, 0.517895, 0.588339",\
            "0.374399, 0.398448, 0.446645, 0.518132, 0.588431",\
            "0.376332, 0.399297, 0.446115, 0.517068, 0.587907");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.23494, 1.24541, 1.2634, 1.28811, 1.3115",\
            "1.2544, 1.26434, 1.28223, 1.30744, 1.33122",\
            "1.27847, 1.2886, 1.30671, 1.33238, 1.35554",\
            "1.31963, 1.32948, 1.34815, 1.37364, 1.39655",\
            "1.39356, 1.40487, 1.4223, 1.44864, 1.472");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.222727, 0.227178, 0.238188, 0.254238, 0.269031",\
            "0.222606, 0.226473, 0.237098, 0.254201, 0.267236",\
            "0.221857, 0.227888, 0.237357, 0.253176, 0.269084",\
            "0.220976, 0.226759, 0.237594, 0.253958, 0.267174",\
            "0.220625, 0.227896, 0.237018, 0.253175, 0.269065");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0643198, 0.0641599, 0.0643198, 0.0646394, 0.0646398",\
            "0.06432, 0.06432, 0.06448, 0.0646399, 0.06464",\
            "0.06448, 0.06448, 0.06464, 0.0648, 0.06464",\
            "0.06432, 0.06448, 0.06432, 0.06448, 0.06448",\
            "0.06352, 0.06352, 0.06336, 0.06256, 0.06144");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0665576, 0.0664, 0.0665584, 0.0665592, 0.0665595",\
            "0.0667197, 0.0667193, 0.0667193, 0.0667193, 0.06672",\
            "0.06672, 0.06672, 0.06672, 0.06688, 0.06688",\
            "0.0667199, 0.0667199, 0.0667199, 0.0668798, 0.0668799",\
            "0.06608, 0.06608, 0.06592, 0.06576, 0.0656");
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
          values ("0.226405, 0.244563, 0.280736, 0.334379, 0.387593",\
            "0.244228, 0.262395, 0.298518, 0.352927, 0.406575",\
            "0.267393, 0.28597, 0.321979, 0.376335, 0.429874",\
            "0.307748, 0.326113, 0.362327, 0.417157, 0.470966",\
            "0.384576, 0.403077, 0.440086, 0.494309, 0.54841");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.283541, 0.307824, 0.357664, 0.431925, 0.504997",\
            "0.284087, 0.308277, 0.358108, 0.432208, 0.505171",\
            "0.284205, 0.308431, 0.358175, 0.431948, 0.504947",\
            "0.283001, 0.307768, 0.357709, 0.431908, 0.505083",\
            "0.294616, 0.317827, 0.363328, 0.433853, 0.504277");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.27955, 1.29096, 1.31166, 1.34004, 1.36567",\
            "1.29841, 1.30953, 1.33091, 1.35956, 1.38463",\
            "1.3219, 1.33341, 1.35405, 1.3827, 1.40721",\
            "1.36127, 1.37292, 1.39425, 1.42256, 1.44845",\
            "1.43523, 1.4458, 1.46781, 1.49642, 1.52233");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.190177, 0.196532, 0.210565, 0.226326, 0.242088",\
            "0.190168, 0.196867, 0.209349, 0.226275, 0.242298",\
            "0.190101, 0.197003, 0.209258, 0.226275, 0.242463",\
            "0.190579, 0.197007, 0.209439, 0.225859, 0.242244",\
            "0.190209, 0.197208, 0.210634, 0.226059, 0.242336");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0651192, 0.0652785, 0.065439, 0.065599, 0.0655993",\
            "0.0654397, 0.0654395, 0.0654397, 0.0657595, 0.06576",\
            "0.06544, 0.0656, 0.0656, 0.06576, 0.06576",\
            "0.06544, 0.0655996, 0.0656, 0.0657599, 0.0655999",\
            "0.0648, 0.0648, 0.06464, 0.06384, 0.0630399");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0655998, 0.0654398, 0.0655998, 0.06544, 0.0654399",\
            "0.0655999, 0.0657599, 0.0656, 0.0656, 0.0657599",\
            "0.06576, 0.06576, 0.0656, 0.06576, 0.06576",\
            "0.0656, 0.0656, 0.0656, 0.06576, 0.0656",\
            "0.0648, 0.0648, 0.06464, 0.06448, 0.06416");
        }
      }
    }
  }
}
