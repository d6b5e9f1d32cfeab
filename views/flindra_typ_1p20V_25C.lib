/*
 flindra_typ_1p20V_25C: Flindra cells at corner tt (mos_tt, 1.2 V, 25 C).
 Written by flindra/liberty.py from the records of flindra/charz.py (ngspice on the
 Magic-extracted netlists); do not edit: `make views` regenerates it.
*/
library (flindra_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (flindra_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : flindra_typ_1p20V_25C;
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7_fl_clk) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7_fl_clk) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4_fl_clk) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.19488, 0.4593, 0.9");
  }
  lu_table_template (CONSTRAINT_4x4_fl_clk) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.19488, 0.4593, 0.9");
    index_2 ("0.0186, 0.19488, 0.4593, 0.9");
  }
  cell (fl_tap) {
    /* physical-only well-tap cell: no signal pins, no arcs; the kit's Liberty holds no tap cell, so */
    /* it is written as the kit writes its fill cells (sg13g2_fill_1: dont_touch, dont_use, */
    /* cell_leakage_power 0), without is_filler_cell (a tap must not be removed as filler). */
    /* Leakage 0: no MOS device; its only junction is the NWell-substrate diode every cell's NWell */
    /* has, which the kit's fill cells (with NWell) also write as 0. */
    area : 16.3296;
    cell_leakage_power : 0;
    cell_footprint : "tap";
    dont_touch : true;
    dont_use : true;
  }
  cell (fl_schm_inv_x1) {
    /* arc A -> Y negative_unate: delays from A 50 % to Y 50 % */
    /* Schmitt inverter: the arc's input thresholds are 50 % of VDD (the library's */
    /* input_threshold_pct), while the cell switches at its own VTH (A rising) and */
    /* VTL (A falling); the delays hold the time A takes from 50 % to VTH or VTL. */
    /* characterised by flindra/charz.py: ngspice, steps of at most 50 ps, reltol 0.0001, trtol 0.005; input ramps 0-100 % in transition/0.6 */
    area : 16.3296;
    cell_leakage_power : 118.065;
    leakage_power () {
      value : 110.09;
      when : "A&!Y";
    }
    leakage_power () {
      value : 126.04;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A)";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085122, 0.217441, 0.309248, 0.461141, 0.71556, 1.13968, 1.8466", \
            "0.119486, 0.256555, 0.349237, 0.501773, 0.756633, 1.18104, 1.88816", \
            "0.162046, 0.301233, 0.394517, 0.547572, 0.802836, 1.22752, 1.93484", \
            "0.245548, 0.393292, 0.48763, 0.64164, 0.897683, 1.32295, 2.03066", \
            "0.393649, 0.576596, 0.673714, 0.82995, 1.08777, 1.51436, 2.22301", \
            "0.657343, 0.91856, 1.03675, 1.20097, 1.46427, 1.89468, 2.60594", \
            "1.11749, 1.50786, 1.68148, 1.90671, 2.20113, 2.64545, 3.36572" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0512474, 0.213033, 0.325862, 0.512556, 0.825193, 1.34638, 2.2149", \
            "0.051534, 0.213222, 0.326026, 0.512687, 0.825268, 1.34645, 2.21493", \
            "0.0527463, 0.213239, 0.326041, 0.512697, 0.825364, 1.34637, 2.21485", \
            "0.0650678, 0.213339, 0.32613, 0.512786, 0.825358, 1.34652, 2.21499", \
            "0.0824521, 0.220683, 0.326515, 0.51277, 0.825439, 1.34644, 2.21491", \
            "0.102005, 0.266359, 0.35596, 0.520643, 0.825484, 1.34652, 2.21501", \
            "0.126058, 0.341853, 0.450448, 0.600904, 0.861705, 1.3482, 2.21488" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0876341, 0.210349, 0.296814, 0.440189, 0.680581, 1.08149, 1.74987", \
            "0.122485, 0.252389, 0.339934, 0.484053, 0.724926, 1.12613, 1.79466", \
            "0.166647, 0.298547, 0.386801, 0.531515, 0.772829, 1.17433, 1.84306", \
            "0.254926, 0.392602, 0.48198, 0.627751, 0.869936, 1.27207, 1.94123", \
            "0.411423, 0.579891, 0.671871, 0.819882, 1.06392, 1.46747, 2.13763", \
            "0.686125, 0.933044, 1.04365, 1.19877, 1.44816, 1.85556, 2.52841", \
            "1.16699, 1.5454, 1.71092, 1.92404, 2.20142, 2.6221, 3.30386" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0444188, 0.189974, 0.291875, 0.460546, 0.743079, 1.21402, 1.99899", \
            "0.0449437, 0.190346, 0.292185, 0.460788, 0.743248, 1.21413, 1.99905", \
            "0.0451826, 0.190451, 0.292289, 0.460883, 0.743329, 1.2142, 1.99909", \
            "0.0541649, 0.190592, 0.292391, 0.460978, 0.743409, 1.21426, 1.99914", \
            "0.0716487, 0.195835, 0.292507, 0.461056, 0.743479, 1.21434, 1.9992", \
            "0.0928967, 0.238917, 0.318304, 0.467103, 0.743551, 1.21437, 1.99925", \
            "0.119239, 0.316293, 0.412498, 0.543637, 0.775654, 1.21541, 1.99929" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207748, 0.0257007, 0.0291884, 0.0349845, 0.0447116, 0.0609329, 0.0879972", \
            "0.0206745, 0.0266734, 0.0303291, 0.0362457, 0.0460543, 0.0623309, 0.0894336", \
            "0.0226311, 0.029236, 0.0330236, 0.0390465, 0.0489331, 0.0652637, 0.0924011", \
            "0.026903, 0.034961, 0.0390152, 0.04526, 0.0553195, 0.0717712, 0.0989915", \
            "0.0350533, 0.0460682, 0.0508674, 0.0576944, 0.0681918, 0.0849568, 0.112387", \
            "0.0495815, 0.0653951, 0.0723427, 0.081117, 0.0930449, 0.110787, 0.138869", \
            "0.0733765, 0.0977909, 0.108366, 0.12178, 0.138505, 0.159816, 0.190228" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00539033, 0.00964288, 0.0129682, 0.0185552, 0.0279765, 0.0437269, 0.0700117", \
            "0.00476567, 0.0106041, 0.0141361, 0.0198639, 0.029378, 0.0451881, 0.0715112", \
            "0.0065387, 0.0129147, 0.0165964, 0.022443, 0.0320424, 0.047909, 0.0742683", \
            "0.0104258, 0.0179291, 0.0218794, 0.0279611, 0.037744, 0.0537397, 0.0801846", \
            "0.0174805, 0.0276092, 0.0322467, 0.0388916, 0.0491148, 0.0654303, 0.0920931", \
            "0.0293971, 0.0442944, 0.050914, 0.0593835, 0.07098, 0.0882538, 0.115563", \
            "0.0486756, 0.0717347, 0.0817613, 0.0945557, 0.110662, 0.131361, 0.160935" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00598046;
      rise_capacitance : 0.00609027;
      fall_capacitance : 0.00587065;
    }
  }
  cell (fl_tspc_div2_x1) {
    /* fl_tspc_div2_x1: TSPC divide-by-2, QB fed back to D inside: Q toggles on every rising CLK edge (ff next_state IQN). DYNAMIC: its nodes hold a state for about half a CLK period only; it needs CLK running within its frequency range. */
    /* Frequency range at this corner: divides at 10 kHz, not shown at 3 kHz (the run there did not divide or did not finish; its run folder says which) (flindra.divider.run at 1 MHz, 300 kHz, 100 kHz, 30 kHz, 10 kHz, 3 kHz, 1 kHz in turn, down to the first that fails; node shunts 1e+15 ohm), up to fmax 7.229 GHz (flindra.divider.fmax: 30 ps CLK edge 0-100 %, Q load 6.2 fF). */
    /* CLK transition: divides at every table load up to 1.503 ns, not at 1.553 ns (bisection from the template top to the kit's 2.5074 ns, 5 steps, CLK 50 % duty, 20 ns period). Templates TIMING_DELAY_7x7_fl_clk, POWER_7x7_fl_clk, mpw_CONSTRAINT_4x4_fl_clk: the kit's indices scaled to end at 0.9 ns (spec views.liberty.seq), CLK max_transition. */
    /* CLK->Q: delay CLK 50 % -> Q 50 %, transition Q 20-80 %, extracted netlist; the mean of 2 rises and 2 falls after 3 periods, CLK 20 ns period 50 % duty. */
    /* internal_power (related CLK, on Q): rise_power = energy from VDD over the CLK period in which Q rises (start of the rising CLK ramp to the start of the next: rising edge, Q's edge, falling edge) minus C_load x VDD^2; fall_power = the same over a period in which Q falls. The static power over the 20 ns period is in both (for scale: the stopped-clock CLK-low figure below x 20 ns = 0.0018 pJ). CLK has no internal_power: each period's energy is in one of the two. */
    /* min_pulse_width: least 50 %-to-50 % CLK pulse at which it still divides (bisection, 11 steps, from one ramp (the narrowest full-rail pulse) to one ramp + 1 ns; Q load 0.0062 pF); the greatest of three runs: every pulse that narrow (the other phase 0.5 ns or two ramps), and a lone narrow pulse (other periods 50 %) meeting Q low, Q high. min_period 0.1383 ns = the greater of 1/fmax (0.1383 ns) and the high + low pulse at 0.0186 ns (0.1138 ns). */
    /* CLK capacitance: flindra.kitref.clk_cap_run (edge), the divider running at 1 GHz, 30 ps edges: rise = charge into CLK from the rising to the falling edge / VDD, fall = charge back from the falling to the next rising edge / VDD, capacitance = their mean. */
    /* leakage: static power with CLK stopped, 2 ms after the last edge (flindra.kitref.leakage_cases). The TSPC holds NO state with CLK stopped (Q set 0 / 1 before the hold: CLK low held / lost, CLK high held / lost), so no `when` names Q: each value is the greatest over the two, where the nodes settled; cell_leakage_power = the greater (CLK high: the clock may stop at either level). Clocked within its frequency range the nodes stay near their rails and the static power is not this figure. */
    area : 32.6592;
    cell_leakage_power : 1.26302e+07;
    leakage_power () {
      value : 87582;
      when : "!CLK";
    }
    leakage_power () {
      value : 1.26302e+07;
      when : "CLK";
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "IQN";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0895549, 0.188771, 0.251564, 0.354907, 0.527702, 0.815524, 1.29509", \
            "0.101803, 0.201316, 0.264158, 0.367528, 0.540346, 0.828184, 1.30776", \
            "0.113041, 0.212613, 0.275483, 0.378884, 0.551726, 0.839579, 1.31916", \
            "0.134179, 0.233742, 0.296641, 0.400093, 0.572969, 0.860842, 1.34045", \
            "0.167475, 0.269083, 0.331949, 0.435427, 0.608307, 0.896217, 1.37584", \
            "0.208157, 0.315256, 0.378669, 0.48227, 0.655164, 0.943096, 1.42272", \
            "0.242302, 0.362161, 0.425383, 0.529039, 0.70256, 0.99063, 1.47015" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0305856, 0.152366, 0.241712, 0.390667, 0.640364, 1.05718, 1.75116", \
            "0.0309493, 0.152496, 0.241805, 0.390763, 0.640508, 1.05721, 1.75125", \
            "0.0311447, 0.152606, 0.241858, 0.390795, 0.640535, 1.05725, 1.75128", \
            "0.0316558, 0.152745, 0.241917, 0.390757, 0.640459, 1.05731, 1.75125", \
            "0.0364942, 0.153507, 0.242083, 0.390586, 0.640748, 1.05733, 1.75114", \
            "0.0461975, 0.156521, 0.243937, 0.391849, 0.641099, 1.05706, 1.75126", \
            "0.06293, 0.162535, 0.246754, 0.393469, 0.642658, 1.05823, 1.75145" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.107972, 0.178064, 0.221934, 0.293895, 0.414116, 0.614296, 0.947792", \
            "0.118385, 0.188406, 0.232255, 0.304203, 0.424431, 0.624615, 0.95811", \
            "0.128643, 0.19864, 0.242469, 0.314422, 0.434643, 0.634824, 0.968314", \
            "0.146081, 0.216082, 0.259905, 0.331846, 0.452063, 0.652247, 0.985739", \
            "0.17012, 0.240171, 0.284054, 0.356024, 0.476264, 0.676468, 1.00998", \
            "0.202513, 0.272762, 0.316508, 0.388243, 0.508589, 0.708854, 1.04239", \
            "0.242937, 0.314069, 0.357949, 0.429832, 0.54988, 0.749753, 1.08347" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0203081, 0.101287, 0.159216, 0.255935, 0.418977, 0.691006, 1.14434", \
            "0.0203201, 0.101263, 0.159182, 0.255974, 0.419001, 0.690944, 1.1444", \
            "0.0203901, 0.101284, 0.159155, 0.25594, 0.418962, 0.691013, 1.14431", \
            "0.0204209, 0.101254, 0.159159, 0.255944, 0.41896, 0.690993, 1.14437", \
            "0.0205062, 0.10137, 0.159364, 0.256097, 0.419089, 0.691122, 1.14444", \
            "0.020868, 0.101257, 0.158953, 0.255901, 0.419111, 0.691367, 1.1447", \
            "0.0221436, 0.101758, 0.159352, 0.255817, 0.418606, 0.690887, 1.14454" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0174292, 0.017798, 0.0178472, 0.0178672, 0.0178608, 0.0178962, 0.0179166", \
            "0.0172786, 0.0176309, 0.0176858, 0.0177105, 0.0177072, 0.0177444, 0.0177654", \
            "0.0171242, 0.0174533, 0.0175136, 0.0175441, 0.0175458, 0.0175854, 0.0176082", \
            "0.0168827, 0.0171708, 0.0172382, 0.0172785, 0.0172884, 0.0173334, 0.0173598", \
            "0.0166415, 0.016856, 0.0169252, 0.0169747, 0.0169944, 0.0170472, 0.0170796", \
            "0.0164804, 0.0165778, 0.0166376, 0.0166892, 0.0167166, 0.016779, 0.0168198", \
            "0.0170448, 0.0169426, 0.016973, 0.0170083, 0.0170316, 0.0170958, 0.0171432" \
          );
        }
        fall_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022976, 0.0233377, 0.0233863, 0.023422, 0.0234469, 0.0234633, 0.0234737", \
            "0.0225012, 0.0228479, 0.0228938, 0.0229282, 0.0229526, 0.0229689, 0.0229793", \
            "0.0221947, 0.0225359, 0.0225796, 0.0226127, 0.0226366, 0.0226528, 0.0226633", \
            "0.0218914, 0.022228, 0.0222688, 0.0222999, 0.0223229, 0.0223388, 0.0223495", \
            "0.0216118, 0.02192, 0.021958, 0.0219866, 0.0220085, 0.0220244, 0.0220355", \
            "0.0214031, 0.021716, 0.0217571, 0.0217871, 0.0218096, 0.0218264, 0.0218387", \
            "0.0221876, 0.0224749, 0.0225222, 0.0225568, 0.0225821, 0.0226012, 0.0226158" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 0.9;
      capacitance : 0.00646334;
      rise_capacitance : 0.0064631;
      fall_capacitance : 0.00646357;
      min_period : 0.138325;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.0617617, 0.3248, 0.7655, 1.5");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.0519961, 0.3248, 0.7655, 1.5");
        }
      }
    }
  }
  cell (fl_div23_x1) {
    /* fl_div23_x1: 2/3 prescaler of two TSPC flip-flops, state IQ1 (S1), IQ2 (S2), Q = !S2; at each rising CLK edge S1 <= !(S1 | (!S2 & MC)), S2 <= !S1. MC low divides by 2, high by 3; MC is sampled by the rising CLK edge on which Q falls. DYNAMIC: it needs CLK running within its frequency range. */
    /* Frequency range at this corner (flindra.prescaler.run at 10 MHz, 3 MHz, 1 MHz, 300 kHz, 100 kHz, 30 kHz, 10 kHz, 3 kHz, 1 kHz in turn, down to the first that fails, lab 4's node shunt, 96 measured periods; flindra.prescaler.fmax, the lab-4 bench): divides by 2 at 100 kHz, not shown at 30 kHz, up to fmax 6.251 GHz; divides by 3 at 1 MHz, not shown at 300 kHz, up to fmax 5.441 GHz. */
    /* CLK transition (charz_seq.transition_search, all table loads, 20 ns period): MC low divides up to 1.402 ns, not at 1.453 ns; MC high up to 1.503 ns, not at 1.553 ns. Templates TIMING_DELAY_7x7_fl_clk, POWER_7x7_fl_clk, mpw_CONSTRAINT_4x4_fl_clk, CONSTRAINT_4x4_fl_clk: the kit's indices scaled to end at 0.9 ns (spec views.liberty.seq), CLK and MC max_transition. */
    /* CLK->Q: delay CLK 50 % -> Q 50 %, transition Q 20-80 %, on copies of the extracted netlist with MC tied low (Q toggles each edge) and tied high (divides by 3); each entry the greater of the two; the mean of the repeated edges after 3 periods, CLK 20 ns period 50 % duty. */
    /* internal_power (related CLK, on Q): from the MC-low runs: rise_power = VDD energy over the CLK period in which Q rises less C_load x VDD^2, fall_power = over a period in which Q falls (flindra/charz_seq.py). Dividing by 3, one period in three has no Q edge: its energy, 0.03682 pJ at CLK 0.0186 ns and Q load 0.001 pF, is in no entry here. */
    /* min_pulse_width: charz_seq's search (the greatest of its three runs) in both moduli, the greater written. min_period 0.1838 ns = the greatest of 1/fmax by 2 (0.16 ns), by 3 (0.1838 ns) and the high + low pulse at 0.0186 ns (0.1245 ns). */
    /* MC setup_rising / hold_rising: index_1 MC transition, index_2 CLK transition; the least time from MC's 50 % crossing to the sampling CLK edge's (setup), or from the edge to MC's (hold), at which that edge takes the new (setup) or still the old (hold) MC level, read from Q's next periods against the model; bisection of 12 steps over +-1 ns, CLK 5 ns period, Q load 0.0062 pF (flindra/charz_div23.py). rise_constraint: MC rising. */
    /* MC capacitance: the charge MC's source delivers over its ramp / VDD (rise), takes back over its fall (fall), MC 0.0186 ns crossing 1 ns before the sampling edge, CLK low. CLK capacitance: flindra.kitref.clk_cap_run (edge) at 1 GHz with MC tied low and high, the greater of each. */
    /* leakage: static power with CLK stopped (flindra.kitref.leakage_cases, MC tied low: stopped after 2 clock counts one apart, MC tied high: after 3, so that each state of its cycle is held once; the state held or lost: CLK low MC 0 Q 0 held, MC 0 Q 1 lost, MC 1 Q 1 lost, MC 1 Q 0 held, MC 1 Q 0 held; CLK high MC 0 Q 1 held, MC 0 Q 0 lost, MC 1 Q 0 lost, MC 1 Q 0 lost, MC 1 Q 1 lost), so no `when` names Q or MC: each value is the greatest of its cases, cell_leakage_power the greater of the two. */
    area : 65.3184;
    cell_leakage_power : 4.10442e+07;
    leakage_power () {
      value : 54200.9;
      when : "!CLK";
    }
    leakage_power () {
      value : 4.10442e+07;
      when : "CLK";
    }
    ff (IQ1, IQN1) {
      clocked_on : "CLK";
      next_state : "!(IQ1 | (Q & MC))";
    }
    ff (IQ2, IQN2) {
      clocked_on : "CLK";
      next_state : "IQN1";
    }
    pin (Q) {
      direction : "output";
      function : "IQN2";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0750168, 0.157709, 0.20804, 0.290749, 0.429104, 0.659608, 1.04375", \
            "0.0869297, 0.169944, 0.220304, 0.303026, 0.441399, 0.671914, 1.05606", \
            "0.098306, 0.181471, 0.231853, 0.314597, 0.452969, 0.683498, 1.06763", \
            "0.119395, 0.202831, 0.253234, 0.336027, 0.474391, 0.70494, 1.08906", \
            "0.149741, 0.236502, 0.286926, 0.369663, 0.508072, 0.738615, 1.12277", \
            "0.185101, 0.279346, 0.330249, 0.41352, 0.551859, 0.782335, 1.16645", \
            "0.211145, 0.32354, 0.374686, 0.457583, 0.596321, 0.82733, 1.21125" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0236984, 0.123274, 0.193959, 0.312961, 0.513555, 0.848005, 1.40503", \
            "0.0239884, 0.123448, 0.194021, 0.313045, 0.513432, 0.848074, 1.4051", \
            "0.0241761, 0.123539, 0.194101, 0.313035, 0.513527, 0.848089, 1.40512", \
            "0.0252536, 0.123747, 0.194156, 0.313066, 0.513632, 0.848118, 1.40513", \
            "0.0301346, 0.124721, 0.194361, 0.313119, 0.513603, 0.848107, 1.40513", \
            "0.0398736, 0.128373, 0.196751, 0.314497, 0.514222, 0.848048, 1.40505", \
            "0.0568888, 0.137072, 0.200663, 0.316251, 0.515757, 0.849397, 1.40564" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111498, 0.249416, 0.341185, 0.492669, 0.745933, 1.16777, 1.87061", \
            "0.122188, 0.259894, 0.351703, 0.50317, 0.756434, 1.17827, 1.88111", \
            "0.13253, 0.270169, 0.36197, 0.513425, 0.766675, 1.18851, 1.89136", \
            "0.14983, 0.287471, 0.379209, 0.530637, 0.783884, 1.20573, 1.90859", \
            "0.173383, 0.311153, 0.402904, 0.554341, 0.807591, 1.22944, 1.93231", \
            "0.203745, 0.341495, 0.433329, 0.584853, 0.838144, 1.26002, 1.96289", \
            "0.237656, 0.375833, 0.467648, 0.61914, 0.87255, 1.29451, 1.99743" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0303194, 0.205784, 0.331103, 0.538566, 0.886076, 1.46537, 2.4307", \
            "0.0303027, 0.20585, 0.331074, 0.538572, 0.886107, 1.46531, 2.43068", \
            "0.0303481, 0.205825, 0.331103, 0.538585, 0.886095, 1.46535, 2.43069", \
            "0.0304147, 0.205878, 0.331027, 0.538598, 0.886144, 1.46524, 2.43067", \
            "0.0305393, 0.206022, 0.331108, 0.53862, 0.886171, 1.46535, 2.43069", \
            "0.0309597, 0.205991, 0.331283, 0.538785, 0.886373, 1.46543, 2.43086", \
            "0.0322765, 0.205962, 0.331157, 0.538706, 0.886383, 1.46572, 2.43114" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0377758, 0.0380244, 0.0380428, 0.038046, 0.0380124, 0.0380298, 0.0380568", \
            "0.0374389, 0.0376891, 0.037711, 0.0377172, 0.0376866, 0.0377016, 0.0377292", \
            "0.0371053, 0.0373565, 0.0373832, 0.037392, 0.0373644, 0.0373806, 0.0374088", \
            "0.036568, 0.0368139, 0.0368483, 0.0368628, 0.0368388, 0.0368586, 0.0368886", \
            "0.036023, 0.036236, 0.0362779, 0.0363006, 0.036282, 0.0363048, 0.0363372", \
            "0.035608, 0.0357477, 0.0357931, 0.035823, 0.0358128, 0.0358392, 0.0358746", \
            "0.0365811, 0.0365681, 0.0366052, 0.0366366, 0.0366324, 0.0366612, 0.0367014" \
          );
        }
        fall_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0425908, 0.0429939, 0.0430497, 0.0430921, 0.0431222, 0.0431423, 0.0431552", \
            "0.0417275, 0.0421117, 0.042164, 0.0422047, 0.0422345, 0.0422548, 0.042268", \
            "0.0411907, 0.0415669, 0.0416164, 0.0416557, 0.0416849, 0.0417053, 0.0417188", \
            "0.0406712, 0.0410413, 0.0410873, 0.0411238, 0.0411521, 0.0411725, 0.0411865", \
            "0.0399514, 0.0403128, 0.0403573, 0.040392, 0.0404195, 0.0404404, 0.0404555", \
            "0.0393115, 0.0396675, 0.0397159, 0.0397522, 0.0397804, 0.0398027, 0.0398197", \
            "0.0402375, 0.040581, 0.0406376, 0.0406803, 0.040712, 0.0407364, 0.040756" \
          );
        }
      }
    }
    pin (MC) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00258578;
      rise_capacitance : 0.00263852;
      fall_capacitance : 0.00253303;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          index_2 ("0.0186, 0.19488, 0.4593, 0.9");
          values ( \
            "0.0830078, 0.0283203, 0.00634766, -0.012207", \
            "0.140625, 0.0917969, 0.0644531, 0.0439453", \
            "0.227539, 0.175781, 0.138184, 0.111816", \
            "0.340332, 0.277832, 0.232422, 0.194824" \
          );
        }
        fall_constraint (CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          index_2 ("0.0186, 0.19488, 0.4593, 0.9");
          values ( \
            "0.0507812, 0.0888672, 0.09375, 0.0678711", \
            "0.0869141, 0.123047, 0.129883, 0.104004", \
            "0.0961914, 0.133789, 0.143066, 0.121094", \
            "0.0913086, 0.135742, 0.143066, 0.124023" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          index_2 ("0.0186, 0.19488, 0.4593, 0.9");
          values ( \
            "-0.0820313, -0.027832, -0.00488281, 0.0141602", \
            "-0.139648, -0.0908203, -0.0629883, -0.0419922", \
            "-0.227051, -0.174805, -0.136719, -0.109375", \
            "-0.339355, -0.276855, -0.230957, -0.192383" \
          );
        }
        fall_constraint (CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          index_2 ("0.0186, 0.19488, 0.4593, 0.9");
          values ( \
            "-0.050293, -0.0883789, -0.0932617, -0.0668945", \
            "-0.0859375, -0.122559, -0.129395, -0.103027", \
            "-0.0957031, -0.133301, -0.142578, -0.120117", \
            "-0.0908203, -0.135254, -0.142578, -0.123047" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 0.9;
      capacitance : 0.0133968;
      rise_capacitance : 0.013396;
      fall_capacitance : 0.0133977;
      min_period : 0.183795;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.0554141, 0.3248, 0.7655, 1.5");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.0690859, 0.3248, 0.7655, 1.5");
        }
      }
    }
  }
}
