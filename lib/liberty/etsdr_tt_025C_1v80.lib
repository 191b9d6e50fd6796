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
  lu_table_template (constraint_data_0p1217) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1217");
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
    area : 42.5408;
    cell_leakage_power : 0.053203;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0494705;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0494537;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0569407;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0569472;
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
      capacitance : 0.00751765;
      rise_capacitance : 0.00765839;
      fall_capacitance : 0.00737692;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0296996, 0.0290265, 0.02871, 0.0287999, 0.02826");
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
      capacitance : 0.000643813;
      rise_capacitance : 0.00061725;
      fall_capacitance : 0.000670375;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("-0.541748",\
            "-0.551123",\
            "-0.564873",\
            "-0.587998",\
            "-0.624873");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("-0.54248",\
            "-0.55248",\
            "-0.56623",\
            "-0.58873",\
            "-0.628105");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("0.57251",\
            "0.583135",\
            "0.59751",\
            "0.62126",\
            "0.66126");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("0.571777",\
            "0.582402",\
            "0.596152",\
            "0.619902",\
            "0.658652");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000643789;
      rise_capacitance : 0.000617216;
      fall_capacitance : 0.000670361;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("-0.54248",\
            "-0.55248",\
            "-0.56623",\
            "-0.58873",\
            "-0.628105");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("-0.541748",\
            "-0.551123",\
            "-0.564873",\
            "-0.587998",\
            "-0.624873");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2292) {
          values ("0.571777",\
            "0.582402",\
            "0.596152",\
            "0.619902",\
            "0.658652");
        }
        fall_constraint (constraint_data_0p2292) {
          values ("0.57251",\
            "0.583135",\
            "0.59751",\
            "0.62126",\
            "0.66126");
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
          values ("0.577848, 0.583655, 0.596994, 0.615708, 0.633646",\
            "0.58778, 0.594224, 0.607152, 0.626099, 0.644187",\
            "0.601719, 0.608217, 0.621237, 0.640045, 0.658162",\
            "0.625991, 0.632217, 0.645393, 0.664636, 0.682566",\
            "0.664698, 0.671529, 0.68485, 0.703501, 0.72196");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.130417, 0.136278, 0.153357, 0.177796, 0.202324",\
            "0.12991, 0.137251, 0.15299, 0.177822, 0.202243",\
            "0.129845, 0.137134, 0.15407, 0.177466, 0.202274",\
            "0.130001, 0.137239, 0.153952, 0.178123, 0.201609",\
            "0.129829, 0.13717, 0.154001, 0.177819, 0.202357");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0585372, 0.0626833, 0.0710564, 0.0833539, 0.0956374",\
            "0.0698874, 0.07387, 0.0824399, 0.0949841, 0.107406",\
            "0.0870756, 0.0912354, 0.0996663, 0.11228, 0.124959",\
            "0.112413, 0.117941, 0.128333, 0.143008, 0.156923",\
            "0.145172, 0.153299, 0.166589, 0.185637, 0.203542");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0676592, 0.0733012, 0.0853963, 0.102908, 0.120445",\
            "0.0685734, 0.0743961, 0.0864592, 0.10387, 0.121515",\
            "0.0744441, 0.0795757, 0.0899844, 0.106555, 0.123308",\
            "0.0931937, 0.0970297, 0.105561, 0.118979, 0.134239",\
            "0.126096, 0.131354, 0.141387, 0.155281, 0.168831");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.05958, 0.05976, 0.06012, 0.06066, 0.059403",\
            "0.05958, 0.05976, 0.0601205, 0.0588605, 0.059403",\
            "0.05958, 0.05976, 0.06012, 0.06066, 0.0612",\
            "0.05958, 0.05976, 0.05832, 0.05886, 0.0594",\
            "0.05778, 0.05796, 0.05832, 0.05886, 0.0594");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0612, 0.0612, 0.0612, 0.0612, 0.063",\
            "0.0612048, 0.0612, 0.0612, 0.0594, 0.0594",\
            "0.0594, 0.063, 0.0612, 0.0594, 0.0594",\
            "0.0594, 0.0594, 0.0594016, 0.0594, 0.0612",\
            "0.0612, 0.0594, 0.0594, 0.0594, 0.0594");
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
          values ("0.577858, 0.584397, 0.5971, 0.615614, 0.634033",\
            "0.588419, 0.595154, 0.607798, 0.626566, 0.644614",\
            "0.603344, 0.609752, 0.622008, 0.641131, 0.659284",\
            "0.626565, 0.633673, 0.646282, 0.66512, 0.683322",\
            "0.667326, 0.673651, 0.686876, 0.705027, 0.723583");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.129515, 0.13644, 0.152811, 0.177713, 0.201644",\
            "0.12772, 0.137209, 0.153072, 0.177633, 0.201767",\
            "0.128364, 0.137142, 0.152798, 0.177672, 0.201793",\
            "0.128024, 0.136954, 0.152946, 0.177675, 0.201744",\
            "0.13, 0.136413, 0.152276, 0.176971, 0.201761");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0583814, 0.0624401, 0.0706777, 0.0831578, 0.0954726",\
            "0.0693974, 0.073711, 0.0821145, 0.0945978, 0.107052",\
            "0.0863574, 0.0905537, 0.0991195, 0.111454, 0.124243",\
            "0.111778, 0.117245, 0.127587, 0.142373, 0.155481",\
            "0.144061, 0.150752, 0.165023, 0.183855, 0.201027");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0674411, 0.0731854, 0.0847909, 0.102421, 0.119909",\
            "0.0684156, 0.0739746, 0.0858086, 0.103409, 0.121032",\
            "0.0746802, 0.0797955, 0.0898557, 0.106271, 0.122984",\
            "0.0924208, 0.0971226, 0.105799, 0.119992, 0.134863",\
            "0.1272, 0.133415, 0.142483, 0.156182, 0.169829");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.05958, 0.05976, 0.0601244, 0.06066, 0.0612",\
            "0.0595848, 0.05976, 0.06012, 0.06066, 0.0594",\
            "0.05958, 0.05976, 0.06012, 0.05886, 0.0594",\
            "0.05778, 0.0579617, 0.06012, 0.05886, 0.0594",\
            "0.05958, 0.05796, 0.05832, 0.05886, 0.0576");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0612, 0.0594, 0.0612, 0.0594, 0.0612005",\
            "0.0612, 0.063, 0.0594, 0.0612, 0.0594",\
            "0.0612, 0.0594, 0.0594, 0.0612, 0.0612",\
            "0.0612, 0.0576003, 0.0594, 0.0612, 0.0594",\
            "0.0576, 0.0594, 0.0594, 0.0594, 0.0612");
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
        rise_constraint (constraint_data_0p1217) {
          values ("-0.669189",\
            "-0.683564",\
            "-0.701689",\
            "-0.736689",\
            "-0.803564");
        }
        fall_constraint (constraint_data_0p1217) {
          values ("-0.670654",\
            "-0.685029",\
            "-0.703154",\
            "-0.737529",\
            "-0.803779");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1217) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.826563",\
            "0.895313");
        }
        fall_constraint (constraint_data_0p1217) {
          values ("0.757812",\
            "0.772188",\
            "0.790937",\
            "0.825313",\
            "0.894063");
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
        rise_constraint (constraint_data_0p1217) {
          values ("-0.670654",\
            "-0.685029",\
            "-0.703154",\
            "-0.737529",\
            "-0.803779");
        }
        fall_constraint (constraint_data_0p1217) {
          values ("-0.669189",\
            "-0.683564",\
            "-0.701689",\
            "-0.736689",\
            "-0.803564");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1217) {
          values ("0.757812",\
            "0.772188",\
            "0.790937",\
            "0.825313",\
            "0.894063");
        }
        fall_constraint (constraint_data_0p1217) {
          values ("0.757812",\
            "0.772188",\
            "0.792188",\
            "0.826563",\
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
