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
  lu_table_template (constraint_data_0p1220) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.122");
  }
  lu_table_template (constraint_data_0p2292) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.2292");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0536979;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0505056;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0504768;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0569032;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.056906;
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
      capacitance : 0.00772472;
      rise_capacitance : 0.00782582;
      fall_capacitance : 0.00762361;
      internal_power () {
        fall_power (clock_power) {
          values ("0.027978, 0.0277195, 0.02736, 0.02709, 0.02673");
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
      capacitance : 0.000627865;
      rise_capacitance : 0.000601152;
      fall_capacitance : 0.000654578;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("-0.473633",\
            "-0.483633",\
            "-0.497383",\
            "-0.521133",\
            "-0.560508");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("-0.473633",\
            "-0.484258",\
            "-0.499258",\
            "-0.521133",\
            "-0.561133");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("0.505859",\
            "0.516484",\
            "0.532109",\
            "0.556484",\
            "0.597734");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("0.505859",\
            "0.515859",\
            "0.530234",\
            "0.555234",\
            "0.595859");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000627967;
      rise_capacitance : 0.000601354;
      fall_capacitance : 0.00065458;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("-0.473633",\
            "-0.484258",\
            "-0.499258",\
            "-0.521133",\
            "-0.561133");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("-0.473633",\
            "-0.483633",\
            "-0.497383",\
            "-0.521133",\
            "-0.560508");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("0.505859",\
            "0.515859",\
            "0.530234",\
            "0.555234",\
            "0.595859");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("0.505859",\
            "0.516484",\
            "0.532109",\
            "0.556484",\
            "0.597734");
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
          values ("0.513357, 0.52005, 0.532562, 0.551753, 0.569794",\
            "0.523861, 0.530426, 0.542931, 0.561767, 0.580781",\
            "0.538477, 0.544725, 0.558273, 0.576945, 0.595252",\
            "0.563029, 0.569927, 0.582653, 0.601769, 0.620564",\
            "0.603078, 0.609898, 0.623043, 0.642343, 0.661281");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.129326, 0.136162, 0.152663, 0.175779, 0.20021",\
            "0.128252, 0.13615, 0.152577, 0.175803, 0.200351",\
            "0.129145, 0.13614, 0.152031, 0.175741, 0.200162",\
            "0.129102, 0.136714, 0.15261, 0.176103, 0.2002",\
            "0.129031, 0.136408, 0.151941, 0.175715, 0.2002");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.06741, 0.0715907, 0.080305, 0.0929226, 0.105653",\
            "0.0785093, 0.0829487, 0.0915295, 0.10456, 0.117567",\
            "0.0953715, 0.0996621, 0.108447, 0.121533, 0.134485",\
            "0.121839, 0.127162, 0.137559, 0.152075, 0.165674",\
            "0.156644, 0.163747, 0.176922, 0.195431, 0.213133");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0709447, 0.0768813, 0.089226, 0.106841, 0.124388",\
            "0.0715769, 0.0778292, 0.0896862, 0.108083, 0.126022",\
            "0.0746063, 0.0806653, 0.0919605, 0.109232, 0.126513",\
            "0.0893679, 0.0941976, 0.10372, 0.118931, 0.13462",\
            "0.117216, 0.123551, 0.133603, 0.15007, 0.165069");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.05058, 0.05076, 0.05112, 0.05166, 0.0522",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0504",\
            "0.05238, 0.05076, 0.05112, 0.05166, 0.0522",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0504",\
            "0.05058, 0.05076, 0.04932, 0.04986, 0.0504");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0522, 0.054, 0.0522, 0.0504, 0.0504",\
            "0.0522, 0.0504, 0.054, 0.054, 0.0522",\
            "0.0522, 0.0522, 0.0522, 0.0504, 0.0504",\
            "0.0522, 0.0522, 0.0504, 0.0504, 0.0504",\
            "0.0522, 0.0522, 0.0522, 0.0522, 0.0504");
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
          values ("0.513855, 0.520608, 0.533643, 0.552215, 0.570905",\
            "0.525119, 0.531558, 0.543632, 0.563013, 0.581815",\
            "0.540448, 0.546723, 0.559762, 0.578589, 0.597215",\
            "0.564991, 0.571343, 0.584313, 0.603113, 0.621737",\
            "0.60645, 0.612929, 0.625472, 0.644378, 0.663112");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.128531, 0.136351, 0.152505, 0.176241, 0.200084",\
            "0.12915, 0.136839, 0.152505, 0.175612, 0.200133",\
            "0.128942, 0.13693, 0.152329, 0.176189, 0.200247",\
            "0.128952, 0.136382, 0.152352, 0.1757, 0.200527",\
            "0.129033, 0.136299, 0.152376, 0.176169, 0.200537");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0671527, 0.0713631, 0.0799611, 0.0928124, 0.105417",\
            "0.0779982, 0.0824831, 0.0912844, 0.104021, 0.11705",\
            "0.094293, 0.0989227, 0.1076, 0.120292, 0.133368",\
            "0.120783, 0.126015, 0.135953, 0.151082, 0.164704",\
            "0.153785, 0.1616, 0.17503, 0.193058, 0.210828");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0707096, 0.0765341, 0.0886051, 0.106344, 0.124209",\
            "0.0713542, 0.0773833, 0.089428, 0.107449, 0.125291",\
            "0.0749938, 0.0806301, 0.091885, 0.108947, 0.126281",\
            "0.0897217, 0.0946783, 0.104147, 0.119302, 0.135418",\
            "0.119759, 0.12431, 0.134524, 0.150649, 0.16443");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.05238, 0.05076, 0.051127, 0.05166, 0.0522",\
            "0.05058, 0.05256, 0.05112, 0.05166, 0.0504",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0522",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0504",\
            "0.05058, 0.04896, 0.05112, 0.04986, 0.0504");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0504, 0.0504, 0.054, 0.0504, 0.0504022",\
            "0.0522, 0.0522, 0.0522, 0.0504005, 0.0522",\
            "0.0522, 0.0522, 0.0522, 0.0522, 0.0522",\
            "0.0522, 0.0504, 0.0522008, 0.0504, 0.0522",\
            "0.0504, 0.0504, 0.0522, 0.0504, 0.0504");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0498089;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.055782;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.055779;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0438462;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0438283;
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
      capacitance : 0.00535614;
      rise_capacitance : 0.00520749;
      fall_capacitance : 0.0055048;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00689477, 0.00666938, 0.006498, 0.00619209, 0.006012");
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
      capacitance : 0.000815491;
      rise_capacitance : 0.000820644;
      fall_capacitance : 0.000810339;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1220) {
          values ("-0.669189",\
            "-0.683564",\
            "-0.701689",\
            "-0.737314",\
            "-0.803564");
        }
        fall_constraint (constraint_data_0p1220) {
          values ("-0.671387",\
            "-0.685137",\
            "-0.703262",\
            "-0.737637",\
            "-0.804512");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1220) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.827188",\
            "0.895938");
        }
        fall_constraint (constraint_data_0p1220) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.826563",\
            "0.892813");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00081567;
      rise_capacitance : 0.000820645;
      fall_capacitance : 0.000810696;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1220) {
          values ("-0.671387",\
            "-0.685137",\
            "-0.703262",\
            "-0.737637",\
            "-0.804512");
        }
        fall_constraint (constraint_data_0p1220) {
          values ("-0.669189",\
            "-0.683564",\
            "-0.701689",\
            "-0.737314",\
            "-0.803564");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1220) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.826563",\
            "0.892813");
        }
        fall_constraint (constraint_data_0p1220) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.827188",\
            "0.895938");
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
          values ("0.180518, 0.193016, 0.217647, 0.254493, 0.291053",\
            "0.194352, 0.206863, 0.231805, 0.268497, 0.30525",\
            "0.213289, 0.225813, 0.250758, 0.287952, 0.324493",\
            "0.248359, 0.261365, 0.286079, 0.323273, 0.359967",\
            "0.318709, 0.33321, 0.358676, 0.395996, 0.433332");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.266369, 0.28265, 0.314603, 0.361742, 0.408295",\
            "0.266423, 0.282792, 0.3147, 0.36179, 0.408519",\
            "0.266371, 0.282581, 0.31462, 0.361724, 0.408417",\
            "0.267459, 0.283163, 0.314181, 0.361394, 0.408135",\
            "0.287396, 0.301781, 0.329354, 0.373131, 0.416049");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.77204, 0.778705, 0.790775, 0.80717, 0.82224",\
            "0.786582, 0.793372, 0.805453, 0.822028, 0.83716",\
            "0.805991, 0.812666, 0.824515, 0.841505, 0.856506",\
            "0.840573, 0.847253, 0.859751, 0.876396, 0.891155",\
            "0.909494, 0.916653, 0.92837, 0.94503, 0.960567");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.132701, 0.135789, 0.143601, 0.153939, 0.162807",\
            "0.132373, 0.136161, 0.144156, 0.153868, 0.163682",\
            "0.132743, 0.135803, 0.143854, 0.153879, 0.163337",\
            "0.132763, 0.135778, 0.143958, 0.153928, 0.163505",\
            "0.132853, 0.135877, 0.143906, 0.153291, 0.163912");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0820798, 0.0820799, 0.0822598, 0.0824398, 0.0824398",\
            "0.08208, 0.0822599, 0.0824399, 0.08244, 0.08262",\
            "0.08226, 0.08226, 0.08226, 0.08244, 0.08262",\
            "0.08208, 0.08208, 0.08226, 0.0824399, 0.08244",\
            "0.08172, 0.08172, 0.08208, 0.08208, 0.08226");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.083698, 0.0836984, 0.0838773, 0.0836986, 0.0836983",\
            "0.0838796, 0.0840589, 0.0838789, 0.08388, 0.08388",\
            "0.08388, 0.08388, 0.08406, 0.08388, 0.08388",\
            "0.0836997, 0.0836998, 0.0836998, 0.0837, 0.0836999",\
            "0.08352, 0.08334, 0.08334, 0.08352, 0.08352");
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
          values ("0.180545, 0.193146, 0.217864, 0.254596, 0.290901",\
            "0.194714, 0.207197, 0.232113, 0.269018, 0.305519",\
            "0.214349, 0.226545, 0.251599, 0.288423, 0.325061",\
            "0.24969, 0.262168, 0.286769, 0.323831, 0.360876",\
            "0.322967, 0.335847, 0.360536, 0.397939, 0.434334");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.266694, 0.282777, 0.314618, 0.361609, 0.408272",\
            "0.266759, 0.282903, 0.314737, 0.36171, 0.408252",\
            "0.266623, 0.282783, 0.314676, 0.36171, 0.408118",\
            "0.267467, 0.283307, 0.314179, 0.361293, 0.407939",\
            "0.287107, 0.300562, 0.329101, 0.372911, 0.415419");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.77204, 0.778794, 0.7913, 0.807352, 0.822342",\
            "0.78635, 0.792814, 0.805521, 0.82178, 0.836472",\
            "0.805296, 0.812025, 0.825032, 0.841025, 0.855999",\
            "0.839587, 0.846126, 0.85904, 0.875644, 0.890479",\
            "0.905906, 0.913064, 0.924598, 0.940751, 0.956081");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.132778, 0.135968, 0.143531, 0.153503, 0.16204",\
            "0.132778, 0.135845, 0.143721, 0.153744, 0.162477",\
            "0.132892, 0.135839, 0.143752, 0.153787, 0.16317",\
            "0.132846, 0.136249, 0.143815, 0.153657, 0.163443",\
            "0.131906, 0.136178, 0.144213, 0.153865, 0.163426");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0820785, 0.0820774, 0.0822587, 0.0824387, 0.0826179",\
            "0.0822596, 0.08226, 0.08226, 0.0824397, 0.0827976",\
            "0.08226, 0.08244, 0.08244, 0.08244, 0.08262",\
            "0.08208, 0.08208, 0.0822599, 0.0824399, 0.0824398",\
            "0.0819, 0.0819, 0.0819, 0.08208, 0.08208");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0836999, 0.0836999, 0.0838798, 0.0836999, 0.0836998",\
            "0.0837, 0.0838797, 0.08388, 0.08388, 0.0838799",\
            "0.08388, 0.0837, 0.08388, 0.08388, 0.08388",\
            "0.0837, 0.08388, 0.0837, 0.08388, 0.0837",\
            "0.08334, 0.08334, 0.08334, 0.08334, 0.08334");
        }
      }
    }
  }
}
