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
  lu_table_template (constraint_data_0p1807) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1807");
  }
  lu_table_template (constraint_data_0p3109) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.3109");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 35.0336;
    cell_leakage_power : 0.0552115;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0540719;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0531211;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0568261;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0568269;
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
      capacitance : 0.00548788;
      rise_capacitance : 0.00556632;
      fall_capacitance : 0.00540943;
      internal_power () {
        fall_power (clock_power) {
          values ("0.02, 0.01976, 0.01976, 0.01928, 0.01928");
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
      capacitance : 0.000557581;
      rise_capacitance : 0.000534624;
      fall_capacitance : 0.000580538;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3109) {
          values ("-0.864746",\
            "-0.87793",\
            "-0.896973",\
            "-0.933594",\
            "-0.995117");
        }
        fall_constraint (constraint_data_0p3109) {
          values ("-0.880859",\
            "-0.894775",\
            "-0.913086",\
            "-0.949707",\
            "-1.01196");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3109) {
          values ("0.918945",\
            "0.932861",\
            "0.951904",\
            "0.989258",\
            "1.05518");
        }
        fall_constraint (constraint_data_0p3109) {
          values ("0.908691",\
            "0.921875",\
            "0.94165",\
            "0.979736",\
            "1.04419");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000557577;
      rise_capacitance : 0.000534617;
      fall_capacitance : 0.000580536;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3109) {
          values ("-0.880859",\
            "-0.894775",\
            "-0.913086",\
            "-0.949707",\
            "-1.01196");
        }
        fall_constraint (constraint_data_0p3109) {
          values ("-0.864746",\
            "-0.87793",\
            "-0.896973",\
            "-0.933594",\
            "-0.995117");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3109) {
          values ("0.908691",\
            "0.921875",\
            "0.94165",\
            "0.979736",\
            "1.04419");
        }
        fall_constraint (constraint_data_0p3109) {
          values ("0.918945",\
            "0.932861",\
            "0.951904",\
            "0.989258",\
            "1.05518");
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
          values ("0.912651, 0.922176, 0.941241, 0.968708, 0.995685",\
            "0.925935, 0.935636, 0.954751, 0.982635, 1.00912",\
            "0.94542, 0.954794, 0.974228, 1.00169, 1.02865",\
            "0.983226, 0.992945, 1.01224, 1.03976, 1.06683",\
            "1.04817, 1.05791, 1.07701, 1.10462, 1.13153");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.179901, 0.190813, 0.213863, 0.248706, 0.283223",\
            "0.179887, 0.191153, 0.214098, 0.24852, 0.283044",\
            "0.179747, 0.191059, 0.214214, 0.248822, 0.283234",\
            "0.180059, 0.191545, 0.214383, 0.248782, 0.283234",\
            "0.179879, 0.191516, 0.214061, 0.248774, 0.283074");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.10041, 0.108179, 0.123574, 0.146703, 0.169929",\
            "0.114443, 0.122197, 0.137933, 0.161268, 0.184665",\
            "0.135005, 0.142647, 0.158669, 0.182105, 0.205802",\
            "0.173821, 0.181781, 0.197818, 0.22152, 0.245321",\
            "0.236804, 0.246869, 0.265888, 0.292872, 0.318359");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.120877, 0.131794, 0.152872, 0.184808, 0.216867",\
            "0.122397, 0.132577, 0.153789, 0.18638, 0.217977",\
            "0.123412, 0.13354, 0.155089, 0.187506, 0.219415",\
            "0.132791, 0.142455, 0.162097, 0.191673, 0.222393",\
            "0.161261, 0.16969, 0.185485, 0.211452, 0.239135");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04512, 0.04544, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04544, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04384, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04544, 0.04608, 0.04544, 0.0464",\
            "0.04512, 0.04544, 0.04448, 0.04544, 0.0448");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0464, 0.0448, 0.0448, 0.0448, 0.0464",\
            "0.0448, 0.0464, 0.0448, 0.0464, 0.0448",\
            "0.0464, 0.0464, 0.0448, 0.0464, 0.0448",\
            "0.0464, 0.0448, 0.0432, 0.0464, 0.0448",\
            "0.0448, 0.0464, 0.0448, 0.0464, 0.0448");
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
          values ("0.920421, 0.929974, 0.94918, 0.977064, 1.00401",\
            "0.933943, 0.943987, 0.96306, 0.990729, 1.01794",\
            "0.953588, 0.963169, 0.982466, 1.01026, 1.03736",\
            "0.991, 1.00097, 1.02019, 1.04797, 1.07504",\
            "1.05656, 1.06644, 1.08575, 1.1136, 1.14075");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.171641, 0.183104, 0.205932, 0.239796, 0.274044",\
            "0.171908, 0.183169, 0.205937, 0.240096, 0.274206",\
            "0.171956, 0.182986, 0.205931, 0.240106, 0.274329",\
            "0.171452, 0.183047, 0.205884, 0.23963, 0.273939",\
            "0.171756, 0.183007, 0.205446, 0.240127, 0.274413");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.095139, 0.102895, 0.118222, 0.141499, 0.164521",\
            "0.10883, 0.116991, 0.132341, 0.155668, 0.178961",\
            "0.12942, 0.137327, 0.153012, 0.176601, 0.200097",\
            "0.168506, 0.176353, 0.192315, 0.216115, 0.239805",\
            "0.229815, 0.240024, 0.259477, 0.28678, 0.312539");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.11479, 0.125478, 0.146672, 0.178562, 0.210468",\
            "0.115704, 0.126601, 0.147514, 0.179763, 0.211384",\
            "0.117352, 0.127764, 0.148911, 0.180824, 0.212764",\
            "0.127217, 0.136729, 0.155623, 0.18627, 0.216179",\
            "0.157314, 0.165154, 0.181294, 0.206269, 0.2338");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04512, 0.04544, 0.04448, 0.04544, 0.0448",\
            "0.04352, 0.04544, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04544, 0.04608, 0.04384, 0.0448",\
            "0.04512, 0.04384, 0.04448, 0.04544, 0.0448",\
            "0.04512, 0.04384, 0.04608, 0.04384, 0.0448");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0448, 0.0464, 0.0464, 0.0464, 0.0448009",\
            "0.0448, 0.048, 0.0448, 0.0448, 0.0464",\
            "0.0464, 0.0464, 0.0448, 0.0448, 0.0448",\
            "0.0464, 0.0464, 0.0464, 0.0448, 0.0464",\
            "0.0464, 0.0464, 0.0464, 0.0464, 0.0464");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 35.0336;
    cell_leakage_power : 0.0556591;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0550803;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.055115;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0524847;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0599566;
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
      capacitance : 0.00619945;
      rise_capacitance : 0.00571792;
      fall_capacitance : 0.00668099;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00430537, 0.00416855, 0.004064, 0.0039681, 0.00462269");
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
      capacitance : 0.000620392;
      rise_capacitance : 0.000622018;
      fall_capacitance : 0.000618765;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1807) {
          values ("-1.16211",\
            "-1.18115",\
            "-1.20386",\
            "-1.23828",\
            "-1.29175");
        }
        fall_constraint (constraint_data_0p1807) {
          values ("-1.04199",\
            "-1.06104",\
            "-1.08521",\
            "-1.12622",\
            "-1.19873");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1807) {
          values ("1.20605",\
            "1.2251",\
            "1.24854",\
            "1.29028",\
            "1.36499");
        }
        fall_constraint (constraint_data_0p1807) {
          values ("1.25806",\
            "1.2771",\
            "1.2998",\
            "1.34082",\
            "1.41479");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000619129;
      rise_capacitance : 0.000620575;
      fall_capacitance : 0.000617683;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1807) {
          values ("-1.04199",\
            "-1.06104",\
            "-1.08521",\
            "-1.12622",\
            "-1.19873");
        }
        fall_constraint (constraint_data_0p1807) {
          values ("-1.16211",\
            "-1.18115",\
            "-1.20386",\
            "-1.23828",\
            "-1.29175");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1807) {
          values ("1.25806",\
            "1.2771",\
            "1.2998",\
            "1.34082",\
            "1.41479");
        }
        fall_constraint (constraint_data_0p1807) {
          values ("1.20605",\
            "1.2251",\
            "1.24854",\
            "1.29028",\
            "1.36499");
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
          values ("0.307813, 0.325937, 0.362313, 0.416179, 0.469804",\
            "0.325545, 0.343934, 0.380356, 0.434682, 0.488566",\
            "0.348329, 0.366778, 0.403347, 0.457833, 0.512042",\
            "0.388969, 0.407365, 0.444142, 0.498802, 0.553116",\
            "0.464736, 0.483278, 0.520022, 0.574964, 0.629559");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.374215, 0.398501, 0.446488, 0.517599, 0.587848",\
            "0.374246, 0.398585, 0.44649, 0.517562, 0.588043",\
            "0.37432, 0.39854, 0.446668, 0.517577, 0.58809",\
            "0.373884, 0.39823, 0.446453, 0.517627, 0.588072",\
            "0.375466, 0.398927, 0.445663, 0.516711, 0.58771");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.23604, 1.24582, 1.2643, 1.28945, 1.31231",\
            "1.25507, 1.26509, 1.28342, 1.3087, 1.33182",\
            "1.2794, 1.28928, 1.30772, 1.33301, 1.35634",\
            "1.32095, 1.33106, 1.34976, 1.37511, 1.39815",\
            "1.39604, 1.40615, 1.42474, 1.45021, 1.47336");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.218842, 0.224716, 0.235128, 0.250324, 0.264666",\
            "0.218959, 0.22465, 0.235082, 0.25007, 0.264874",\
            "0.219113, 0.224756, 0.235106, 0.250401, 0.264794",\
            "0.21897, 0.224463, 0.235007, 0.250436, 0.264756",\
            "0.219229, 0.224227, 0.235107, 0.250122, 0.264951");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0641598, 0.0641599, 0.0643197, 0.0643199, 0.0644799",\
            "0.0641599, 0.0643199, 0.0644799, 0.0646397, 0.06448",\
            "0.06432, 0.06432, 0.06432, 0.06448, 0.06464",\
            "0.06416, 0.06432, 0.06416, 0.06432, 0.06416",\
            "0.06352, 0.06352, 0.06304, 0.06256, 0.06128");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0663953, 0.0664, 0.0664, 0.0665569, 0.0665587",\
            "0.0665594, 0.06656, 0.0665596, 0.0667196, 0.0667197",\
            "0.06656, 0.06672, 0.06672, 0.06672, 0.06672",\
            "0.0667196, 0.0667196, 0.0667198, 0.0667198, 0.06672",\
            "0.0660799, 0.0660799, 0.06592, 0.0657599, 0.0656");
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
          values ("0.226328, 0.244457, 0.280492, 0.33399, 0.387248",\
            "0.243942, 0.262236, 0.298292, 0.352316, 0.405721",\
            "0.267194, 0.285374, 0.321639, 0.375699, 0.429502",\
            "0.308182, 0.32647, 0.362805, 0.416891, 0.470893",\
            "0.385719, 0.403833, 0.440043, 0.494225, 0.548292");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.282986, 0.308066, 0.357752, 0.431246, 0.504589",\
            "0.283457, 0.308241, 0.357976, 0.431432, 0.504553",\
            "0.283419, 0.308248, 0.357878, 0.431382, 0.504644",\
            "0.283078, 0.307871, 0.357585, 0.431261, 0.50455",\
            "0.292902, 0.315596, 0.362336, 0.43257, 0.503961");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.28043, 1.29157, 1.31278, 1.34121, 1.36651",\
            "1.2992, 1.31082, 1.33202, 1.36083, 1.38596",\
            "1.32255, 1.33416, 1.35544, 1.3841, 1.40959",\
            "1.36358, 1.3751, 1.39649, 1.42519, 1.45075",\
            "1.43805, 1.44971, 1.47108, 1.49988, 1.52546");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.187272, 0.19364, 0.206022, 0.223347, 0.238641",\
            "0.187156, 0.194223, 0.206491, 0.222679, 0.238755",\
            "0.187239, 0.194255, 0.206428, 0.222942, 0.23862",\
            "0.187294, 0.19406, 0.206185, 0.223258, 0.23851",\
            "0.187226, 0.194255, 0.206459, 0.222866, 0.23869");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0651153, 0.0651175, 0.0652792, 0.0654372, 0.065597",\
            "0.0652794, 0.0652793, 0.0654396, 0.065599, 0.0657587",\
            "0.06528, 0.06544, 0.0656, 0.06576, 0.0656",\
            "0.06528, 0.06528, 0.0655988, 0.06544, 0.0654398",\
            "0.0647999, 0.06464, 0.06448, 0.06384, 0.0630399");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0652799, 0.06528, 0.06544, 0.0654397, 0.0654397",\
            "0.0655999, 0.06544, 0.0655999, 0.0655999, 0.0655999",\
            "0.0656, 0.0656, 0.0656, 0.0656, 0.06576",\
            "0.06544, 0.06544, 0.0656, 0.0656, 0.06544",\
            "0.0648, 0.06464, 0.06464, 0.06448, 0.06416");
        }
      }
    }
  }
}
