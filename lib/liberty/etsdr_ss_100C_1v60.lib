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
  lu_table_template (constraint_data_0p1955) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.2, 0.4");
    index_2 ("0.1955");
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
    cell_leakage_power : 0.0542099;
    leakage_power () {
      when : "!CLK & !D_T & D_F";
      value : 0.052075;
    }
    leakage_power () {
      when : "!CLK & D_T & !D_F";
      value : 0.0520636;
    }
    leakage_power () {
      when : "CLK & !D_T & D_F";
      value : 0.0563506;
    }
    leakage_power () {
      when : "CLK & D_T & !D_F";
      value : 0.0563503;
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
      capacitance : 0.00742355;
      rise_capacitance : 0.00737551;
      fall_capacitance : 0.00747158;
      internal_power () {
        fall_power (clock_power) {
          values ("0.0218636, 0.0217517, 0.0215289, 0.0213039, 0.020988");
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
      capacitance : 0.000634033;
      rise_capacitance : 0.000611026;
      fall_capacitance : 0.000657041;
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
            "-0.863848",\
            "-0.884473",\
            "-0.920098",\
            "-0.981973");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("0.9021",\
            "0.916475",\
            "0.9371",\
            "0.975225",\
            "1.04022");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("0.901367",\
            "0.915742",\
            "0.936367",\
            "0.971367",\
            "1.03762");
        }
      }
    }
    pin (D_F) {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.000634193;
      rise_capacitance : 0.000611335;
      fall_capacitance : 0.000657051;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_data_0p3404) {
          values ("-0.850098",\
            "-0.863848",\
            "-0.884473",\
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
            "0.936367",\
            "0.971367",\
            "1.03762");
        }
        fall_constraint (constraint_data_0p3404) {
          values ("0.9021",\
            "0.916475",\
            "0.9371",\
            "0.975225",\
            "1.04022");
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
          values ("0.90777, 0.917041, 0.93613, 0.964147, 0.991473",\
            "0.921879, 0.932248, 0.950837, 0.97974, 1.0069",\
            "0.942035, 0.952462, 0.971336, 1.00055, 1.02734",\
            "0.977076, 0.989137, 1.00864, 1.03572, 1.06385",\
            "1.04284, 1.0547, 1.07277, 1.10265, 1.12877");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.194538, 0.206596, 0.228816, 0.261246, 0.294788",\
            "0.195709, 0.20576, 0.228587, 0.261062, 0.294717",\
            "0.195081, 0.20583, 0.228611, 0.26083, 0.294714",\
            "0.193965, 0.206911, 0.228655, 0.261472, 0.294613",\
            "0.193957, 0.207663, 0.22795, 0.261176, 0.294736");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.114902, 0.122574, 0.138154, 0.160907, 0.184118",\
            "0.129611, 0.137478, 0.153055, 0.176614, 0.199663",\
            "0.151444, 0.159317, 0.174794, 0.198529, 0.222039",\
            "0.190546, 0.198919, 0.214562, 0.238505, 0.262416",\
            "0.256912, 0.267305, 0.286125, 0.311885, 0.337073");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.127642, 0.138604, 0.160354, 0.192638, 0.22584",\
            "0.12906, 0.140289, 0.162026, 0.194765, 0.227859",\
            "0.131099, 0.141529, 0.163629, 0.196392, 0.22952",\
            "0.136578, 0.147045, 0.167446, 0.199037, 0.231432",\
            "0.163432, 0.171376, 0.189196, 0.217246, 0.245067");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.04128, 0.0412801, 0.0412801, 0.0412801, 0.0412801",\
            "0.0411201, 0.0411201, 0.0411201, 0.0411201, 0.0411202",\
            "0.04112, 0.04112, 0.04112, 0.04112, 0.04112",\
            "0.04096, 0.04096, 0.04096, 0.04096, 0.04096",\
            "0.04064, 0.04064, 0.04064, 0.04064, 0.0408");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.04128, 0.0424005, 0.0424012, 0.0411213, 0.04112",\
            "0.0424008, 0.0425604, 0.0411206, 0.0411204, 0.04112",\
            "0.04112, 0.0424, 0.04112, 0.04096, 0.0424",\
            "0.0408002, 0.0409601, 0.0422402, 0.0424, 0.0409603",\
            "0.04064, 0.0408, 0.04208, 0.0408, 0.0408");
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
          values ("0.907738, 0.918142, 0.936555, 0.965346, 0.991918",\
            "0.923658, 0.933163, 0.951797, 0.980153, 1.00768",\
            "0.942135, 0.952216, 0.972932, 1.00106, 1.0289",\
            "0.9792, 0.990737, 1.01019, 1.03862, 1.06593",\
            "1.04564, 1.05597, 1.0751, 1.10421, 1.13071");
        }
        rise_transition (delay_0p5_1_2_3p5_5) {
          values ("0.193496, 0.205944, 0.228001, 0.261561, 0.293973",\
            "0.195353, 0.205719, 0.227351, 0.260637, 0.29373",\
            "0.193314, 0.206025, 0.228738, 0.261564, 0.293549",\
            "0.193088, 0.205397, 0.227556, 0.261405, 0.294078",\
            "0.196496, 0.206112, 0.227569, 0.260738, 0.294156");
        }
        cell_fall (delay_0p5_1_2_3p5_5) {
          values ("0.114471, 0.122226, 0.137803, 0.160767, 0.183807",\
            "0.128935, 0.137083, 0.152885, 0.175932, 0.19956",\
            "0.150492, 0.158331, 0.174283, 0.197754, 0.221362",\
            "0.188255, 0.197362, 0.212972, 0.236688, 0.260005",\
            "0.255006, 0.26545, 0.282763, 0.309248, 0.334111");
        }
        fall_transition (delay_0p5_1_2_3p5_5) {
          values ("0.127446, 0.137912, 0.159575, 0.191879, 0.224634",\
            "0.128656, 0.139287, 0.161513, 0.193674, 0.22685",\
            "0.129747, 0.140637, 0.16263, 0.195369, 0.228289",\
            "0.136815, 0.14656, 0.16718, 0.1981, 0.230233",\
            "0.162408, 0.173153, 0.190032, 0.217348, 0.246237");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_0p5_1_2_3p5_5) {
          values ("0.0411208, 0.0412804, 0.0411206, 0.0412812, 0.0411211",\
            "0.0411208, 0.0411209, 0.04128, 0.04128, 0.0411207",\
            "0.04112, 0.04112, 0.04112, 0.04128, 0.04128",\
            "0.04096, 0.0409602, 0.0409602, 0.04112, 0.0409602",\
            "0.04064, 0.04064, 0.0408, 0.0408, 0.0408");
        }
        fall_power (energy_0p5_1_2_3p5_5) {
          values ("0.04256, 0.0425601, 0.0411201, 0.0411201, 0.0424001",\
            "0.0424001, 0.0424001, 0.04256, 0.0409601, 0.0424",\
            "0.0424, 0.04112, 0.0424, 0.04112, 0.0424",\
            "0.04224, 0.04224, 0.04096, 0.04224, 0.0424",\
            "0.04192, 0.04064, 0.04192, 0.04208, 0.04096");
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
        rise_constraint (constraint_data_0p1955) {
          values ("-1.11743",\
            "-1.13493",\
            "-1.15743",\
            "-1.19431",\
            "-1.26681");
        }
        fall_constraint (constraint_data_0p1955) {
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
        rise_constraint (constraint_data_0p1955) {
          values ("1.26465",\
            "1.28277",\
            "1.3059",\
            "1.3459",\
            "1.42027");
        }
        fall_constraint (constraint_data_0p1955) {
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
        rise_constraint (constraint_data_0p1955) {
          values ("-1.1189",\
            "-1.13765",\
            "-1.16015",\
            "-1.19827",\
            "-1.2739");
        }
        fall_constraint (constraint_data_0p1955) {
          values ("-1.11743",\
            "-1.13493",\
            "-1.15743",\
            "-1.19431",\
            "-1.26681");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_data_0p1955) {
          values ("1.26538",\
            "1.28101",\
            "1.30413",\
            "1.34288",\
            "1.41726");
        }
        fall_constraint (constraint_data_0p1955) {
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
