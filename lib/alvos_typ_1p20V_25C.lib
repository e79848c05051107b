library (alvos_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  comment : "sg13g2_inv_1 and sg13g2_buf_1 are always included: the ABC mapper of Yosys cannot map a library without an inverter and a buffer";
  default_operating_conditions : alvos_typ_1p20V_25C;
  lu_table_template (delay_template_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  operating_conditions (alvos_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.003744633;
      rise_capacitance : 0.003744867;
      fall_capacitance : 0.0037444;
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01940461, 0.05154654, 0.08265776, 0.1257421, 0.1968445, 0.3157978, 0.5139864, 0.8442585", \
            "0.03182903, 0.06794381, 0.09916966, 0.1423827, 0.2136024, 0.3326436, 0.5308919, 0.8612041", \
            "0.03928289, 0.08476723, 0.1159399, 0.1591604, 0.23043, 0.3495246, 0.5478175, 0.8781583", \
            "0.04919295, 0.1134849, 0.1495443, 0.1927365, 0.2639905, 0.3831155, 0.5814522, 0.9118353", \
            "0.06179178, 0.1536059, 0.2062458, 0.2597823, 0.3317669, 0.4508373, 0.649161, 0.9795613", \
            "0.07646558, 0.2061353, 0.2835761, 0.3629251, 0.4612908, 0.5870377, 0.7853005, 1.115602", \
            "0.09165558, 0.2713, 0.38288, 0.4999605, 0.6466951, 0.8301568, 1.057666, 1.388057", \
            "0.1032094, 0.3482892, 0.5049346, 0.6729906, 0.8885935, 1.162633, 1.503334, 1.924569" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01094789, 0.0554746, 0.1002325, 0.1625721, 0.2656738, 0.4383136, 0.7260456, 1.205598", \
            "0.02045425, 0.05603114, 0.1002423, 0.1625805, 0.2656797, 0.4383181, 0.7260412, 1.205596", \
            "0.02818284, 0.06148994, 0.1011237, 0.1625855, 0.2656888, 0.4383226, 0.7260497, 1.20559", \
            "0.04069458, 0.07981295, 0.1118376, 0.1658918, 0.2657033, 0.4383242, 0.7260507, 1.205608", \
            "0.05998406, 0.1169043, 0.1491259, 0.1917361, 0.276768, 0.4388495, 0.7260765, 1.205604", \
            "0.09024794, 0.1739933, 0.2212103, 0.2697985, 0.3375112, 0.4716111, 0.7314233, 1.205617", \
            "0.1397259, 0.2606883, 0.3318459, 0.4038708, 0.4931689, 0.6091489, 0.8179025, 1.231401", \
            "0.2255075, 0.3950313, 0.4992346, 0.6075851, 0.7420278, 0.9089489, 1.119143, 1.443954" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01805319, 0.04375097, 0.06849322, 0.1027719, 0.1593574, 0.2540351, 0.4117863, 0.6746772", \
            "0.03063835, 0.06106038, 0.08593364, 0.1203225, 0.1769921, 0.2717314, 0.4295224, 0.6924395", \
            "0.03871094, 0.0786301, 0.1035717, 0.1379695, 0.1946799, 0.2894553, 0.4472752, 0.7102091", \
            "0.04997307, 0.1070208, 0.1385879, 0.1732469, 0.2299199, 0.324708, 0.4825476, 0.7455034", \
            "0.06534459, 0.1482558, 0.194779, 0.2416901, 0.3011174, 0.3957718, 0.5535583, 0.816494", \
            "0.08566197, 0.2050652, 0.2744517, 0.3447854, 0.4312877, 0.5389294, 0.6963645, 0.9590617", \
            "0.1117038, 0.2805185, 0.3824652, 0.4878329, 0.6184576, 0.7803272, 0.9795361, 1.244976", \
            "0.1445525, 0.3788723, 0.5250683, 0.6794676, 0.8747092, 1.11973, 1.421347, 1.791239" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.008209813, 0.04110085, 0.07434265, 0.1206408, 0.1972164, 0.325437, 0.5391368, 0.8953027", \
            "0.01673873, 0.04211592, 0.07435406, 0.1206478, 0.1972222, 0.3254409, 0.5391324, 0.8953004", \
            "0.02395868, 0.04815256, 0.0760207, 0.120663, 0.1972346, 0.3254483, 0.5391424, 0.895297", \
            "0.03601619, 0.06676686, 0.08808157, 0.1257722, 0.1974924, 0.3254642, 0.5391561, 0.8953129", \
            "0.05475896, 0.1005, 0.1255282, 0.1541931, 0.212471, 0.3278312, 0.539164, 0.8953274", \
            "0.08483471, 0.1547272, 0.1920608, 0.2298426, 0.2780498, 0.3675495, 0.5503567, 0.8953151", \
            "0.1346263, 0.2393827, 0.2972803, 0.3545622, 0.424365, 0.5124951, 0.6492395, 0.9359723", \
            "0.2206589, 0.3731506, 0.4612601, 0.5501591, 0.6578995, 0.7892178, 0.9514144, 1.170627" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2576;
    pin (A) {
      direction : input;
      capacitance : 0.002801013;
      rise_capacitance : 0.002801367;
      fall_capacitance : 0.002800658;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : A;
        timing_sense : positive_unate;
        cell_rise (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04514598, 0.07884654, 0.1100752, 0.1531857, 0.2242865, 0.3432276, 0.5414036, 0.8716661", \
            "0.07722153, 0.1107615, 0.1420741, 0.185331, 0.2565546, 0.3755888, 0.5738254, 0.9041248", \
            "0.09962196, 0.1342818, 0.1655445, 0.2087245, 0.2799569, 0.399002, 0.5972466, 0.9275598", \
            "0.1310812, 0.1685317, 0.1996149, 0.2428328, 0.3140624, 0.4330182, 0.6311909, 0.9614668", \
            "0.1734059, 0.2170264, 0.248192, 0.2910749, 0.3621113, 0.4810943, 0.6791686, 1.009269", \
            "0.2296942, 0.2839649, 0.3172766, 0.3601468, 0.4308387, 0.549481, 0.7474096, 1.077559", \
            "0.304885, 0.3742564, 0.4146256, 0.4601355, 0.5315456, 0.6508428, 0.8490618, 1.178922" \
          );
        }
        rise_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01415418, 0.05761386, 0.1022354, 0.1645375, 0.2676199, 0.4402454, 0.7279686, 1.207516", \
            "0.01623877, 0.05778627, 0.1022571, 0.1645486, 0.2676289, 0.4402527, 0.7279729, 1.207518", \
            "0.02062004, 0.0590418, 0.1027623, 0.1647333, 0.2676555, 0.4402633, 0.7279814, 1.207525", \
            "0.02781531, 0.06206644, 0.104232, 0.1656675, 0.2682861, 0.4405216, 0.7279919, 1.207528", \
            "0.03681152, 0.06877223, 0.1074878, 0.1674576, 0.2696086, 0.4415224, 0.7286522, 1.207669", \
            "0.05134223, 0.08354174, 0.1169512, 0.1727052, 0.2723334, 0.4434039, 0.7300667, 1.208703", \
            "0.07390044, 0.1111767, 0.1404192, 0.1891741, 0.2825886, 0.4501056, 0.7346047, 1.211438" \
          );
        }
        cell_fall (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04941748, 0.07863306, 0.1037864, 0.1382287, 0.1949081, 0.289641, 0.4474245, 0.7103346", \
            "0.08059668, 0.110084, 0.1353606, 0.1699133, 0.2266739, 0.3214638, 0.4792856, 0.7422192", \
            "0.1019271, 0.1332738, 0.1588718, 0.1933818, 0.2501257, 0.3449004, 0.5027124, 0.7656425", \
            "0.130985, 0.1651536, 0.190967, 0.2258139, 0.2829546, 0.3775828, 0.5352578, 0.7980985", \
            "0.1675923, 0.2074153, 0.2340805, 0.2688536, 0.3256698, 0.4206488, 0.5786603, 0.8412018", \
            "0.2120025, 0.2610399, 0.2904862, 0.3260941, 0.3828696, 0.4774982, 0.6351717, 0.8981808", \
            "0.2622954, 0.3248472, 0.3607591, 0.4002042, 0.4589009, 0.5546949, 0.7131563, 0.9759992" \
          );
        }
        fall_transition (delay_template_7x8) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01365559, 0.04554887, 0.0782369, 0.1242933, 0.2007739, 0.3289582, 0.5426381, 0.8987919", \
            "0.01558926, 0.045909, 0.07833701, 0.1243347, 0.2007796, 0.3289604, 0.5426404, 0.898793", \
            "0.01948384, 0.04824846, 0.07952659, 0.1248614, 0.2008616, 0.3289809, 0.5426537, 0.8987982", \
            "0.02656509, 0.05227923, 0.08214912, 0.1269366, 0.2023237, 0.3297363, 0.542692, 0.8987994", \
            "0.03582195, 0.06012803, 0.08695186, 0.1297769, 0.2043653, 0.3316164, 0.5443004, 0.8995045", \
            "0.05005172, 0.07485486, 0.09832028, 0.1373004, 0.208717, 0.3341603, 0.5464499, 0.901474", \
            "0.07224458, 0.1012205, 0.1226792, 0.156766, 0.2227277, 0.3438022, 0.5529418, 0.9055302" \
          );
        }
      }
    }
  }
  cell (sg13g2_a21oi_1) {
    area : 9.072;
    pin (A1) {
      direction : input;
      capacitance : 0.003599071;
      rise_capacitance : 0.003600542;
      fall_capacitance : 0.0035976;
    }
    pin (A2) {
      direction : input;
      capacitance : 0.003507083;
      rise_capacitance : 0.003543992;
      fall_capacitance : 0.003470175;
    }
    pin (B1) {
      direction : input;
      capacitance : 0.003748709;
      rise_capacitance : 0.003753417;
      fall_capacitance : 0.003744;
    }
    pin (Y) {
      direction : output;
      function : "!((A1*A2)+B1)";
      timing () {
        related_pin : A1;
        timing_sense : negative_unate;
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04481596, 0.112075, 0.1764593, 0.2662248, 0.4143891, 0.6622304, 1.075098, 1.763044", \
            "0.0584226, 0.1261888, 0.1908764, 0.2809515, 0.4293668, 0.6774003, 1.090411, 1.778465", \
            "0.06951347, 0.1388794, 0.203551, 0.2937961, 0.4423781, 0.6905505, 1.10367, 1.791803", \
            "0.08456101, 0.1633291, 0.2278684, 0.3182305, 0.4670016, 0.7153679, 1.128643, 1.816893", \
            "0.1035422, 0.2053097, 0.2763616, 0.3668684, 0.5158001, 0.7643853, 1.177878, 1.866306", \
            "0.1252736, 0.2641695, 0.3551632, 0.4609132, 0.6136504, 0.8625102, 1.276256, 1.964922", \
            "0.1507729, 0.3407341, 0.4648547, 0.6028085, 0.7911246, 1.058746, 1.473158, 2.162122", \
            "0.1791954, 0.437618, 0.6087709, 0.7967151, 1.046797, 1.387005, 1.859883, 2.557068" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02943528, 0.1192591, 0.2089642, 0.3338884, 0.540474, 0.8863716, 1.462859, 2.423667", \
            "0.03051644, 0.1192706, 0.2089753, 0.333894, 0.5404761, 0.8863711, 1.462856, 2.423665", \
            "0.03623582, 0.1193339, 0.208988, 0.3339012, 0.5404794, 0.8863763, 1.462861, 2.423667", \
            "0.04846709, 0.1245115, 0.2097565, 0.333927, 0.5404913, 0.8863816, 1.462869, 2.423672", \
            "0.07059572, 0.1472869, 0.2234306, 0.3389226, 0.5405178, 0.8863961, 1.462866, 2.423677", \
            "0.1090992, 0.1969463, 0.2733573, 0.3750638, 0.5588723, 0.889074, 1.46287, 2.423678", \
            "0.1715131, 0.2821698, 0.3704335, 0.4791821, 0.6464212, 0.9416563, 1.478068, 2.423678", \
            "0.2680024, 0.4180148, 0.5296883, 0.6608915, 0.850849, 1.138889, 1.612491, 2.480487" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03813211, 0.08661093, 0.1329258, 0.1968057, 0.301984, 0.4777055, 0.7702621, 1.257617", \
            "0.05263338, 0.1014252, 0.1479078, 0.2118972, 0.3171583, 0.4929419, 0.7855322, 1.272907", \
            "0.06674497, 0.1166936, 0.1632251, 0.2272672, 0.3325759, 0.5083911, 0.8010175, 1.28841", \
            "0.08738473, 0.1476526, 0.1940664, 0.2580664, 0.3633818, 0.5392159, 0.831856, 1.319272", \
            "0.1165934, 0.2000939, 0.2561733, 0.3207145, 0.425777, 0.6014698, 0.8940385, 1.381412", \
            "0.1563668, 0.2730309, 0.3524856, 0.4388434, 0.5522976, 0.7272606, 1.01932, 1.506382", \
            "0.2095377, 0.3709197, 0.4835045, 0.6070147, 0.7680896, 0.9785982, 1.271804, 1.7575", \
            "0.2805293, 0.5015034, 0.658194, 0.832743, 1.06343, 1.365613, 1.75478, 2.264419" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02891323, 0.09004674, 0.150859, 0.2354504, 0.3752483, 0.6091999, 0.9989713, 1.64843", \
            "0.03062807, 0.09007453, 0.1508641, 0.2354511, 0.3752508, 0.6092043, 0.9989745, 1.64843", \
            "0.03800128, 0.09078408, 0.1508848, 0.2354597, 0.3752522, 0.6092034, 0.9989779, 1.648433", \
            "0.05294797, 0.1004623, 0.1536818, 0.2355521, 0.3752803, 0.6092102, 0.9989825, 1.64844", \
            "0.07713241, 0.1341127, 0.1773164, 0.2471884, 0.3767618, 0.6092121, 0.9989935, 1.648442", \
            "0.114628, 0.1951936, 0.2472018, 0.30652, 0.4127609, 0.6190675, 0.9989818, 1.648439", \
            "0.173312, 0.2904072, 0.3642927, 0.4434442, 0.5484993, 0.71332, 1.037895, 1.650028", \
            "0.2666763, 0.4367789, 0.5443189, 0.658564, 0.8052202, 0.9974192, 1.265555, 1.772375" \
          );
        }
      }
      timing () {
        related_pin : A2;
        timing_sense : negative_unate;
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.05369828, 0.1207754, 0.1851591, 0.2749835, 0.4232172, 0.6711234, 1.084044, 1.772029", \
            "0.06776383, 0.1354373, 0.1999037, 0.2898802, 0.4382479, 0.6862644, 1.099272, 1.787328", \
            "0.0803336, 0.1484523, 0.2129076, 0.3029716, 0.4514214, 0.6995092, 1.11258, 1.800685", \
            "0.09862117, 0.1732572, 0.2376556, 0.3278016, 0.4763539, 0.724537, 1.137682, 1.825851", \
            "0.123454, 0.2174043, 0.2866234, 0.3769237, 0.5256068, 0.7739183, 1.187177, 1.875431", \
            "0.1541458, 0.2806452, 0.3684516, 0.472238, 0.6239726, 0.8725415, 1.285969, 1.974353", \
            "0.192218, 0.3643215, 0.4832494, 0.6178427, 0.803602, 1.069318, 1.483404, 2.172014", \
            "0.2394672, 0.4726285, 0.6358828, 0.8183734, 1.064024, 1.400862, 1.871348, 2.567557" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03789773, 0.1282686, 0.218195, 0.3432984, 0.5500732, 0.8961672, 1.472858, 2.433873", \
            "0.038192, 0.1282814, 0.2181975, 0.3432986, 0.5500729, 0.8961661, 1.472857, 2.433875", \
            "0.04225015, 0.1283011, 0.2182115, 0.3433059, 0.5500735, 0.8961706, 1.47286, 2.433873", \
            "0.05386514, 0.1324534, 0.2187288, 0.3433123, 0.5500935, 0.8961801, 1.472862, 2.43388", \
            "0.07566531, 0.153224, 0.2311737, 0.3476976, 0.5501228, 0.8961934, 1.47287, 2.433877", \
            "0.1136667, 0.2025938, 0.279285, 0.3822936, 0.5674799, 0.8986421, 1.472867, 2.433879", \
            "0.17367, 0.2875472, 0.3760859, 0.485113, 0.6529682, 0.9499869, 1.487544, 2.433881", \
            "0.2638814, 0.4211421, 0.5343643, 0.6662974, 0.8566685, 1.145097, 1.620453, 2.489858" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04358691, 0.09180988, 0.1380756, 0.2019292, 0.3070908, 0.4828018, 0.7753517, 1.262702", \
            "0.05831719, 0.1069052, 0.1532863, 0.2172122, 0.3224278, 0.4981807, 0.7907511, 1.278114", \
            "0.0717926, 0.1211753, 0.1676562, 0.2316499, 0.3369169, 0.5127002, 0.8053046, 1.292683", \
            "0.09284328, 0.1492101, 0.1959218, 0.2600407, 0.3654068, 0.5412664, 0.8339159, 1.321334", \
            "0.1232321, 0.1975055, 0.2514772, 0.316876, 0.4224786, 0.5984968, 0.8912576, 1.378744", \
            "0.1635885, 0.2689361, 0.3410424, 0.4225035, 0.536502, 0.713077, 1.006108, 1.493758", \
            "0.2170887, 0.3675866, 0.4701162, 0.5822708, 0.7315608, 0.937174, 1.235312, 1.723491", \
            "0.2916454, 0.5016055, 0.6476773, 0.807883, 1.017604, 1.294599, 1.665517, 2.181966" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02888759, 0.09004592, 0.1508595, 0.23545, 0.3752483, 0.6092, 0.9989713, 1.64843", \
            "0.02937404, 0.09006378, 0.1508635, 0.2354534, 0.3752504, 0.609204, 0.9989744, 1.64843", \
            "0.03321537, 0.09039092, 0.1508696, 0.2354625, 0.3752541, 0.6092039, 0.9989779, 1.648433", \
            "0.0437061, 0.09639955, 0.1527187, 0.2355376, 0.3752803, 0.6092186, 0.9989773, 1.64844", \
            "0.06422785, 0.119617, 0.1687879, 0.2437632, 0.3766833, 0.6092351, 0.9989832, 1.648435", \
            "0.1006839, 0.168132, 0.2201005, 0.2864145, 0.4026707, 0.6173245, 0.999, 1.648443", \
            "0.1599207, 0.2523613, 0.3161619, 0.3912268, 0.5029293, 0.6865287, 1.029708, 1.650995", \
            "0.2489165, 0.3860551, 0.475219, 0.5728094, 0.706178, 0.899979, 1.198956, 1.744175" \
          );
        }
      }
      timing () {
        related_pin : B1;
        timing_sense : negative_unate;
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04467777, 0.1119857, 0.1770212, 0.2669326, 0.4151658, 0.6630144, 1.075839, 1.763702", \
            "0.05771788, 0.1248015, 0.1901246, 0.2803152, 0.4288012, 0.6768459, 1.089803, 1.777754", \
            "0.07140902, 0.1385889, 0.2038499, 0.2941052, 0.4427048, 0.6908698, 1.103932, 1.791955", \
            "0.09049454, 0.1671196, 0.2319792, 0.3220687, 0.4706651, 0.7189147, 1.132085, 1.820211", \
            "0.1160097, 0.2198912, 0.2901645, 0.3796498, 0.5278019, 0.7758473, 1.188983, 1.877156", \
            "0.149835, 0.2915787, 0.3890461, 0.4957732, 0.6446013, 0.8916319, 1.304104, 1.991933", \
            "0.1938846, 0.3840099, 0.5189219, 0.6683306, 0.8649331, 1.126752, 1.537177, 2.22335", \
            "0.2506936, 0.503358, 0.685424, 0.8912116, 1.166617, 1.531553, 2.00783, 2.692043" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03785938, 0.1282679, 0.2181945, 0.3432985, 0.5500732, 0.8961674, 1.472858, 2.433873", \
            "0.03917406, 0.1282737, 0.2181965, 0.3432984, 0.5500734, 0.8961663, 1.472857, 2.433875", \
            "0.04678033, 0.1281956, 0.2182072, 0.3433001, 0.5500762, 0.8961715, 1.47286, 2.433873", \
            "0.06277907, 0.1357021, 0.2189228, 0.3433297, 0.5500893, 0.8961767, 1.472865, 2.43388", \
            "0.0863343, 0.1675573, 0.2377709, 0.3490566, 0.5501125, 0.8961885, 1.472873, 2.433879", \
            "0.1225089, 0.2324198, 0.3063054, 0.398977, 0.5730476, 0.8978685, 1.472862, 2.433883", \
            "0.1793149, 0.3291132, 0.4296898, 0.5399989, 0.6927773, 0.9679977, 1.488035, 2.433878", \
            "0.2733088, 0.4745437, 0.6126086, 0.765196, 0.9661548, 1.236791, 1.671429, 2.500054" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02026241, 0.04597116, 0.07074363, 0.1050732, 0.1617482, 0.2565751, 0.4145637, 0.6778164", \
            "0.03441269, 0.06338913, 0.08832312, 0.1227626, 0.1795194, 0.2744025, 0.4324286, 0.6957044", \
            "0.04371018, 0.08101165, 0.1059603, 0.1404435, 0.1972433, 0.2921602, 0.4502135, 0.7135065", \
            "0.05684854, 0.1103043, 0.1410687, 0.1756952, 0.2325013, 0.3274392, 0.4855137, 0.7488233", \
            "0.07445984, 0.1526845, 0.1981908, 0.2444716, 0.3036399, 0.3984796, 0.5565221, 0.8198128", \
            "0.09654552, 0.2106793, 0.2789421, 0.3485494, 0.43441, 0.5415098, 0.6992561, 0.9623643", \
            "0.1226229, 0.2864006, 0.387538, 0.4923811, 0.6224923, 0.7838376, 0.9825229, 1.248116", \
            "0.1520429, 0.3817233, 0.5278346, 0.6828021, 0.8784283, 1.123607, 1.42512, 1.794698" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01258152, 0.04889901, 0.08228101, 0.1285134, 0.2050265, 0.3331994, 0.5468642, 0.9030033", \
            "0.02200152, 0.0495467, 0.08228788, 0.1285194, 0.2050324, 0.3332067, 0.5468621, 0.9030024", \
            "0.03312977, 0.05487556, 0.08364029, 0.1285412, 0.2050394, 0.3332107, 0.5468694, 0.9029991", \
            "0.05118566, 0.07329405, 0.09502249, 0.133219, 0.2052055, 0.3332179, 0.5468765, 0.9030091", \
            "0.07953372, 0.1108784, 0.132696, 0.1608071, 0.2195669, 0.3353621, 0.5469001, 0.9030297", \
            "0.1240289, 0.1714475, 0.2034977, 0.2380739, 0.2843898, 0.3743898, 0.5577072, 0.9030225", \
            "0.1952629, 0.2678707, 0.3170947, 0.3687705, 0.434365, 0.5195353, 0.6559872, 0.9431554", \
            "0.3114017, 0.4212286, 0.4969786, 0.5769483, 0.6769924, 0.8022838, 0.9602593, 1.177609" \
          );
        }
      }
      timing () {
        related_pin : B1;
        timing_sense : negative_unate;
        when : "(!A1 * !A2)";
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02812163, 0.07717741, 0.1247576, 0.1906632, 0.2994332, 0.4814001, 0.7845744, 1.289799", \
            "0.04221515, 0.09163779, 0.1394259, 0.2055416, 0.3144979, 0.4966069, 0.7998792, 1.305167", \
            "0.05174926, 0.1068403, 0.1545365, 0.2206863, 0.3297216, 0.5119167, 0.8152594, 1.3206", \
            "0.06475348, 0.1372695, 0.1852092, 0.2512043, 0.3602058, 0.5424533, 0.8458698, 1.351276", \
            "0.08189559, 0.1830866, 0.245604, 0.31349, 0.4221738, 0.6042459, 0.9076171, 1.413046", \
            "0.1036596, 0.2435978, 0.3329252, 0.427255, 0.5477857, 0.7292931, 1.032184, 1.537334", \
            "0.1301448, 0.3203742, 0.4459896, 0.5813264, 0.7549668, 0.977905, 1.283169, 1.787214", \
            "0.1602769, 0.4163447, 0.5885581, 0.777984, 1.026349, 1.348876, 1.759646, 2.290621" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02091303, 0.08788125, 0.15477, 0.247928, 0.4019968, 0.6599675, 1.089915, 1.806494", \
            "0.02734394, 0.08789332, 0.1547767, 0.2479363, 0.402002, 0.6599694, 1.089916, 1.806491", \
            "0.03684236, 0.08991515, 0.154791, 0.2479426, 0.4020027, 0.6599742, 1.089918, 1.806496", \
            "0.05104098, 0.1033999, 0.15948, 0.2480252, 0.4020294, 0.6599813, 1.089924, 1.806499", \
            "0.07242308, 0.1412717, 0.1880066, 0.2630445, 0.4041872, 0.6599934, 1.089937, 1.806507", \
            "0.1055828, 0.2024888, 0.2627053, 0.3287983, 0.44542, 0.6715804, 1.089925, 1.806498", \
            "0.1593886, 0.2942512, 0.3805014, 0.4716439, 0.5900656, 0.7742917, 1.132965, 1.808121", \
            "0.2500745, 0.4342531, 0.5557299, 0.6868865, 0.8550619, 1.072702, 1.374379, 1.939939" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01989838, 0.04555923, 0.07029445, 0.1045697, 0.1611529, 0.255829, 0.4135793, 0.6764696", \
            "0.03375789, 0.06289674, 0.08778486, 0.1221755, 0.1788448, 0.2735829, 0.4313723, 0.694288", \
            "0.04285334, 0.08050845, 0.1054041, 0.1398279, 0.1965433, 0.291318, 0.4491368, 0.7120712", \
            "0.05565118, 0.1095439, 0.1404786, 0.1750565, 0.2317776, 0.3265742, 0.4844174, 0.7473732", \
            "0.07289835, 0.1517037, 0.1973558, 0.2437287, 0.3029167, 0.3976104, 0.555414, 0.8183518", \
            "0.09503579, 0.2095453, 0.2778315, 0.34749, 0.4334538, 0.540668, 0.6981664, 0.9609007", \
            "0.1218822, 0.2854423, 0.3863554, 0.4910878, 0.621153, 0.7825512, 0.9813372, 1.24671", \
            "0.1520429, 0.3817233, 0.5275877, 0.6818855, 0.8770151, 1.121896, 1.423318, 1.792961" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009916962, 0.04311724, 0.07635693, 0.1226582, 0.1992335, 0.3274531, 0.5411522, 0.8973174", \
            "0.01809342, 0.04386525, 0.07637212, 0.1226669, 0.1992389, 0.3274538, 0.5411493, 0.8973139", \
            "0.02593043, 0.04940392, 0.07779793, 0.1226734, 0.1992502, 0.3274628, 0.5411589, 0.8973094", \
            "0.03907643, 0.06776637, 0.08928825, 0.1274659, 0.1994363, 0.3274807, 0.5411617, 0.8973263", \
            "0.0599775, 0.1023504, 0.1265979, 0.1553239, 0.2139942, 0.3296727, 0.5411792, 0.8973312", \
            "0.09332231, 0.1579952, 0.1941212, 0.2311598, 0.2789988, 0.3688487, 0.5521078, 0.8973346", \
            "0.1481396, 0.2458472, 0.3016066, 0.357503, 0.4262191, 0.5136409, 0.650522, 0.937586", \
            "0.240478, 0.3854645, 0.4708381, 0.5573044, 0.6628137, 0.7923068, 0.9532726, 1.172001" \
          );
        }
      }
      timing () {
        related_pin : B1;
        timing_sense : negative_unate;
        when : "(!A1 * A2)";
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03445688, 0.1013722, 0.1661646, 0.2558979, 0.4039799, 0.6517089, 1.064445, 1.752247", \
            "0.04812712, 0.1141107, 0.1792183, 0.2692538, 0.4176008, 0.6655306, 1.078404, 1.766296", \
            "0.05837554, 0.1279461, 0.1929403, 0.2830309, 0.4314982, 0.6795539, 1.09253, 1.780495", \
            "0.07256362, 0.1566003, 0.2211161, 0.3110084, 0.4594526, 0.7075945, 1.120685, 1.808749", \
            "0.09158088, 0.2061861, 0.2793988, 0.3686519, 0.5166153, 0.764533, 1.177585, 1.865697", \
            "0.1166829, 0.2722895, 0.3741214, 0.4837885, 0.6334866, 0.880349, 1.292715, 1.980476", \
            "0.149445, 0.3573581, 0.4978858, 0.6514002, 0.8514911, 1.115548, 1.525836, 2.211913", \
            "0.1913126, 0.4674708, 0.6566133, 0.8675319, 1.147596, 1.516582, 1.996071, 2.680665" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.029268, 0.1192588, 0.208964, 0.3338885, 0.5404738, 0.8863715, 1.462859, 2.423667", \
            "0.03345271, 0.1192651, 0.2089764, 0.333894, 0.5404768, 0.8863713, 1.462856, 2.423665", \
            "0.04363706, 0.119552, 0.2089847, 0.3339037, 0.5404821, 0.8863746, 1.46286, 2.423666", \
            "0.05742027, 0.1291572, 0.2103159, 0.3339272, 0.5404934, 0.8863836, 1.462868, 2.423673", \
            "0.07932505, 0.1635739, 0.2314296, 0.3408822, 0.5404932, 0.8863967, 1.462867, 2.423677", \
            "0.112942, 0.2269562, 0.301815, 0.3933604, 0.5653635, 0.8884661, 1.462877, 2.423674", \
            "0.1675341, 0.3213201, 0.4235468, 0.5349542, 0.6877351, 0.9608489, 1.478975, 2.423678", \
            "0.2597049, 0.464122, 0.6038511, 0.7580106, 0.96036, 1.232006, 1.664808, 2.491382" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200734, 0.04575476, 0.07048548, 0.1047571, 0.1613376, 0.2560118, 0.413761, 0.6766505", \
            "0.03405537, 0.06316962, 0.08806061, 0.1224443, 0.1791072, 0.2738391, 0.4316246, 0.6945374", \
            "0.04314818, 0.08078437, 0.1056956, 0.1401205, 0.1968289, 0.2915957, 0.449409, 0.7123391", \
            "0.05584652, 0.1098825, 0.1407625, 0.1753637, 0.2320794, 0.3268705, 0.4847069, 0.7476562", \
            "0.0727212, 0.1519496, 0.19765, 0.2440233, 0.3032081, 0.3979112, 0.555714, 0.8186461", \
            "0.09370825, 0.2093398, 0.2779014, 0.3477069, 0.4337224, 0.5409265, 0.6984512, 0.9611943", \
            "0.1174644, 0.2837304, 0.3854364, 0.4906612, 0.6210822, 0.7826805, 0.9815376, 1.246948", \
            "0.1404329, 0.3754831, 0.5233623, 0.6791006, 0.8753878, 1.121103, 1.423057, 1.792972" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.009898349, 0.04311558, 0.07635778, 0.1226583, 0.1992335, 0.3274531, 0.5411523, 0.8973173", \
            "0.01782659, 0.04379918, 0.07637207, 0.1226674, 0.1992392, 0.3274549, 0.5411496, 0.897314", \
            "0.02561559, 0.04921001, 0.07771985, 0.1226681, 0.1992512, 0.3274635, 0.5411586, 0.8973098", \
            "0.03887691, 0.06740861, 0.08911916, 0.1273523, 0.1994174, 0.3274825, 0.5411636, 0.8973272", \
            "0.06011302, 0.1020738, 0.1263088, 0.1551343, 0.2138241, 0.3296179, 0.5411812, 0.8973293", \
            "0.09431121, 0.1582294, 0.1940421, 0.2309121, 0.278705, 0.3686501, 0.5520273, 0.8973358", \
            "0.1503056, 0.2476325, 0.302692, 0.3580033, 0.4263039, 0.5134924, 0.6503391, 0.9374757", \
            "0.244509, 0.390436, 0.4750069, 0.5604539, 0.6647703, 0.7932657, 0.9535755, 1.17199" \
          );
        }
      }
      timing () {
        related_pin : B1;
        timing_sense : negative_unate;
        when : "(A1 * !A2)";
        cell_rise (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.04467777, 0.1119857, 0.1770212, 0.2669326, 0.4151658, 0.6630144, 1.075839, 1.763702", \
            "0.05771788, 0.1248015, 0.1901246, 0.2803152, 0.4288012, 0.6768459, 1.089803, 1.777754", \
            "0.07140902, 0.1385889, 0.2038499, 0.2941052, 0.4427048, 0.6908698, 1.103932, 1.791955", \
            "0.09049454, 0.1671196, 0.2319792, 0.3220687, 0.4706651, 0.7189147, 1.132085, 1.820211", \
            "0.1160097, 0.2198912, 0.2901645, 0.3796498, 0.5278019, 0.7758473, 1.188983, 1.877156", \
            "0.149835, 0.2915787, 0.3890461, 0.4957732, 0.6446013, 0.8916319, 1.304104, 1.991933", \
            "0.1938846, 0.3840099, 0.5189219, 0.6683306, 0.8649331, 1.126752, 1.537177, 2.22335", \
            "0.2506936, 0.503358, 0.685424, 0.8912116, 1.166617, 1.531553, 2.00783, 2.692043" \
          );
        }
        rise_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03785938, 0.1282679, 0.2181945, 0.3432985, 0.5500732, 0.8961674, 1.472858, 2.433873", \
            "0.03917406, 0.1282737, 0.2181965, 0.3432984, 0.5500734, 0.8961663, 1.472857, 2.433875", \
            "0.04678033, 0.1281956, 0.2182072, 0.3433001, 0.5500762, 0.8961715, 1.47286, 2.433873", \
            "0.06277907, 0.1357021, 0.2189228, 0.3433297, 0.5500893, 0.8961767, 1.472865, 2.43388", \
            "0.0863343, 0.1675573, 0.2377709, 0.3490566, 0.5501125, 0.8961885, 1.472873, 2.433879", \
            "0.1225089, 0.2324198, 0.3063054, 0.398977, 0.5730476, 0.8978685, 1.472862, 2.433883", \
            "0.1793149, 0.3291132, 0.4296898, 0.5399989, 0.6927773, 0.9679977, 1.488035, 2.433878", \
            "0.2733088, 0.4745437, 0.6126086, 0.765196, 0.9661548, 1.236791, 1.671429, 2.500054" \
          );
        }
        cell_fall (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02026241, 0.04597116, 0.07074363, 0.1050732, 0.1617482, 0.2565751, 0.4145637, 0.6778164", \
            "0.03441269, 0.06338913, 0.08832312, 0.1227626, 0.1795194, 0.2744025, 0.4324286, 0.6957044", \
            "0.04371018, 0.08101165, 0.1059603, 0.1404435, 0.1972433, 0.2921602, 0.4502135, 0.7135065", \
            "0.05684854, 0.1103043, 0.1410687, 0.1756952, 0.2325013, 0.3274392, 0.4855137, 0.7488233", \
            "0.07445984, 0.1526845, 0.1981908, 0.2444716, 0.3036399, 0.3984796, 0.5565221, 0.8198128", \
            "0.09654552, 0.2106793, 0.2789421, 0.3485494, 0.43441, 0.5415098, 0.6992561, 0.9623643", \
            "0.1226229, 0.2864006, 0.387538, 0.4923811, 0.6224923, 0.7838376, 0.9825229, 1.248116", \
            "0.1519985, 0.3811419, 0.5278346, 0.6828021, 0.8784283, 1.123607, 1.42512, 1.794698" \
          );
        }
        fall_transition (delay_template_8x8) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.01258152, 0.04889901, 0.08228101, 0.1285134, 0.2050265, 0.3331994, 0.5468642, 0.9030033", \
            "0.02200152, 0.0495467, 0.08228788, 0.1285194, 0.2050324, 0.3332067, 0.5468621, 0.9030024", \
            "0.03312977, 0.05487556, 0.08364029, 0.1285412, 0.2050394, 0.3332107, 0.5468694, 0.9029991", \
            "0.05118566, 0.07329405, 0.09502249, 0.133219, 0.2052055, 0.3332179, 0.5468765, 0.9030091", \
            "0.07953372, 0.1108784, 0.132696, 0.1608071, 0.2195669, 0.3353621, 0.5469001, 0.9030297", \
            "0.1240289, 0.1714475, 0.2034977, 0.2380739, 0.2843898, 0.3743898, 0.5577072, 0.9030225", \
            "0.1952629, 0.2678707, 0.3170947, 0.3687705, 0.434365, 0.5195353, 0.6559872, 0.9431554", \
            "0.3114017, 0.4212286, 0.4969786, 0.5769483, 0.6769924, 0.8022838, 0.9602593, 1.177609" \
          );
        }
      }
    }
  }
}
