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
  lu_table_template (constraint_data_0p1954) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1954");
  }
  lu_table_template (constraint_data_0p3404) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.3404");
  }
  power_lut_template (clock_power) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
  }
  cell ("dr_nlatch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0542138;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0520732;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0520836;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0563501;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0563485;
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
      capacitance : 0.00742267;
      rise_capacitance : 0.00737411;
      fall_capacitance : 0.00747124;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0218556, 0.0217389, 0.02156, 0.021248, 0.020984");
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
      capacitance : 0.00063404;
      rise_capacitance : 0.000611032;
      fall_capacitance : 0.000657047;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("-0.85083",\
            "-0.863955",\
            "-0.883955",\
            "-0.91833",\
            "-0.980205");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("-0.850098",\
            "-0.864473",\
            "-0.883848",\
            "-0.920098",\
            "-0.981973");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("0.900635",\
            "0.91626",\
            "0.936885",\
            "0.97376",\
            "1.04063");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("0.901367",\
            "0.915742",\
            "0.936992",\
            "0.971367",\
            "1.03762");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.00063411;
      rise_capacitance : 0.000611168;
      fall_capacitance : 0.000657053;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("-0.850098",\
            "-0.864473",\
            "-0.883848",\
            "-0.920098",\
            "-0.981973");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("-0.85083",\
            "-0.863955",\
            "-0.883955",\
            "-0.91833",\
            "-0.980205");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("0.901367",\
            "0.915742",\
            "0.936992",\
            "0.971367",\
            "1.03762");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("0.900635",\
            "0.91626",\
            "0.936885",\
            "0.97376",\
            "1.04063");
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
          values ("0.907677, 0.917357, 0.936538, 0.964099, 0.991255",\
            "0.922311, 0.93201, 0.951115, 0.979627, 1.00613",\
            "0.942323, 0.951866, 0.970901, 1.00046, 1.02729",\
            "0.976917, 0.989026, 1.00799, 1.03643, 1.06239",\
            "1.04265, 1.0539, 1.0728, 1.10187, 1.13039");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.194509, 0.206761, 0.22637, 0.261142, 0.294737",\
            "0.193012, 0.205651, 0.227789, 0.261201, 0.295046",\
            "0.195992, 0.205512, 0.227903, 0.260789, 0.294671",\
            "0.193971, 0.206825, 0.228913, 0.261367, 0.294669",\
            "0.193721, 0.206203, 0.228615, 0.260979, 0.293552");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.114531, 0.122602, 0.138133, 0.161052, 0.184274",\
            "0.129593, 0.137448, 0.153095, 0.176627, 0.199767",\
            "0.150808, 0.159286, 0.174737, 0.198507, 0.222237",\
            "0.190718, 0.198793, 0.214655, 0.238404, 0.262311",\
            "0.256961, 0.266819, 0.285685, 0.311842, 0.3369");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.128039, 0.13855, 0.160401, 0.192724, 0.225953",\
            "0.129106, 0.140227, 0.161988, 0.194437, 0.227045",\
            "0.130546, 0.141531, 0.163436, 0.196368, 0.229268",\
            "0.136623, 0.14674, 0.167321, 0.19904, 0.230356",\
            "0.163354, 0.171831, 0.187987, 0.217028, 0.24539");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04128, 0.0412801, 0.0412801, 0.0412801, 0.0412801",\
            "0.0411201, 0.0411201, 0.04112, 0.0411201, 0.0412801",\
            "0.04112, 0.04112, 0.04112, 0.04112, 0.04112",\
            "0.04096, 0.04096, 0.04096, 0.04096, 0.04096",\
            "0.04064, 0.04064, 0.04064, 0.04064, 0.0408");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0412804, 0.0424005, 0.041121, 0.04112, 0.0409639",\
            "0.0411205, 0.0424008, 0.0411206, 0.0424004, 0.0424",\
            "0.04112, 0.0424, 0.04112, 0.04112, 0.0424",\
            "0.04224, 0.04096, 0.0424, 0.0424, 0.04112",\
            "0.04064, 0.04208, 0.04192, 0.0408, 0.0408");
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
          values ("0.907545, 0.917287, 0.936257, 0.965273, 0.993224",\
            "0.923021, 0.932408, 0.952196, 0.980638, 1.00785",\
            "0.942517, 0.952192, 0.972943, 1.00119, 1.02906",\
            "0.981117, 0.991041, 1.01009, 1.03708, 1.06511",\
            "1.04497, 1.05547, 1.07511, 1.1034, 1.13137");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.193647, 0.206685, 0.22758, 0.261342, 0.293997",\
            "0.196352, 0.205935, 0.227429, 0.261003, 0.293567",\
            "0.193687, 0.206504, 0.227443, 0.261525, 0.294004",\
            "0.196294, 0.206243, 0.227179, 0.261346, 0.294787",\
            "0.195733, 0.206531, 0.227293, 0.260518, 0.294481");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.114442, 0.122004, 0.137786, 0.160738, 0.183793",\
            "0.129255, 0.137028, 0.152857, 0.175902, 0.199711",\
            "0.150425, 0.158326, 0.174252, 0.197707, 0.221311",\
            "0.188225, 0.196182, 0.212779, 0.236657, 0.259973",\
            "0.255254, 0.265085, 0.28351, 0.309212, 0.334069");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.127405, 0.138042, 0.159543, 0.191839, 0.22461",\
            "0.12868, 0.139352, 0.161476, 0.193631, 0.226514",\
            "0.129777, 0.140567, 0.162591, 0.195317, 0.22823",\
            "0.136777, 0.146872, 0.166958, 0.198064, 0.230203",\
            "0.164344, 0.173824, 0.189088, 0.217317, 0.246176");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0411208, 0.0412804, 0.0411255, 0.0412807, 0.04128",\
            "0.04112, 0.0411206, 0.0412803, 0.0412805, 0.04128",\
            "0.04096, 0.04112, 0.04112, 0.04128, 0.04112",\
            "0.04096, 0.0409602, 0.0409602, 0.04112, 0.0409604",\
            "0.04064, 0.04064, 0.0408, 0.0408, 0.0408");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.04256, 0.04256, 0.0411201, 0.0411201, 0.0411201",\
            "0.0424001, 0.0424001, 0.0424001, 0.0409601, 0.0424",\
            "0.0424, 0.0424, 0.04224, 0.04112, 0.0424",\
            "0.04224, 0.04096, 0.04224, 0.04224, 0.0424",\
            "0.04064, 0.04064, 0.04064, 0.04208, 0.04224");
        }
      }
    }
  }
  cell ("dr_platch_1") {
    area : 37.5360;
    cell_leakage_power : 0.0556074;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.0571992;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0571999;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0540672;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0539634;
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
      capacitance : 0.00508177;
      rise_capacitance : 0.0047942;
      fall_capacitance : 0.00536934;
      internal_power () {
        rise_power (clock_power) {
          values ("0.00571277, 0.00561633, 0.005496, 0.00547205, 0.00635984");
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
      capacitance : 0.000825133;
      rise_capacitance : 0.000825921;
      fall_capacitance : 0.000824345;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1954) {
          values ("-1.11743",\
            "-1.13493",\
            "-1.15743",\
            "-1.19306",\
            "-1.26681");
        }
        fall_constraint (constraint_data_0p1954) {
          values ("-1.1189",\
            "-1.13765",\
            "-1.16015",\
            "-1.19827",\
            "-1.2739");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1954) {
          values ("1.26465",\
            "1.28277",\
            "1.3059",\
            "1.3459",\
            "1.42027");
        }
        fall_constraint (constraint_data_0p1954) {
          values ("1.26538",\
            "1.28101",\
            "1.30413",\
            "1.34288",\
            "1.41726");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000825361;
      rise_capacitance : 0.000825929;
      fall_capacitance : 0.000824793;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_data_0p1954) {
          values ("-1.1189",\
            "-1.13765",\
            "-1.16015",\
            "-1.19827",\
            "-1.2739");
        }
        fall_constraint (constraint_data_0p1954) {
          values ("-1.11743",\
            "-1.13493",\
            "-1.15743",\
            "-1.19306",\
            "-1.26681");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1954) {
          values ("1.26538",\
            "1.28101",\
            "1.30413",\
            "1.34288",\
            "1.41726");
        }
        fall_constraint (constraint_data_0p1954) {
          values ("1.26465",\
            "1.28277",\
            "1.3059",\
            "1.3459",\
            "1.42027");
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
          values ("0.260572, 0.278953, 0.315492, 0.36968, 0.423787",\
            "0.277319, 0.295852, 0.33238, 0.387045, 0.441365",\
            "0.299291, 0.31783, 0.354692, 0.409704, 0.464127",\
            "0.338297, 0.356865, 0.39398, 0.449348, 0.503489",\
            "0.415169, 0.434552, 0.471201, 0.526376, 0.58137");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.369349, 0.395627, 0.447673, 0.524285, 0.598464",\
            "0.369468, 0.395846, 0.447694, 0.524356, 0.598558",\
            "0.369324, 0.39587, 0.448329, 0.524478, 0.598634",\
            "0.368492, 0.395192, 0.447512, 0.524078, 0.598519",\
            "0.377053, 0.401436, 0.450964, 0.5245, 0.597654");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.28941, 1.29978, 1.31925, 1.34638, 1.37023",\
            "1.30672, 1.31823, 1.33799, 1.36451, 1.38823",\
            "1.33108, 1.34149, 1.36057, 1.38826, 1.41205",\
            "1.37118, 1.38147, 1.40185, 1.42898, 1.45282",\
            "1.44587, 1.45691, 1.47416, 1.50305, 1.52707");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.214837, 0.220025, 0.232471, 0.250203, 0.266442",\
            "0.21333, 0.221711, 0.233765, 0.251164, 0.264804",\
            "0.214883, 0.220028, 0.233406, 0.249918, 0.264571",\
            "0.214902, 0.221232, 0.233364, 0.250706, 0.264956",\
            "0.215807, 0.221961, 0.232496, 0.250072, 0.264687");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0647999, 0.0646399, 0.0647999, 0.0647999, 0.0649599",\
            "0.0649599, 0.0649599, 0.0648, 0.06496, 0.0649599",\
            "0.0648, 0.0648, 0.0648, 0.06496, 0.06496",\
            "0.0648, 0.0648, 0.0648, 0.06464, 0.06464",\
            "0.06384, 0.064, 0.06352, 0.06272, 0.06176");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0660784, 0.0660779, 0.0659184, 0.0659186, 0.0660771",\
            "0.0660796, 0.0660777, 0.0660792, 0.0660795, 0.0660797",\
            "0.06608, 0.06608, 0.06608, 0.06624, 0.06608",\
            "0.0660798, 0.0660798, 0.06592, 0.0659199, 0.0659199",\
            "0.0652799, 0.06528, 0.06496, 0.0648, 0.06448");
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
          values ("0.261066, 0.279092, 0.31597, 0.369828, 0.424185",\
            "0.278439, 0.296709, 0.333109, 0.387877, 0.441829",\
            "0.300941, 0.319519, 0.356769, 0.410969, 0.465103",\
            "0.341922, 0.359993, 0.397273, 0.451823, 0.506347",\
            "0.418188, 0.436599, 0.474428, 0.528532, 0.583264");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.36957, 0.396265, 0.448111, 0.52477, 0.598964",\
            "0.369904, 0.396384, 0.448418, 0.525009, 0.599151",\
            "0.370141, 0.396573, 0.448654, 0.524914, 0.599144",\
            "0.369259, 0.395907, 0.448307, 0.524914, 0.599056",\
            "0.376928, 0.401973, 0.450653, 0.525057, 0.598178");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("1.2895, 1.29905, 1.32018, 1.34642, 1.37032",\
            "1.30569, 1.31718, 1.33723, 1.36432, 1.38871",\
            "1.32801, 1.33865, 1.35917, 1.386, 1.41018",\
            "1.36714, 1.37828, 1.39873, 1.42532, 1.44954",\
            "1.44307, 1.45378, 1.47361, 1.50035, 1.52455");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.216, 0.222721, 0.233671, 0.250036, 0.26617",\
            "0.215241, 0.22237, 0.232323, 0.248492, 0.265521",\
            "0.215248, 0.222734, 0.233513, 0.251068, 0.266231",\
            "0.214812, 0.222291, 0.233723, 0.250295, 0.26415",\
            "0.21582, 0.22054, 0.233412, 0.250338, 0.264919");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0647984, 0.0646391, 0.0647993, 0.0647983, 0.0649548",\
            "0.0647996, 0.0647995, 0.0647997, 0.0649594, 0.0649594",\
            "0.0648, 0.06496, 0.06496, 0.06496, 0.06496",\
            "0.0647998, 0.0647999, 0.0647999, 0.06464, 0.06448",\
            "0.0639999, 0.06384, 0.06352, 0.06272, 0.0615999");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.0660798, 0.06592, 0.0660799, 0.0659199, 0.0660798",\
            "0.06608, 0.06608, 0.0662399, 0.06608, 0.06608",\
            "0.06608, 0.06608, 0.06608, 0.06624, 0.06608",\
            "0.06608, 0.06608, 0.06592, 0.06592, 0.06592",\
            "0.06512, 0.06512, 0.06496, 0.0648, 0.06448");
        }
      }
    }
  }
}
