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
  lu_table_template (constraint_data_0p1918) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1918");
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
    area : 42.5408;
    cell_leakage_power : 0.0539852;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.053653;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0537265;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0542816;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0542796;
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
      capacitance : 0.00707686;
      rise_capacitance : 0.00692487;
      fall_capacitance : 0.00722884;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0232799, 0.0231195, 0.0228, 0.0226399, 0.0224");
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
      capacitance : 0.000650046;
      rise_capacitance : 0.000627216;
      fall_capacitance : 0.000672876;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("-0.96875",\
            "-0.985",\
            "-1.00562",\
            "-1.04",\
            "-1.10188");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("-0.969482",\
            "-0.983857",\
            "-1.00511",\
            "-1.03886",\
            "-1.10198");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("1.02075",\
            "1.03638",\
            "1.057",\
            "1.09388",\
            "1.15763");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("1.02002",\
            "1.03564",\
            "1.05564",\
            "1.09189",\
            "1.15502");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000650027;
      rise_capacitance : 0.000627185;
      fall_capacitance : 0.000672869;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("-0.969482",\
            "-0.983857",\
            "-1.00511",\
            "-1.03886",\
            "-1.10198");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("-0.96875",\
            "-0.985",\
            "-1.00562",\
            "-1.04",\
            "-1.10188");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("1.02002",\
            "1.03564",\
            "1.05564",\
            "1.09189",\
            "1.15502");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("1.02075",\
            "1.03638",\
            "1.057",\
            "1.09388",\
            "1.15763");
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
          values ("1.02276, 1.033, 1.05154, 1.07987, 1.10753",\
            "1.03803, 1.04721, 1.06693, 1.09562, 1.12261",\
            "1.05816, 1.06844, 1.08682, 1.11569, 1.14305",\
            "1.09356, 1.10258, 1.12286, 1.1507, 1.1793",\
            "1.15813, 1.16789, 1.18722, 1.21598, 1.2431");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.196408, 0.205734, 0.228646, 0.262563, 0.297655",\
            "0.193982, 0.207398, 0.229429, 0.262541, 0.297671",\
            "0.196371, 0.205287, 0.229356, 0.264548, 0.297587",\
            "0.196366, 0.206946, 0.229491, 0.262803, 0.298236",\
            "0.195496, 0.206517, 0.229971, 0.263514, 0.297409");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0979207, 0.105209, 0.120072, 0.142366, 0.164533",\
            "0.112655, 0.119981, 0.135031, 0.157515, 0.180407",\
            "0.133878, 0.14171, 0.157015, 0.179854, 0.202534",\
            "0.174571, 0.18211, 0.197684, 0.220613, 0.243711",\
            "0.239154, 0.248798, 0.267703, 0.294628, 0.319681");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.119907, 0.130881, 0.151605, 0.183241, 0.215923",\
            "0.121979, 0.132883, 0.153715, 0.185715, 0.217076",\
            "0.123884, 0.134195, 0.155537, 0.187547, 0.22003",\
            "0.134667, 0.143423, 0.163013, 0.192643, 0.223859",\
            "0.168699, 0.177986, 0.192117, 0.216828, 0.244287");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04832, 0.04864, 0.0476808, 0.04864, 0.048",\
            "0.04832, 0.04864, 0.04768, 0.04864, 0.048",\
            "0.04832, 0.04704, 0.04768, 0.04864, 0.048",\
            "0.04832, 0.04864, 0.04928, 0.04864, 0.0480001",\
            "0.04832, 0.04704, 0.04768, 0.04864, 0.048");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.048, 0.0496, 0.0496, 0.048, 0.0496",\
            "0.0496, 0.048, 0.0496, 0.048, 0.0496",\
            "0.0496, 0.048, 0.0496, 0.048, 0.048",\
            "0.048, 0.0464026, 0.048, 0.0496, 0.048",\
            "0.048, 0.048, 0.048, 0.048, 0.048");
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
          values ("1.02356, 1.0331, 1.05264, 1.08103, 1.10772",\
            "1.03941, 1.0483, 1.06838, 1.09633, 1.12408",\
            "1.05923, 1.06918, 1.08789, 1.11629, 1.14373",\
            "1.09566, 1.10551, 1.12492, 1.1537, 1.18035",\
            "1.15961, 1.16826, 1.18919, 1.21641, 1.2443");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.194569, 0.206039, 0.22961, 0.261362, 0.296812",\
            "0.194445, 0.204649, 0.229447, 0.260865, 0.296823",\
            "0.196903, 0.205318, 0.229482, 0.262233, 0.296676",\
            "0.196461, 0.204855, 0.229532, 0.260746, 0.297041",\
            "0.198568, 0.205369, 0.229741, 0.262364, 0.296914");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.0975719, 0.105142, 0.119566, 0.141954, 0.164366",\
            "0.112155, 0.11964, 0.134676, 0.15748, 0.179854",\
            "0.133633, 0.141172, 0.156292, 0.179062, 0.202097",\
            "0.173525, 0.181452, 0.196725, 0.219542, 0.242665",\
            "0.237745, 0.247598, 0.266217, 0.292214, 0.316487");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.119811, 0.130178, 0.151113, 0.182545, 0.214968",\
            "0.121459, 0.131686, 0.153208, 0.184819, 0.216728",\
            "0.12341, 0.133272, 0.15488, 0.186687, 0.218947",\
            "0.134508, 0.143817, 0.162999, 0.192263, 0.223048",\
            "0.171037, 0.17762, 0.191777, 0.217965, 0.244257");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04832, 0.04704, 0.04928, 0.04864, 0.048",\
            "0.04832, 0.04864, 0.0476842, 0.04864, 0.048",\
            "0.04832, 0.04864, 0.04768, 0.04864, 0.0496",\
            "0.0467212, 0.04864, 0.04768, 0.04864, 0.048",\
            "0.04672, 0.04704, 0.04768, 0.04704, 0.048");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.048, 0.0496, 0.0496004, 0.0496, 0.0480004",\
            "0.0496, 0.0496, 0.0496, 0.048, 0.048",\
            "0.0496, 0.048, 0.048, 0.0496, 0.0496",\
            "0.048, 0.048, 0.0496, 0.048, 0.0496",\
            "0.0496, 0.048, 0.048, 0.0496, 0.048");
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
        rise_constraint (constraint_data_0p1918) {
          values ("-1.11597",\
            "-1.13347",\
            "-1.15597",\
            "-1.19284",\
            "-1.26534");
        }
        fall_constraint (constraint_data_0p1918) {
          values ("-1.11743",\
            "-1.13618",\
            "-1.15868",\
            "-1.19681",\
            "-1.27243");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1918) {
          values ("1.26392",\
            "1.28204",\
            "1.30517",\
            "1.34454",\
            "1.41954");
        }
        fall_constraint (constraint_data_0p1918) {
          values ("1.26318",\
            "1.28131",\
            "1.30318",\
            "1.34131",\
            "1.41631");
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
        rise_constraint (constraint_data_0p1918) {
          values ("-1.11743",\
            "-1.13618",\
            "-1.15868",\
            "-1.19681",\
            "-1.27243");
        }
        fall_constraint (constraint_data_0p1918) {
          values ("-1.11597",\
            "-1.13347",\
            "-1.15597",\
            "-1.19284",\
            "-1.26534");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1918) {
          values ("1.26318",\
            "1.28131",\
            "1.30318",\
            "1.34131",\
            "1.41631");
        }
        fall_constraint (constraint_data_0p1918) {
          values ("1.26392",\
            "1.28204",\
            "1.30517",\
            "1.34454",\
            "1.41954");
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
