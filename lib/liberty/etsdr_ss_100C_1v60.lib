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
  lu_table_template (constraint_data_0p1767) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1767");
  }
  lu_table_template (constraint_data_0p3337) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.3337");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 40.0384;
    cell_leakage_power : 0.0528493;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0514194;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0514277;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0542742;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.054276;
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
      capacitance : 0.00775424;
      rise_capacitance : 0.00762386;
      fall_capacitance : 0.00788461;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0227995, 0.02272, 0.02248, 0.02256, 0.02208");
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
      capacitance : 0.000523585;
      rise_capacitance : 0.000501079;
      fall_capacitance : 0.000546092;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3337) {
          values ("-0.918945",\
            "-0.932695",\
            "-0.951445",\
            "-0.983945",\
            "-1.03957");
        }
        fall_constraint (constraint_data_0p3337) {
          values ("-0.91748",\
            "-0.93248",\
            "-0.950605",\
            "-0.98248",\
            "-1.03811");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3337) {
          values ("0.962158",\
            "0.978408",\
            "0.997158",\
            "1.03091",\
            "1.08966");
        }
        fall_constraint (constraint_data_0p3337) {
          values ("0.961426",\
            "0.975801",\
            "0.995801",\
            "1.0283",\
            "1.08705");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000523535;
      rise_capacitance : 0.000500983;
      fall_capacitance : 0.000546087;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3337) {
          values ("-0.91748",\
            "-0.93248",\
            "-0.950605",\
            "-0.98248",\
            "-1.03811");
        }
        fall_constraint (constraint_data_0p3337) {
          values ("-0.918945",\
            "-0.932695",\
            "-0.951445",\
            "-0.983945",\
            "-1.03957");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3337) {
          values ("0.961426",\
            "0.975801",\
            "0.995801",\
            "1.0283",\
            "1.08705");
        }
        fall_constraint (constraint_data_0p3337) {
          values ("0.962158",\
            "0.978408",\
            "0.997158",\
            "1.03091",\
            "1.08966");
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
          values ("0.958172, 0.968678, 0.988851, 1.01809, 1.04654",\
            "0.973531, 0.984033, 1.00337, 1.03396, 1.06216",\
            "0.991716, 1.00234, 1.02431, 1.05449, 1.08234",\
            "1.02411, 1.03497, 1.05618, 1.0858, 1.1141",\
            "1.08316, 1.09456, 1.11548, 1.14396, 1.17306");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.177673, 0.189241, 0.212653, 0.245332, 0.278221",\
            "0.177533, 0.187846, 0.211483, 0.243857, 0.278847",\
            "0.1767, 0.188982, 0.212166, 0.24576, 0.277866",\
            "0.176701, 0.189726, 0.212076, 0.244717, 0.277872",\
            "0.178571, 0.188347, 0.211667, 0.243878, 0.278813");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.102493, 0.110131, 0.125186, 0.147831, 0.170554",\
            "0.116645, 0.124717, 0.140233, 0.162901, 0.185867",\
            "0.138037, 0.146079, 0.161709, 0.1847, 0.207678",\
            "0.177746, 0.18552, 0.201313, 0.224432, 0.247691",\
            "0.240508, 0.25045, 0.269747, 0.296829, 0.322406");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.108076, 0.119148, 0.139785, 0.171713, 0.204403",\
            "0.109256, 0.120551, 0.141834, 0.173397, 0.206405",\
            "0.11048, 0.120766, 0.142537, 0.174917, 0.207385",\
            "0.11816, 0.127823, 0.147676, 0.178152, 0.209401",\
            "0.148536, 0.157528, 0.173506, 0.199101, 0.226723");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04352, 0.04384, 0.04448, 0.04384, 0.0448",\
            "0.04352, 0.04384, 0.04448, 0.04384, 0.0432005",\
            "0.04352, 0.04384, 0.04288, 0.04384, 0.0432",\
            "0.04192, 0.0422405, 0.0428804, 0.04384, 0.0432002",\
            "0.04352, 0.04384, 0.04288, 0.04384, 0.0432");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0448, 0.0432, 0.0448059, 0.0448, 0.0448",\
            "0.0432, 0.0464, 0.0448, 0.0448, 0.0448",\
            "0.0448, 0.0448, 0.0448, 0.0448, 0.0448",\
            "0.0432, 0.0448, 0.0448, 0.0448, 0.0432",\
            "0.0432, 0.0432, 0.0448, 0.0432, 0.0448");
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
          values ("0.960531, 0.970583, 0.990919, 1.01973, 1.04769",\
            "0.973924, 0.985997, 1.00621, 1.03521, 1.06374",\
            "0.994027, 1.00497, 1.02663, 1.0559, 1.08422",\
            "1.02699, 1.03835, 1.05903, 1.08822, 1.11703",\
            "1.0862, 1.09774, 1.11792, 1.1477, 1.17544");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.179442, 0.189993, 0.211131, 0.244355, 0.276782",\
            "0.17835, 0.189996, 0.211087, 0.243925, 0.277215",\
            "0.179211, 0.189229, 0.211278, 0.243317, 0.277114",\
            "0.179284, 0.189376, 0.21163, 0.244006, 0.277229",\
            "0.17861, 0.189366, 0.209819, 0.244423, 0.277226");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.102135, 0.10978, 0.12479, 0.147418, 0.170195",\
            "0.116588, 0.124088, 0.139307, 0.162359, 0.185262",\
            "0.137167, 0.145277, 0.160789, 0.183772, 0.206956",\
            "0.176504, 0.184282, 0.199898, 0.22274, 0.246135",\
            "0.238182, 0.247148, 0.268186, 0.293618, 0.320668");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.107592, 0.118024, 0.139394, 0.171148, 0.203534",\
            "0.109017, 0.119344, 0.140669, 0.172739, 0.204995",\
            "0.109806, 0.120317, 0.141451, 0.174053, 0.206358",\
            "0.117907, 0.127866, 0.147266, 0.177212, 0.208479",\
            "0.147726, 0.160031, 0.172575, 0.199935, 0.227603");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04352, 0.0438443, 0.04448, 0.04384, 0.0448",\
            "0.04352, 0.04384, 0.04288, 0.04384, 0.0448",\
            "0.04352, 0.04384, 0.04448, 0.04384, 0.0432",\
            "0.04192, 0.04384, 0.04288, 0.04384, 0.0432",\
            "0.04192, 0.04224, 0.04288, 0.04384, 0.0432");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0432, 0.0448, 0.0448, 0.0448, 0.0432009",\
            "0.0432, 0.0448, 0.0448, 0.0448004, 0.0464",\
            "0.0448, 0.0448, 0.0432, 0.0432, 0.0448",\
            "0.0432, 0.0432, 0.0432, 0.0448, 0.0432",\
            "0.0448, 0.0432, 0.0448, 0.0416, 0.0416");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0561825;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0572062;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0572064;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0551778;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0551396;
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
      capacitance : 0.00485429;
      rise_capacitance : 0.0046617;
      fall_capacitance : 0.00504689;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00645648, 0.00635226, 0.00623701, 0.00616008, 0.00684002");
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
      capacitance : 0.000644906;
      rise_capacitance : 0.000646355;
      fall_capacitance : 0.000643458;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1767) {
          values ("-1.10059",\
            "-1.11809",\
            "-1.14059",\
            "-1.17934",\
            "-1.25246");
        }
        fall_constraint (constraint_data_0p1767) {
          values ("-1.10205",\
            "-1.12018",\
            "-1.14268",\
            "-1.18205",\
            "-1.25768");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1767) {
          values ("1.24927",\
            "1.26739",\
            "1.28989",\
            "1.32989",\
            "1.40489");
        }
        fall_constraint (constraint_data_0p1767) {
          values ("1.24854",\
            "1.26604",\
            "1.28854",\
            "1.32916",\
            "1.40229");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000645223;
      rise_capacitance : 0.000646369;
      fall_capacitance : 0.000644077;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1767) {
          values ("-1.10205",\
            "-1.12018",\
            "-1.14268",\
            "-1.18205",\
            "-1.25768");
        }
        fall_constraint (constraint_data_0p1767) {
          values ("-1.10059",\
            "-1.11809",\
            "-1.14059",\
            "-1.17934",\
            "-1.25246");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1767) {
          values ("1.24854",\
            "1.26604",\
            "1.28854",\
            "1.32916",\
            "1.40229");
        }
        fall_constraint (constraint_data_0p1767) {
          values ("1.24927",\
            "1.26739",\
            "1.28989",\
            "1.32989",\
            "1.40489");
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
          values ("0.251918, 0.27034, 0.306532, 0.361212, 0.414805",\
            "0.269216, 0.287482, 0.323794, 0.378674, 0.43258",\
            "0.290873, 0.309858, 0.346474, 0.400973, 0.456173",\
            "0.331816, 0.350304, 0.387417, 0.442499, 0.496952",\
            "0.40733, 0.425508, 0.463302, 0.519032, 0.573344");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.358923, 0.384895, 0.43709, 0.513752, 0.588359",\
            "0.359199, 0.384971, 0.437112, 0.513713, 0.588334",\
            "0.358455, 0.384949, 0.437542, 0.513787, 0.588558",\
            "0.358074, 0.384558, 0.436873, 0.513826, 0.588366",\
            "0.367241, 0.392185, 0.44147, 0.514459, 0.587681");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.25998, 1.27104, 1.2914, 1.31803, 1.34316",\
            "1.27806, 1.28916, 1.30948, 1.33678, 1.36152",\
            "1.30148, 1.31235, 1.33289, 1.35984, 1.38501",\
            "1.34249, 1.3532, 1.37352, 1.40086, 1.42606",\
            "1.41831, 1.42763, 1.44948, 1.47567, 1.50168");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.211977, 0.217541, 0.229617, 0.247449, 0.261861",\
            "0.21161, 0.216409, 0.230844, 0.24685, 0.263923",\
            "0.210579, 0.216652, 0.229295, 0.248246, 0.261936",\
            "0.21062, 0.216918, 0.229702, 0.247429, 0.263504",\
            "0.211083, 0.217099, 0.230491, 0.24637, 0.264861");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0639999, 0.0641598, 0.0641599, 0.0641599, 0.0641599",\
            "0.06416, 0.06416, 0.06416, 0.0643199, 0.06416",\
            "0.06416, 0.06432, 0.06432, 0.06416, 0.06432",\
            "0.06416, 0.06416, 0.06416, 0.06416, 0.064",\
            "0.06352, 0.06336, 0.0632, 0.06272, 0.0616");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.06528, 0.06528, 0.0652783, 0.065278, 0.065278",\
            "0.0654393, 0.0654395, 0.0654389, 0.0654391, 0.0652798",\
            "0.06544, 0.06544, 0.06528, 0.06544, 0.06528",\
            "0.0652799, 0.0654396, 0.06528, 0.0652797, 0.06528",\
            "0.06464, 0.06464, 0.06464, 0.06432, 0.0641599");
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
          values ("0.252812, 0.27087, 0.30738, 0.3618, 0.415489",\
            "0.269996, 0.288343, 0.325368, 0.379372, 0.43344",\
            "0.293267, 0.311541, 0.348533, 0.402737, 0.456982",\
            "0.333954, 0.352534, 0.388993, 0.444164, 0.498149",\
            "0.411327, 0.429381, 0.466649, 0.521417, 0.576162");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.359268, 0.385644, 0.437765, 0.514165, 0.588694",\
            "0.359273, 0.385653, 0.437725, 0.51424, 0.588717",\
            "0.359195, 0.385878, 0.438003, 0.514213, 0.588849",\
            "0.358711, 0.385172, 0.437353, 0.514187, 0.58876",\
            "0.367081, 0.392465, 0.441218, 0.514972, 0.588169");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.25994, 1.27101, 1.29022, 1.319, 1.34206",\
            "1.2779, 1.28886, 1.30891, 1.33513, 1.36034",\
            "1.29963, 1.3105, 1.33093, 1.35843, 1.38347",\
            "1.34114, 1.35059, 1.37259, 1.40006, 1.42507",\
            "1.41416, 1.42527, 1.44556, 1.47299, 1.49864");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.211426, 0.2193, 0.230811, 0.246975, 0.262992",\
            "0.211381, 0.21936, 0.229053, 0.247969, 0.262626",\
            "0.211465, 0.219487, 0.229282, 0.246962, 0.264495",\
            "0.211447, 0.217846, 0.231356, 0.247782, 0.264159",\
            "0.211272, 0.217809, 0.231347, 0.246955, 0.261631");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.064158, 0.0641584, 0.064159, 0.0641594, 0.0641591",\
            "0.0641598, 0.0641596, 0.0641595, 0.0643192, 0.06416",\
            "0.06432, 0.06416, 0.06432, 0.06416, 0.06416",\
            "0.064, 0.064, 0.0641598, 0.0641598, 0.0639999",\
            "0.06336, 0.06336, 0.06304, 0.06256, 0.0615999");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0652799, 0.06528, 0.06528, 0.0652799, 0.0652799",\
            "0.06544, 0.06528, 0.0654399, 0.06528, 0.06544",\
            "0.06544, 0.06544, 0.06528, 0.06544, 0.06544",\
            "0.06544, 0.0654399, 0.06528, 0.06528, 0.06528",\
            "0.0648, 0.06464, 0.06448, 0.06448, 0.064");
        }
      }
    }
  }
}
