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
  lu_table_template (constraint_data_0p1221) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1221");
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
    cell_leakage_power : 0.0537065;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0505076;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0505075;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0569039;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0569071;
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
      capacitance : 0.00772465;
      rise_capacitance : 0.00782581;
      fall_capacitance : 0.00762349;
      internal_power () {
        fall_power (clock_power) {
          values ("0.027989, 0.0277197, 0.02727, 0.02709, 0.02664");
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
      capacitance : 0.000627867;
      rise_capacitance : 0.000601154;
      fall_capacitance : 0.00065458;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("-0.473633",\
            "-0.484258",\
            "-0.498008",\
            "-0.521758",\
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
            "0.517109",\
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
      capacitance : 0.000627957;
      rise_capacitance : 0.000601334;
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
            "-0.484258",\
            "-0.498008",\
            "-0.521758",\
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
            "0.517109",\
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
          values ("0.513295, 0.520243, 0.532818, 0.551221, 0.570378",\
            "0.524251, 0.53048, 0.543464, 0.562259, 0.580856",\
            "0.538566, 0.544912, 0.557999, 0.577443, 0.595339",\
            "0.563104, 0.569736, 0.583118, 0.601972, 0.62001",\
            "0.603191, 0.609971, 0.623095, 0.642426, 0.661272");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.128711, 0.136546, 0.152032, 0.175821, 0.200204",\
            "0.12893, 0.136188, 0.152364, 0.175788, 0.200061",\
            "0.129152, 0.136522, 0.152488, 0.17639, 0.200105",\
            "0.12914, 0.136352, 0.152633, 0.1758, 0.200058",\
            "0.129057, 0.136432, 0.151975, 0.175683, 0.199883");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0674182, 0.0716344, 0.0802619, 0.0929643, 0.105751",\
            "0.0787493, 0.0829864, 0.0916823, 0.104677, 0.117583",\
            "0.0953555, 0.0998261, 0.108359, 0.12149, 0.134481",\
            "0.121794, 0.127132, 0.137472, 0.151911, 0.16575",\
            "0.15667, 0.16371, 0.177227, 0.195487, 0.212865");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0710314, 0.0768118, 0.0887743, 0.106963, 0.124397",\
            "0.0719154, 0.0778918, 0.0894493, 0.107811, 0.126044",\
            "0.074701, 0.0803864, 0.0921277, 0.109111, 0.126699",\
            "0.0894098, 0.0942419, 0.103702, 0.119083, 0.134697",\
            "0.117233, 0.123198, 0.134816, 0.15021, 0.164746");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0505804, 0.05076, 0.05112, 0.05166, 0.0522",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0504",\
            "0.05238, 0.05076, 0.05112, 0.05166, 0.0522",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0504",\
            "0.05058, 0.05076, 0.04932, 0.04986, 0.0504");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0522, 0.0522, 0.0522, 0.0522, 0.0522093",\
            "0.0504, 0.0504, 0.054, 0.054, 0.0522",\
            "0.0522, 0.0522, 0.0522, 0.0522, 0.054",\
            "0.0522, 0.0522, 0.0504, 0.0504, 0.0504",\
            "0.0522, 0.0522, 0.0504, 0.0522, 0.0504");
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
          values ("0.514372, 0.520685, 0.533532, 0.552418, 0.570715",\
            "0.524472, 0.531364, 0.543685, 0.563086, 0.581429",\
            "0.540254, 0.546811, 0.5598, 0.578774, 0.597242",\
            "0.565046, 0.571414, 0.584026, 0.603338, 0.621658",\
            "0.606516, 0.613014, 0.625902, 0.644461, 0.662835");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.128756, 0.136406, 0.152112, 0.175644, 0.200127",\
            "0.129067, 0.137035, 0.152498, 0.176012, 0.200574",\
            "0.129082, 0.136279, 0.152355, 0.176069, 0.200132",\
            "0.128971, 0.136416, 0.152351, 0.175781, 0.200558",\
            "0.129064, 0.13633, 0.152303, 0.176208, 0.200556");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0671847, 0.0713782, 0.0799784, 0.0928317, 0.105436",\
            "0.0782435, 0.0824748, 0.0912019, 0.104264, 0.117027",\
            "0.0943098, 0.0986345, 0.107651, 0.120236, 0.133427",\
            "0.120936, 0.12601, 0.135591, 0.150681, 0.164126",\
            "0.153869, 0.161967, 0.175084, 0.193077, 0.210825");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0707654, 0.076588, 0.088627, 0.106358, 0.12424",\
            "0.0713869, 0.0773725, 0.0895269, 0.10768, 0.125317",\
            "0.0750135, 0.0805913, 0.0918873, 0.109147, 0.126369",\
            "0.0900833, 0.094835, 0.104712, 0.11918, 0.135673",\
            "0.119626, 0.123688, 0.135476, 0.150666, 0.165419");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.05238, 0.0507651, 0.0511247, 0.05166, 0.0522",\
            "0.05058, 0.05256, 0.05112, 0.05166, 0.0504",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0522",\
            "0.05058, 0.05076, 0.05112, 0.05166, 0.0504",\
            "0.05058, 0.04896, 0.05112, 0.04986, 0.0504");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0504, 0.0504, 0.054, 0.0504, 0.0522",\
            "0.0504, 0.0522, 0.0522004, 0.0522004, 0.0522",\
            "0.0522, 0.0522, 0.0522, 0.0522, 0.054",\
            "0.0504, 0.0522, 0.0522, 0.0504, 0.0504",\
            "0.0504, 0.0522, 0.0522, 0.0504, 0.0522");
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
        rise_constraint (constraint_data_0p1221) {
          values ("-0.669189",\
            "-0.683564",\
            "-0.701689",\
            "-0.737314",\
            "-0.803564");
        }
        fall_constraint (constraint_data_0p1221) {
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
        rise_constraint (constraint_data_0p1221) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.827188",\
            "0.895313");
        }
        fall_constraint (constraint_data_0p1221) {
          values ("0.757812",\
            "0.772813",\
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
        rise_constraint (constraint_data_0p1221) {
          values ("-0.671387",\
            "-0.685137",\
            "-0.703262",\
            "-0.737637",\
            "-0.804512");
        }
        fall_constraint (constraint_data_0p1221) {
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
        rise_constraint (constraint_data_0p1221) {
          values ("0.757812",\
            "0.772813",\
            "0.792188",\
            "0.826563",\
            "0.892813");
        }
        fall_constraint (constraint_data_0p1221) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.827188",\
            "0.895313");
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
