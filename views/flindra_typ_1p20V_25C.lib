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
    /* characterised by flindra/charz.py: ngspice, 1 ps steps, reltol 0.0001; input ramps 0-100 % in transition/0.6 */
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
            "0.0851149, 0.217431, 0.309233, 0.461126, 0.715541, 1.13965, 1.84656", \
            "0.119487, 0.256548, 0.349227, 0.501764, 0.756622, 1.18102, 1.88813", \
            "0.162056, 0.301234, 0.394516, 0.547571, 0.802827, 1.2275, 1.9348", \
            "0.245578, 0.393296, 0.487628, 0.641638, 0.897679, 1.32294, 2.03063", \
            "0.393737, 0.576611, 0.673722, 0.829956, 1.08776, 1.51435, 2.22298", \
            "0.657516, 0.91859, 1.03677, 1.20099, 1.46427, 1.89467, 2.60591", \
            "1.11785, 1.50792, 1.68153, 1.90674, 2.20113, 2.64544, 3.36569" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0512335, 0.212967, 0.325796, 0.512465, 0.82508, 1.34614, 2.2146", \
            "0.0515175, 0.213156, 0.325961, 0.512601, 0.825185, 1.34622, 2.21465", \
            "0.0527017, 0.213214, 0.326013, 0.512648, 0.825226, 1.34625, 2.21467", \
            "0.0650265, 0.213271, 0.326064, 0.512694, 0.825267, 1.34628, 2.2147", \
            "0.0823645, 0.220598, 0.326448, 0.512737, 0.825306, 1.34632, 2.21473", \
            "0.101884, 0.266311, 0.35587, 0.520606, 0.825341, 1.34635, 2.21476", \
            "0.125893, 0.341716, 0.450329, 0.600837, 0.86159, 1.34802, 2.21479" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0876252, 0.210338, 0.296806, 0.440183, 0.680575, 1.08149, 1.74987", \
            "0.122491, 0.252388, 0.339934, 0.484055, 0.724929, 1.12613, 1.79467", \
            "0.166677, 0.298554, 0.386809, 0.531525, 0.77284, 1.17434, 1.84307", \
            "0.255002, 0.392621, 0.481998, 0.627769, 0.869953, 1.27209, 1.94124", \
            "0.411575, 0.579918, 0.671895, 0.819905, 1.06394, 1.46749, 2.13765", \
            "0.686377, 0.933092, 1.04368, 1.1988, 1.44819, 1.85558, 2.52843", \
            "1.16749, 1.5455, 1.711, 1.92409, 2.20145, 2.62213, 3.30389" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0443863, 0.189937, 0.291846, 0.460525, 0.743059, 1.21401, 1.99895", \
            "0.0449074, 0.190312, 0.292156, 0.46076, 0.743222, 1.21411, 1.99901", \
            "0.0451375, 0.190434, 0.292264, 0.460853, 0.743298, 1.21417, 1.99905", \
            "0.0540846, 0.190552, 0.29237, 0.460947, 0.743377, 1.21423, 1.9991", \
            "0.0715325, 0.195785, 0.292478, 0.461031, 0.743453, 1.2143, 1.99915", \
            "0.0926932, 0.238833, 0.318246, 0.467072, 0.743519, 1.21436, 1.9992", \
            "0.119002, 0.316153, 0.412419, 0.543576, 0.775605, 1.21537, 1.99925" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0207724, 0.0256981, 0.0291857, 0.0349821, 0.0447092, 0.0609389, 0.0880008", \
            "0.0206732, 0.0266711, 0.0303267, 0.0362433, 0.0460519, 0.0623369, 0.0894384", \
            "0.0226323, 0.0292345, 0.0330217, 0.0390441, 0.0489319, 0.0652697, 0.0924059", \
            "0.0269068, 0.0349605, 0.039014, 0.0452588, 0.0553183, 0.0717784, 0.0989963", \
            "0.0350646, 0.04607, 0.0508679, 0.0576944, 0.0681918, 0.084964, 0.112393", \
            "0.0495973, 0.0653949, 0.0723415, 0.0811146, 0.0930413, 0.11079, 0.13887", \
            "0.0734128, 0.0977981, 0.108371, 0.121782, 0.138507, 0.159824, 0.190234" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00539193, 0.00964431, 0.0129699, 0.018557, 0.0279784, 0.0437288, 0.0700134", \
            "0.00476615, 0.010603, 0.0141355, 0.0198635, 0.029378, 0.0451881, 0.0715111", \
            "0.00654465, 0.0129152, 0.0165969, 0.0224436, 0.0320432, 0.0479098, 0.0742689", \
            "0.0104402, 0.017932, 0.0218818, 0.0279631, 0.0377459, 0.0537418, 0.0801863", \
            "0.0175016, 0.0276129, 0.0322491, 0.038893, 0.0491158, 0.0654312, 0.0920937", \
            "0.0294193, 0.0442939, 0.050913, 0.0593808, 0.0709759, 0.0882489, 0.115557", \
            "0.0487251, 0.0717464, 0.0817717, 0.0945627, 0.110667, 0.131365, 0.160937" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00597234;
      rise_capacitance : 0.00607873;
      fall_capacitance : 0.00586595;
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
