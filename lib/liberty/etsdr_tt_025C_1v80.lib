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
  lu_table_template (constraint_data_0p1162) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1162");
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
    cell_leakage_power : 0.0528491;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0487247;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.048759;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0569613;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0569516;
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
      capacitance : 0.00558949;
      rise_capacitance : 0.00562391;
      fall_capacitance : 0.00555507;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0254512, 0.0251687, 0.024876, 0.024516, 0.0243573");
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
      capacitance : 0.000550721;
      rise_capacitance : 0.000523644;
      fall_capacitance : 0.000577799;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("-0.478027",\
            "-0.488027",\
            "-0.503027",\
            "-0.524902",\
            "-0.562402");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("-0.487549",\
            "-0.496924",\
            "-0.511924",\
            "-0.533799",\
            "-0.571299");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("0.511719",\
            "0.522344",\
            "0.537344",\
            "0.561719",\
            "0.601094");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("0.506592",\
            "0.517217",\
            "0.532217",\
            "0.556592",\
            "0.594717");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00055061;
      rise_capacitance : 0.000523441;
      fall_capacitance : 0.00057778;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("-0.487549",\
            "-0.496924",\
            "-0.511924",\
            "-0.533799",\
            "-0.571299");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("-0.478027",\
            "-0.488027",\
            "-0.503027",\
            "-0.524902",\
            "-0.562402");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2077) {
          values ("0.506592",\
            "0.517217",\
            "0.532217",\
            "0.556592",\
            "0.594717");
        }
        fall_constraint (constraint_data_0p2077) {
          values ("0.511719",\
            "0.522344",\
            "0.537344",\
            "0.561719",\
            "0.601094");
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
          values ("0.515753, 0.521423, 0.533942, 0.552604, 0.571259",\
            "0.525672, 0.53208, 0.544355, 0.56267, 0.581128",\
            "0.54077, 0.54693, 0.559828, 0.577843, 0.595429",\
            "0.564099, 0.570668, 0.582988, 0.601745, 0.619969",\
            "0.602688, 0.609478, 0.621518, 0.639913, 0.658918");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.122592, 0.131058, 0.147166, 0.171634, 0.196461",\
            "0.122594, 0.13044, 0.147324, 0.171503, 0.196233",\
            "0.12367, 0.130886, 0.146836, 0.171782, 0.19622",\
            "0.122553, 0.130951, 0.146696, 0.171606, 0.195915",\
            "0.12233, 0.130986, 0.147129, 0.171338, 0.196237");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0596057, 0.0639433, 0.072589, 0.0853146, 0.0982092",\
            "0.0703067, 0.0745976, 0.0833872, 0.0963394, 0.109323",\
            "0.0863833, 0.0907584, 0.0996342, 0.112499, 0.125639",\
            "0.110234, 0.116003, 0.126606, 0.141841, 0.155681",\
            "0.140614, 0.147914, 0.162263, 0.18124, 0.199793");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0680909, 0.0739447, 0.0862503, 0.103932, 0.121493",\
            "0.0688226, 0.0744961, 0.0867656, 0.104693, 0.122605",\
            "0.0736131, 0.0790349, 0.0898237, 0.106552, 0.123704",\
            "0.0915325, 0.0961371, 0.105438, 0.119077, 0.134148",\
            "0.126606, 0.130451, 0.138334, 0.153401, 0.16958");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0567001, 0.0567003, 0.0568801, 0.0570601, 0.0572401",\
            "0.0567, 0.0567, 0.0568801, 0.05688, 0.05706",\
            "0.05652, 0.05652, 0.0567, 0.05688, 0.05688",\
            "0.05616, 0.05634, 0.05652, 0.05652, 0.0567",\
            "0.05598, 0.05598, 0.05616, 0.05634, 0.05634");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0574232, 0.0576005, 0.0574215, 0.0574222, 0.0558007",\
            "0.0576, 0.0558, 0.0558003, 0.0576, 0.0558006",\
            "0.05742, 0.05562, 0.05742, 0.05742, 0.0558",\
            "0.05706, 0.05562, 0.05724, 0.05562, 0.0572402",\
            "0.05508, 0.05508, 0.05688, 0.05526, 0.05706");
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
          values ("0.519169, 0.525179, 0.538342, 0.556192, 0.574977",\
            "0.529395, 0.535558, 0.548224, 0.56657, 0.58488",\
            "0.544212, 0.551184, 0.563038, 0.58138, 0.599907",\
            "0.568742, 0.5755, 0.588015, 0.60702, 0.625268",\
            "0.60748, 0.61515, 0.628024, 0.646926, 0.664476");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.116431, 0.124244, 0.140421, 0.164699, 0.189201",\
            "0.1164, 0.123628, 0.140793, 0.164594, 0.189734",\
            "0.116829, 0.12407, 0.140506, 0.164678, 0.189445",\
            "0.115955, 0.124244, 0.140836, 0.164587, 0.189365",\
            "0.115504, 0.12564, 0.140517, 0.164611, 0.189356");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0567393, 0.0610696, 0.0695524, 0.0824749, 0.0952696",\
            "0.0671162, 0.0714673, 0.0802095, 0.0931963, 0.106155",\
            "0.0835383, 0.0872744, 0.0965133, 0.109046, 0.122115",\
            "0.106367, 0.111336, 0.12213, 0.137529, 0.152415",\
            "0.135882, 0.143461, 0.157226, 0.176848, 0.194413");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0646183, 0.0705825, 0.0825062, 0.100444, 0.118128",\
            "0.0654666, 0.0710386, 0.0830917, 0.100647, 0.118888",\
            "0.0708508, 0.0762177, 0.0870361, 0.103776, 0.120529",\
            "0.0888673, 0.094487, 0.102627, 0.117316, 0.131992",\
            "0.122892, 0.128047, 0.137938, 0.151503, 0.166129");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0558032, 0.0561606, 0.0561612, 0.0563407, 0.0565211",\
            "0.05598, 0.0559805, 0.0559818, 0.05634, 0.0563417",\
            "0.0558, 0.0558, 0.05598, 0.05616, 0.05634",\
            "0.05544, 0.0556201, 0.0558, 0.05598, 0.05598",\
            "0.05526, 0.05526, 0.05562, 0.0558, 0.05562");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0583201, 0.0567001, 0.0583201, 0.0583201, 0.0583201",\
            "0.05832, 0.0581401, 0.05832, 0.05652, 0.05832",\
            "0.05634, 0.05814, 0.05832, 0.05832, 0.05814",\
            "0.05616, 0.05796, 0.05634, 0.05634, 0.05634",\
            "0.05598, 0.0576, 0.0576, 0.05598, 0.05616");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 35.0336;
    cell_leakage_power : 0.0506136;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0558019;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0559012;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0433865;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0473649;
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
      capacitance : 0.00656867;
      rise_capacitance : 0.00631345;
      fall_capacitance : 0.00682389;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00513196, 0.0051302, 0.00459, 0.00459029, 0.00405");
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
      capacitance : 0.000611072;
      rise_capacitance : 0.000616598;
      fall_capacitance : 0.000605546;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1162) {
          values ("-0.696289",\
            "-0.710664",\
            "-0.730664",\
            "-0.756289",\
            "-0.815664");
        }
        fall_constraint (constraint_data_0p1162) {
          values ("-0.629639",\
            "-0.645264",\
            "-0.664639",\
            "-0.698389",\
            "-0.762764");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1162) {
          values ("0.725586",\
            "0.740586",\
            "0.759961",\
            "0.796211",\
            "0.863086");
        }
        fall_constraint (constraint_data_0p1162) {
          values ("0.758545",\
            "0.773545",\
            "0.792295",\
            "0.827295",\
            "0.89667");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000609821;
      rise_capacitance : 0.000615147;
      fall_capacitance : 0.000604494;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1162) {
          values ("-0.629639",\
            "-0.645264",\
            "-0.664639",\
            "-0.698389",\
            "-0.762764");
        }
        fall_constraint (constraint_data_0p1162) {
          values ("-0.696289",\
            "-0.710664",\
            "-0.730664",\
            "-0.756289",\
            "-0.815664");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1162) {
          values ("0.758545",\
            "0.773545",\
            "0.792295",\
            "0.827295",\
            "0.89667");
        }
        fall_constraint (constraint_data_0p1162) {
          values ("0.725586",\
            "0.740586",\
            "0.759961",\
            "0.796211",\
            "0.863086");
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
          values ("0.212943, 0.225005, 0.249635, 0.28632, 0.322457",\
            "0.227121, 0.239428, 0.264062, 0.300776, 0.33694",\
            "0.245828, 0.258014, 0.28283, 0.319608, 0.356046",\
            "0.280651, 0.293158, 0.318112, 0.354858, 0.39154",\
            "0.353371, 0.365424, 0.389863, 0.427845, 0.464501");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.258734, 0.274574, 0.306107, 0.352739, 0.398867",\
            "0.258751, 0.274669, 0.306147, 0.352812, 0.398886",\
            "0.258482, 0.274504, 0.30607, 0.352728, 0.398936",\
            "0.257734, 0.273774, 0.305671, 0.352481, 0.398849",\
            "0.273686, 0.28789, 0.317226, 0.359646, 0.404233");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.743627, 0.749944, 0.7612, 0.776758, 0.791152",\
            "0.759106, 0.765005, 0.776959, 0.792474, 0.806889",\
            "0.779011, 0.785225, 0.796567, 0.812717, 0.827241",\
            "0.814471, 0.820865, 0.832313, 0.848127, 0.862775",\
            "0.879768, 0.886695, 0.898382, 0.914073, 0.928673");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.13656, 0.139889, 0.146736, 0.155496, 0.165093",\
            "0.136705, 0.140275, 0.146372, 0.155492, 0.165064",\
            "0.136607, 0.139668, 0.146789, 0.155254, 0.164568",\
            "0.136719, 0.140002, 0.146736, 0.156071, 0.165091",\
            "0.136609, 0.139835, 0.146535, 0.156279, 0.165139");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.08118, 0.08136, 0.08172, 0.08226, 0.081",\
            "0.08118, 0.08136, 0.08172, 0.08226, 0.0828",\
            "0.08298, 0.08316, 0.08352, 0.08226, 0.0828",\
            "0.08118, 0.08136, 0.08172, 0.08226, 0.081",\
            "0.08118, 0.08136, 0.08172, 0.08226, 0.0828");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0846, 0.0863912, 0.0863893, 0.0846, 0.0863949",\
            "0.0846, 0.0846, 0.0846, 0.0846, 0.086396",\
            "0.0846, 0.0846, 0.0846, 0.0846, 0.0846",\
            "0.0846, 0.0846, 0.0846, 0.0846, 0.0863942",\
            "0.0846, 0.0846, 0.0846, 0.0846, 0.0846");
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
          values ("0.157718, 0.169983, 0.194392, 0.230748, 0.26666",\
            "0.172236, 0.184326, 0.208685, 0.245114, 0.281269",\
            "0.19138, 0.203767, 0.228192, 0.264708, 0.300866",\
            "0.22774, 0.239691, 0.264304, 0.300736, 0.337017",\
            "0.297934, 0.311083, 0.33746, 0.374, 0.410853");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.200158, 0.217321, 0.251385, 0.30116, 0.349396",\
            "0.199927, 0.217343, 0.251267, 0.301263, 0.349434",\
            "0.199805, 0.217059, 0.251192, 0.301128, 0.349364",\
            "0.202548, 0.218727, 0.251322, 0.300676, 0.349027",\
            "0.22608, 0.239486, 0.269631, 0.314914, 0.359384");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.770376, 0.777674, 0.790367, 0.807548, 0.823787",\
            "0.784945, 0.791902, 0.804977, 0.822483, 0.838945",\
            "0.804111, 0.811044, 0.824301, 0.841878, 0.857633",\
            "0.838627, 0.84612, 0.859729, 0.876821, 0.892826",\
            "0.908476, 0.91543, 0.928509, 0.946098, 0.961463");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.117513, 0.121284, 0.128899, 0.138874, 0.148434",\
            "0.117237, 0.121547, 0.128057, 0.138894, 0.148232",\
            "0.116791, 0.121355, 0.12819, 0.138881, 0.148247",\
            "0.117238, 0.121511, 0.129059, 0.139328, 0.148258",\
            "0.117241, 0.120669, 0.128649, 0.13868, 0.148528");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.08298, 0.08316, 0.08352, 0.08406, 0.0846",\
            "0.08298, 0.08316, 0.08352, 0.08406, 0.0846",\
            "0.08298, 0.08316, 0.08352, 0.08406, 0.0828",\
            "0.08298, 0.08316, 0.08352, 0.08406, 0.0846",\
            "0.08298, 0.08316, 0.08352, 0.08226, 0.0828");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0828, 0.0828, 0.0828, 0.0828, 0.0828",\
            "0.0828, 0.0828, 0.0828, 0.0828, 0.0828",\
            "0.0846, 0.0846, 0.0846, 0.0846, 0.0846",\
            "0.0828, 0.0828, 0.0828, 0.0828, 0.0828",\
            "0.0828, 0.0828, 0.0828, 0.0828, 0.0828");
        }
      }
    }
  }
}
