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
  lu_table_template (constraint_data_0p1110) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.111");
  }
  lu_table_template (constraint_data_0p2213) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.2213");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 40.0384;
    cell_leakage_power : 0.0530378;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0491475;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0491309;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0569328;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0569399;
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
      capacitance : 0.00946814;
      rise_capacitance : 0.00977116;
      fall_capacitance : 0.00916513;
      internal_power () {
        fall_power (clock_power) {
          values ("0.029654, 0.0293756, 0.0291094, 0.0288101, 0.028593");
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
      capacitance : 0.000612505;
      rise_capacitance : 0.000586043;
      fall_capacitance : 0.000638966;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2213) {
          values ("-0.513916",\
            "-0.523291",\
            "-0.533291",\
            "-0.548916",\
            "-0.580791");
        }
        fall_constraint (constraint_data_0p2213) {
          values ("-0.514648",\
            "-0.524023",\
            "-0.534648",\
            "-0.550898",\
            "-0.582773");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2213) {
          values ("0.539551",\
            "0.549551",\
            "0.560801",\
            "0.578926",\
            "0.612676");
        }
        fall_constraint (constraint_data_0p2213) {
          values ("0.538086",\
            "0.548086",\
            "0.559336",\
            "0.576836",\
            "0.608711");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000612399;
      rise_capacitance : 0.000585844;
      fall_capacitance : 0.000638953;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p2213) {
          values ("-0.514648",\
            "-0.524023",\
            "-0.534648",\
            "-0.550898",\
            "-0.582773");
        }
        fall_constraint (constraint_data_0p2213) {
          values ("-0.513916",\
            "-0.523291",\
            "-0.533291",\
            "-0.548916",\
            "-0.580791");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p2213) {
          values ("0.538086",\
            "0.548086",\
            "0.559336",\
            "0.576836",\
            "0.608711");
        }
        fall_constraint (constraint_data_0p2213) {
          values ("0.539551",\
            "0.549551",\
            "0.560801",\
            "0.578926",\
            "0.612676");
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
          values ("0.54174, 0.548555, 0.561311, 0.580828, 0.599902",\
            "0.551784, 0.558634, 0.572212, 0.591616, 0.610238",\
            "0.562711, 0.569882, 0.583443, 0.602388, 0.621332",\
            "0.580496, 0.587303, 0.600364, 0.620449, 0.63921",\
            "0.614179, 0.620814, 0.633816, 0.654035, 0.672659");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.117522, 0.124258, 0.140419, 0.163131, 0.186122",\
            "0.117274, 0.124316, 0.13919, 0.163292, 0.186378",\
            "0.117447, 0.124694, 0.140892, 0.163041, 0.186384",\
            "0.117163, 0.124097, 0.140946, 0.163069, 0.186493",\
            "0.116426, 0.12413, 0.140558, 0.163599, 0.186316");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0621563, 0.0665006, 0.0746849, 0.087305, 0.0999352",\
            "0.0731191, 0.0774664, 0.0860411, 0.098703, 0.111319",\
            "0.0897935, 0.0940468, 0.102542, 0.115443, 0.128138",\
            "0.114366, 0.119886, 0.130363, 0.145175, 0.159352",\
            "0.14482, 0.152669, 0.166248, 0.185928, 0.203612");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0614879, 0.0674031, 0.0790707, 0.0967421, 0.114722",\
            "0.0617769, 0.067893, 0.0798042, 0.0979769, 0.115891",\
            "0.0658614, 0.0712636, 0.0824235, 0.0991442, 0.116553",\
            "0.0823786, 0.0872941, 0.0971622, 0.110566, 0.126552",\
            "0.110408, 0.116103, 0.127095, 0.143232, 0.157833");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0536402, 0.0538201, 0.0540001, 0.0541802, 0.0543601",\
            "0.05364, 0.0536401, 0.054, 0.05418, 0.0543601",\
            "0.05292, 0.0531, 0.05328, 0.05346, 0.05364",\
            "0.0520202, 0.0522, 0.05238, 0.05256, 0.05274",\
            "0.0513, 0.0513, 0.05166, 0.05202, 0.05202");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0552612, 0.0552637, 0.0536423, 0.0538221, 0.0538216",\
            "0.0552605, 0.0534605, 0.05544, 0.0538205, 0.0538204",\
            "0.05472, 0.0531, 0.05508, 0.05508, 0.05526",\
            "0.05202, 0.0520203, 0.05238, 0.05256, 0.0545404",\
            "0.05292, 0.0513, 0.0513, 0.05346, 0.05184");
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
          values ("0.542796, 0.549358, 0.562508, 0.581672, 0.600398",\
            "0.55287, 0.559967, 0.573113, 0.592655, 0.611239",\
            "0.563808, 0.571151, 0.58444, 0.603932, 0.622417",\
            "0.582492, 0.588945, 0.602482, 0.621563, 0.640677",\
            "0.616101, 0.622652, 0.636362, 0.65633, 0.674407");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.115994, 0.12456, 0.13968, 0.163196, 0.186394",\
            "0.115607, 0.124385, 0.139754, 0.163177, 0.186173",\
            "0.117131, 0.124094, 0.139607, 0.162753, 0.186421",\
            "0.116727, 0.124426, 0.139738, 0.163186, 0.186402",\
            "0.117807, 0.124247, 0.139533, 0.163315, 0.186425");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0618846, 0.0661756, 0.0746509, 0.0871543, 0.0996836",\
            "0.0727926, 0.0769281, 0.0854872, 0.0982817, 0.1109",\
            "0.0890916, 0.0933044, 0.101896, 0.114553, 0.127371",\
            "0.113268, 0.118503, 0.129139, 0.14362, 0.157386",\
            "0.143571, 0.15072, 0.164724, 0.183793, 0.20027");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.0611624, 0.0671181, 0.078845, 0.0967353, 0.114374",\
            "0.0614253, 0.0674154, 0.0793282, 0.0974313, 0.115138",\
            "0.0659777, 0.0714357, 0.0822329, 0.0990075, 0.11602",\
            "0.0825725, 0.087164, 0.0961613, 0.111166, 0.126452",\
            "0.110396, 0.116534, 0.127438, 0.143322, 0.158908");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0536412, 0.05382, 0.054002, 0.0541821, 0.0543619",\
            "0.0536405, 0.0538205, 0.0538235, 0.0541805, 0.05436",\
            "0.0531, 0.0531, 0.05328, 0.05346, 0.05382",\
            "0.05202, 0.0522, 0.05238, 0.05274, 0.05292",\
            "0.0513, 0.05148, 0.05166, 0.05202, 0.05202");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0534601, 0.0536403, 0.0554402, 0.0536403, 0.0556202",\
            "0.0534601, 0.05526, 0.0554401, 0.0554402, 0.0536401",\
            "0.05454, 0.05472, 0.05328, 0.05526, 0.05526",\
            "0.0536402, 0.05202, 0.05238, 0.05256, 0.05454",\
            "0.05292, 0.05292, 0.05148, 0.05328, 0.05184");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0502951;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0558619;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0558573;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.044706;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0447554;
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
      capacitance : 0.00526827;
      rise_capacitance : 0.00516225;
      fall_capacitance : 0.00537429;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00761477, 0.00743432, 0.007245, 0.00691208, 0.00674967");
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
      capacitance : 0.000739839;
      rise_capacitance : 0.000745546;
      fall_capacitance : 0.000734131;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1110) {
          values ("-0.647217",\
            "-0.660967",\
            "-0.680342",\
            "-0.714717",\
            "-0.781592");
        }
        fall_constraint (constraint_data_0p1110) {
          values ("-0.647217",\
            "-0.662217",\
            "-0.681592",\
            "-0.717217",\
            "-0.784092");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1110) {
          values ("0.732178",\
            "0.747178",\
            "0.767178",\
            "0.802178",\
            "0.871553");
        }
        fall_constraint (constraint_data_0p1110) {
          values ("0.73291",\
            "0.74666",\
            "0.76666",\
            "0.801035",\
            "0.869785");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000739512;
      rise_capacitance : 0.000745536;
      fall_capacitance : 0.000733487;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1110) {
          values ("-0.647217",\
            "-0.662217",\
            "-0.681592",\
            "-0.717217",\
            "-0.784092");
        }
        fall_constraint (constraint_data_0p1110) {
          values ("-0.647217",\
            "-0.660967",\
            "-0.680342",\
            "-0.714717",\
            "-0.781592");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1110) {
          values ("0.73291",\
            "0.74666",\
            "0.76666",\
            "0.801035",\
            "0.869785");
        }
        fall_constraint (constraint_data_0p1110) {
          values ("0.732178",\
            "0.747178",\
            "0.767178",\
            "0.802178",\
            "0.871553");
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
          values ("0.172133, 0.184601, 0.209206, 0.245896, 0.282268",\
            "0.186106, 0.198486, 0.222954, 0.260018, 0.296548",\
            "0.205001, 0.217429, 0.242451, 0.279432, 0.316158",\
            "0.240936, 0.253604, 0.278625, 0.31547, 0.351721",\
            "0.312095, 0.326563, 0.351212, 0.389362, 0.425922");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.254977, 0.27132, 0.303212, 0.350142, 0.396682",\
            "0.255116, 0.271226, 0.303259, 0.350253, 0.39677",\
            "0.254871, 0.270954, 0.303203, 0.350255, 0.396729",\
            "0.256924, 0.272368, 0.303109, 0.349818, 0.396405",\
            "0.277336, 0.291094, 0.319389, 0.362737, 0.404921");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.746104, 0.752893, 0.765253, 0.782643, 0.797707",\
            "0.760378, 0.767264, 0.779897, 0.79712, 0.812561",\
            "0.780341, 0.786995, 0.799473, 0.816495, 0.832713",\
            "0.816061, 0.822965, 0.835314, 0.852565, 0.868096",\
            "0.884762, 0.891248, 0.904148, 0.921506, 0.936625");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.129456, 0.133547, 0.140621, 0.150633, 0.160313",\
            "0.129605, 0.133447, 0.14054, 0.150753, 0.160676",\
            "0.128329, 0.133688, 0.140332, 0.150628, 0.160805",\
            "0.129404, 0.132891, 0.140157, 0.150843, 0.161011",\
            "0.12876, 0.132989, 0.140072, 0.150783, 0.160969");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0795598, 0.0795599, 0.0797399, 0.0797399, 0.0799199",\
            "0.07956, 0.0797399, 0.07992, 0.0800999, 0.0802799",\
            "0.07974, 0.07974, 0.07992, 0.0801, 0.0801",\
            "0.07974, 0.07974, 0.07974, 0.07992, 0.07992",\
            "0.07938, 0.07938, 0.07956, 0.07974, 0.07974");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0811786, 0.0811786, 0.0811792, 0.0813584, 0.0813579",\
            "0.08118, 0.08118, 0.0811797, 0.0813594, 0.081359",\
            "0.08136, 0.08136, 0.08136, 0.08136, 0.08136",\
            "0.0813597, 0.0813598, 0.0813598, 0.08136, 0.0813599",\
            "0.081, 0.081, 0.081, 0.081, 0.08118");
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
          values ("0.172401, 0.184792, 0.209457, 0.246001, 0.282601",\
            "0.186488, 0.198897, 0.223515, 0.260441, 0.297133",\
            "0.206334, 0.218845, 0.24349, 0.280341, 0.316933",\
            "0.242511, 0.255268, 0.279527, 0.316799, 0.353321",\
            "0.315374, 0.328337, 0.353936, 0.390535, 0.42688");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.255229, 0.27142, 0.303127, 0.350126, 0.396537",\
            "0.255304, 0.27146, 0.303165, 0.350091, 0.396585",\
            "0.25513, 0.271313, 0.303179, 0.350112, 0.39657",\
            "0.257173, 0.272763, 0.303144, 0.349733, 0.396353",\
            "0.277421, 0.29112, 0.319807, 0.362773, 0.404807");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.746236, 0.753156, 0.765788, 0.782869, 0.798082",\
            "0.760567, 0.76744, 0.78003, 0.797325, 0.812654",\
            "0.779217, 0.786447, 0.799241, 0.81653, 0.831614",\
            "0.814508, 0.821599, 0.833887, 0.851087, 0.867242",\
            "0.881977, 0.888807, 0.901444, 0.91849, 0.934233");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.129666, 0.133389, 0.140224, 0.151153, 0.160487",\
            "0.129651, 0.133387, 0.140043, 0.150244, 0.160425",\
            "0.129657, 0.133167, 0.140327, 0.150305, 0.160421",\
            "0.129861, 0.13356, 0.140484, 0.151075, 0.160038",\
            "0.129848, 0.132788, 0.140766, 0.151112, 0.160324");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0797383, 0.0795588, 0.0797385, 0.0799184, 0.080098",\
            "0.0797397, 0.0797394, 0.0799187, 0.0800987, 0.0800997",\
            "0.07974, 0.07992, 0.07992, 0.0801, 0.0801",\
            "0.0797397, 0.07974, 0.0797399, 0.0799198, 0.0800998",\
            "0.07938, 0.07938, 0.07956, 0.07974, 0.07974");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0813597, 0.0811797, 0.0811799, 0.0811799, 0.0813598",\
            "0.08136, 0.0813599, 0.0811799, 0.0813599, 0.08136",\
            "0.08136, 0.08136, 0.08136, 0.08136, 0.08136",\
            "0.08136, 0.08118, 0.08136, 0.08118, 0.08136",\
            "0.081, 0.081, 0.081, 0.081, 0.081");
        }
      }
    }
  }
}
