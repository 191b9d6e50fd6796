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
  lu_table_template (constraint_data_0p1111) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1111");
  }
  lu_table_template (constraint_data_0p2246) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.2246");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 40.0384;
    cell_leakage_power : 0.0529762;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0490207;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0490106;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0569306;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0569429;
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
      capacitance : 0.00822888;
      rise_capacitance : 0.00842715;
      fall_capacitance : 0.0080306;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0290692, 0.028889, 0.02862, 0.02799, 0.0279");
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
      capacitance : 0.000516755;
      rise_capacitance : 0.000490048;
      fall_capacitance : 0.000543461;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2246) {
          values ("-0.512451",\
            "-0.521826",\
            "-0.533701",\
            "-0.553076",\
            "-0.586201");
        }
        fall_constraint (constraint_data_0p2246) {
          values ("-0.513184",\
            "-0.522559",\
            "-0.535059",\
            "-0.553184",\
            "-0.588809");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2246) {
          values ("0.539551",\
            "0.550176",\
            "0.562676",\
            "0.583301",\
            "0.619551");
        }
        fall_constraint (constraint_data_0p2246) {
          values ("0.538818",\
            "0.548818",\
            "0.561318",\
            "0.581943",\
            "0.616943");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000516856;
      rise_capacitance : 0.000490243;
      fall_capacitance : 0.00054347;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2246) {
          values ("-0.513184",\
            "-0.522559",\
            "-0.535059",\
            "-0.553184",\
            "-0.588809");
        }
        fall_constraint (constraint_data_0p2246) {
          values ("-0.512451",\
            "-0.521826",\
            "-0.533701",\
            "-0.553076",\
            "-0.586201");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2246) {
          values ("0.538818",\
            "0.548818",\
            "0.561318",\
            "0.581943",\
            "0.616943");
        }
        fall_constraint (constraint_data_0p2246) {
          values ("0.539551",\
            "0.550176",\
            "0.562676",\
            "0.583301",\
            "0.619551");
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
          values ("0.541038, 0.547806, 0.560886, 0.580602, 0.599076",\
            "0.550841, 0.5571, 0.57065, 0.590321, 0.609014",\
            "0.563169, 0.570031, 0.583647, 0.603168, 0.621962",\
            "0.584102, 0.590707, 0.604388, 0.623732, 0.641856",\
            "0.618624, 0.62551, 0.639914, 0.659259, 0.678752");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.118024, 0.125441, 0.140223, 0.164152, 0.187587",\
            "0.118421, 0.125215, 0.140754, 0.163674, 0.18785",\
            "0.11771, 0.125768, 0.14039, 0.163746, 0.18723",\
            "0.118879, 0.12581, 0.141602, 0.163771, 0.187879",\
            "0.118403, 0.125625, 0.140293, 0.164403, 0.187513");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0607409, 0.0649523, 0.0734079, 0.0859217, 0.0982157",\
            "0.0718835, 0.0761196, 0.0846944, 0.0971944, 0.109905",\
            "0.0886901, 0.0928189, 0.101408, 0.114149, 0.126964",\
            "0.113156, 0.118353, 0.129341, 0.144076, 0.158045",\
            "0.14431, 0.151725, 0.166039, 0.185191, 0.203223");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0606544, 0.0665319, 0.0781889, 0.0960931, 0.113728",\
            "0.0610881, 0.0671047, 0.0789512, 0.097057, 0.114536",\
            "0.0652484, 0.0704841, 0.0818987, 0.098568, 0.115546",\
            "0.0816326, 0.0867344, 0.0966661, 0.109433, 0.125442",\
            "0.111136, 0.116359, 0.1263, 0.141173, 0.156529");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.05418, 0.05436, 0.05472, 0.05526, 0.0540005",\
            "0.05418, 0.05436, 0.05472, 0.05346, 0.054",\
            "0.05418, 0.05436, 0.05472, 0.05526, 0.0558",\
            "0.05238, 0.05256, 0.05292, 0.05346, 0.054",\
            "0.05238, 0.05256, 0.05292, 0.05346, 0.0522");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.054, 0.0540054, 0.0576, 0.0558, 0.054",\
            "0.0558, 0.0558, 0.054, 0.054, 0.054",\
            "0.054, 0.054, 0.054, 0.0558, 0.054",\
            "0.0558, 0.054, 0.054, 0.0558, 0.054",\
            "0.054, 0.0522, 0.054, 0.054, 0.054");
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
          values ("0.541714, 0.548483, 0.561946, 0.581462, 0.599863",\
            "0.552292, 0.558614, 0.572459, 0.591767, 0.610708",\
            "0.56477, 0.571647, 0.585218, 0.604588, 0.622948",\
            "0.584943, 0.591799, 0.60528, 0.625045, 0.643679",\
            "0.621517, 0.628282, 0.642035, 0.661287, 0.679972");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.117322, 0.125418, 0.140047, 0.164078, 0.18724",\
            "0.117712, 0.125401, 0.140348, 0.163801, 0.18726",\
            "0.117065, 0.125285, 0.140591, 0.164293, 0.187317",\
            "0.116591, 0.125446, 0.140622, 0.164253, 0.187285",\
            "0.117279, 0.125476, 0.140452, 0.164275, 0.187281");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.060548, 0.0648247, 0.0730792, 0.0856294, 0.0981993",\
            "0.0715181, 0.0756916, 0.0841793, 0.0969148, 0.109507",\
            "0.0878517, 0.0923045, 0.100937, 0.11333, 0.126193",\
            "0.112211, 0.117809, 0.127443, 0.142682, 0.1566",\
            "0.141823, 0.149352, 0.163596, 0.183003, 0.200783");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0603219, 0.0661939, 0.0778663, 0.0954842, 0.113376",\
            "0.0607713, 0.0665985, 0.0783861, 0.0964294, 0.114056",\
            "0.0654595, 0.0707812, 0.0816937, 0.0983777, 0.115082",\
            "0.0813044, 0.0861679, 0.0959944, 0.11021, 0.125594",\
            "0.112009, 0.116205, 0.126933, 0.142469, 0.157807");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0541857, 0.0543644, 0.05472, 0.05526, 0.054",\
            "0.05418, 0.05436, 0.05292, 0.05526, 0.0558",\
            "0.05418, 0.05436, 0.05472, 0.05526, 0.054",\
            "0.05418, 0.05436, 0.05292, 0.05526, 0.054",\
            "0.05238, 0.05256, 0.05292, 0.05346, 0.054");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0558, 0.054, 0.0558005, 0.0558, 0.0558",\
            "0.054, 0.0558, 0.054, 0.0576, 0.054",\
            "0.054, 0.054, 0.0558, 0.054, 0.0558",\
            "0.0522, 0.0522, 0.0558, 0.0540001, 0.0558",\
            "0.0522, 0.054, 0.054, 0.054, 0.054");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0501241;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0558488;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0558479;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0443871;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0444125;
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
      capacitance : 0.00507872;
      rise_capacitance : 0.00498247;
      fall_capacitance : 0.00517497;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00778604, 0.00761239, 0.007398, 0.00711082, 0.006921");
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
      capacitance : 0.000635477;
      rise_capacitance : 0.000641085;
      fall_capacitance : 0.000629869;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1111) {
          values ("-0.6604",\
            "-0.674775",\
            "-0.693525",\
            "-0.7279",\
            "-0.796025");
        }
        fall_constraint (constraint_data_0p1111) {
          values ("-0.661133",\
            "-0.674883",\
            "-0.694258",\
            "-0.729883",\
            "-0.796758");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1111) {
          values ("0.749756",\
            "0.764131",\
            "0.783506",\
            "0.819131",\
            "0.887881");
        }
        fall_constraint (constraint_data_0p1111) {
          values ("0.749756",\
            "0.764131",\
            "0.782256",\
            "0.818506",\
            "0.885381");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000635351;
      rise_capacitance : 0.000641077;
      fall_capacitance : 0.000629625;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1111) {
          values ("-0.661133",\
            "-0.674883",\
            "-0.694258",\
            "-0.729883",\
            "-0.796758");
        }
        fall_constraint (constraint_data_0p1111) {
          values ("-0.6604",\
            "-0.674775",\
            "-0.693525",\
            "-0.7279",\
            "-0.796025");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1111) {
          values ("0.749756",\
            "0.764131",\
            "0.782256",\
            "0.818506",\
            "0.885381");
        }
        fall_constraint (constraint_data_0p1111) {
          values ("0.749756",\
            "0.764131",\
            "0.783506",\
            "0.819131",\
            "0.887881");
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
          values ("0.174921, 0.187433, 0.211896, 0.248772, 0.285062",\
            "0.188924, 0.201102, 0.226141, 0.262709, 0.299579",\
            "0.207664, 0.220285, 0.245185, 0.28219, 0.318765",\
            "0.243205, 0.256213, 0.281169, 0.318038, 0.355026",\
            "0.314966, 0.328685, 0.354508, 0.39139, 0.428343");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.260047, 0.276408, 0.308543, 0.355704, 0.40239",\
            "0.260059, 0.276326, 0.308634, 0.355729, 0.402611",\
            "0.259853, 0.276191, 0.308511, 0.355757, 0.402514",\
            "0.261948, 0.277305, 0.308393, 0.355449, 0.402233",\
            "0.283383, 0.295458, 0.325355, 0.367872, 0.411016");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.755332, 0.761818, 0.774495, 0.791466, 0.806689",\
            "0.769828, 0.776103, 0.789009, 0.806237, 0.820945",\
            "0.789232, 0.796341, 0.808498, 0.82564, 0.840964",\
            "0.824754, 0.831611, 0.844327, 0.861533, 0.876703",\
            "0.893954, 0.900048, 0.913305, 0.929852, 0.945306");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.129724, 0.13466, 0.141258, 0.151651, 0.162105",\
            "0.129681, 0.134637, 0.141837, 0.151914, 0.162097",\
            "0.129667, 0.134595, 0.141286, 0.151508, 0.162102",\
            "0.129754, 0.134594, 0.141363, 0.151652, 0.162102",\
            "0.129681, 0.13475, 0.141413, 0.152027, 0.162374");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0811798, 0.0811799, 0.0813599, 0.0815398, 0.0817197",\
            "0.0813598, 0.08136, 0.08154, 0.08154, 0.0817199",\
            "0.08136, 0.08136, 0.08154, 0.08154, 0.08172",\
            "0.08136, 0.08136, 0.08136, 0.08154, 0.08154",\
            "0.08082, 0.081, 0.08118, 0.08136, 0.08136");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0827986, 0.0829784, 0.0829779, 0.0827994, 0.0827987",\
            "0.0827997, 0.0829797, 0.0829794, 0.0829797, 0.0829794",\
            "0.08298, 0.08298, 0.08298, 0.08316, 0.08298",\
            "0.0828, 0.0829796, 0.0829798, 0.0828, 0.0827999",\
            "0.08262, 0.08262, 0.08262, 0.08262, 0.08262");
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
          values ("0.175158, 0.187362, 0.212358, 0.248863, 0.285385",\
            "0.189273, 0.201769, 0.226396, 0.263275, 0.299847",\
            "0.208845, 0.221637, 0.246066, 0.282923, 0.319473",\
            "0.244765, 0.257689, 0.28188, 0.318901, 0.355602",\
            "0.317709, 0.330761, 0.355999, 0.392871, 0.429672");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.260406, 0.276503, 0.308594, 0.355675, 0.40221",\
            "0.260316, 0.276599, 0.308586, 0.355742, 0.402233",\
            "0.260182, 0.276493, 0.308547, 0.355683, 0.402154",\
            "0.26201, 0.277766, 0.308364, 0.35538, 0.401974",\
            "0.282209, 0.296466, 0.325173, 0.367762, 0.410126");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.755242, 0.761908, 0.774498, 0.791282, 0.806625",\
            "0.769651, 0.776263, 0.788878, 0.805864, 0.821255",\
            "0.788724, 0.795485, 0.808252, 0.824986, 0.840503",\
            "0.823511, 0.829905, 0.842729, 0.860009, 0.8757",\
            "0.891121, 0.897951, 0.910562, 0.927647, 0.943615");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.129958, 0.134591, 0.141425, 0.151943, 0.161725",\
            "0.129969, 0.134746, 0.141543, 0.151926, 0.16174",\
            "0.130058, 0.134774, 0.14118, 0.152029, 0.16157",\
            "0.130882, 0.134978, 0.140962, 0.151844, 0.161718",\
            "0.130242, 0.134465, 0.141279, 0.152102, 0.161808");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0813574, 0.0811793, 0.0813588, 0.0815381, 0.0817137",\
            "0.0811797, 0.0813596, 0.0815391, 0.0815396, 0.0817178",\
            "0.08136, 0.08154, 0.08154, 0.08154, 0.08172",\
            "0.08118, 0.0813596, 0.0813599, 0.0815398, 0.0817196",\
            "0.081, 0.081, 0.08118, 0.08136, 0.08136");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0827999, 0.0829798, 0.0827998, 0.0829798, 0.0827999",\
            "0.0829798, 0.0829799, 0.0828, 0.0829799, 0.0828",\
            "0.08298, 0.08298, 0.08298, 0.08298, 0.08298",\
            "0.08298, 0.0828, 0.0828, 0.0828, 0.0828",\
            "0.08244, 0.08262, 0.08262, 0.08244, 0.08262");
        }
      }
    }
  }
}
