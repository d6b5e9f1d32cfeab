/*
 flindra_slow_1p08V_125C: Flindra cells at corner ss (mos_ss, 1.08 V, 125 C).
 Written by flindra/liberty.py from the records of flindra/charz.py (ngspice on the
 Magic-extracted netlists); do not edit: `make views` regenerates it.
*/
library (flindra_slow_1p08V_125C) {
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
  nom_voltage : 1.08;
  nom_temperature : 125;
  operating_conditions (flindra_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : flindra_slow_1p08V_125C;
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
    cell_leakage_power : 859.604;
    leakage_power () {
      value : 1072.79;
      when : "A&!Y";
    }
    leakage_power () {
      value : 646.418;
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
            "0.133243, 0.338477, 0.482288, 0.720404, 1.11936, 1.78447, 2.89315", \
            "0.164058, 0.376075, 0.520783, 0.759523, 1.15889, 1.82426, 2.93312", \
            "0.204681, 0.419085, 0.564397, 0.803618, 1.20334, 1.86896, 2.97799", \
            "0.292459, 0.511152, 0.657532, 0.897662, 1.29807, 1.96422, 3.07361", \
            "0.458698, 0.698876, 0.847392, 1.08937, 1.49128, 2.1585, 3.26864", \
            "0.750152, 1.06866, 1.22365, 1.47065, 1.87637, 2.54635, 3.65841", \
            "1.26877, 1.73834, 1.9466, 2.219, 2.63761, 3.3164, 4.43434" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0818259, 0.332341, 0.507031, 0.796075, 1.2803, 2.08711, 3.43186", \
            "0.0821889, 0.332629, 0.507303, 0.796273, 1.28044, 2.08733, 3.4319", \
            "0.0823244, 0.332692, 0.507379, 0.796406, 1.28043, 2.08742, 3.43203", \
            "0.0859361, 0.332745, 0.507424, 0.796509, 1.28054, 2.08744, 3.43212", \
            "0.110807, 0.332883, 0.507544, 0.796522, 1.28059, 2.08753, 3.43211", \
            "0.143514, 0.356406, 0.512616, 0.796616, 1.28074, 2.08746, 3.43211", \
            "0.180919, 0.452963, 0.588425, 0.828903, 1.28185, 2.08749, 3.43219" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.142339, 0.344612, 0.488554, 0.727357, 1.12781, 1.79568, 2.90912", \
            "0.171869, 0.385006, 0.530176, 0.769771, 1.17069, 1.8388, 2.95233", \
            "0.213601, 0.429854, 0.57584, 0.816056, 1.21741, 1.88579, 2.99948", \
            "0.304532, 0.524151, 0.67138, 0.91269, 1.31488, 1.98385, 3.09791", \
            "0.482337, 0.715494, 0.864728, 1.10796, 1.51178, 2.18198, 3.29689", \
            "0.794581, 1.09412, 1.24867, 1.49635, 1.9038, 2.57678, 3.69368", \
            "1.34371, 1.7955, 1.99538, 2.26153, 2.68025, 3.36128, 4.48378" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0761424, 0.316943, 0.485522, 0.764517, 1.23185, 2.01082, 3.30918", \
            "0.0768418, 0.317567, 0.486015, 0.764908, 1.23213, 2.011, 3.30929", \
            "0.0771313, 0.317744, 0.486198, 0.765071, 1.23225, 2.01112, 3.30935", \
            "0.0782038, 0.317919, 0.486343, 0.765219, 1.23237, 2.01121, 3.30943", \
            "0.0979455, 0.318093, 0.486526, 0.765341, 1.23252, 2.01132, 3.30954", \
            "0.131399, 0.334404, 0.488664, 0.765489, 1.23263, 2.01139, 3.30963", \
            "0.172704, 0.427111, 0.553611, 0.788217, 1.23273, 2.01153, 3.30965" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0172178, 0.0208538, 0.0235793, 0.0281272, 0.0357691, 0.04853, 0.0698168", \
            "0.0164756, 0.0208486, 0.0236607, 0.0282682, 0.0359505, 0.0487394, 0.0700489", \
            "0.0170472, 0.0217193, 0.0245927, 0.0292465, 0.0369613, 0.0497751, 0.071104", \
            "0.0189433, 0.0242306, 0.0272258, 0.0319775, 0.0397659, 0.0526293, 0.0739939", \
            "0.0228124, 0.0296693, 0.0329473, 0.0379276, 0.0458881, 0.0588746, 0.0803213", \
            "0.0299271, 0.0397908, 0.0439423, 0.0495985, 0.0580547, 0.0713847, 0.0930614", \
            "0.0424774, 0.0568581, 0.0631405, 0.0710017, 0.0811772, 0.0956769, 0.118118" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00488027, 0.00809464, 0.0107608, 0.0152509, 0.0228289, 0.0355017, 0.0566523", \
            "0.00372613, 0.00805135, 0.0108309, 0.015397, 0.0230255, 0.0357311, 0.0569036", \
            "0.00413663, 0.0088221, 0.0116794, 0.0163026, 0.0239702, 0.0367015, 0.0578902", \
            "0.00579878, 0.0109329, 0.01392, 0.0186513, 0.0263992, 0.039185, 0.0604092", \
            "0.00924721, 0.0154573, 0.0186836, 0.0236278, 0.0315471, 0.0444572, 0.0657655", \
            "0.0153231, 0.0239722, 0.0278831, 0.0333788, 0.0417256, 0.0549487, 0.0764737", \
            "0.0254583, 0.0383157, 0.0440466, 0.0513629, 0.0611246, 0.0753317, 0.0975193" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00564631;
      rise_capacitance : 0.00575729;
      fall_capacitance : 0.00553533;
    }
  }
  cell (fl_tspc_div2_x1) {
    /* fl_tspc_div2_x1: TSPC divide-by-2, QB fed back to D inside: Q toggles on every rising CLK edge (ff next_state IQN). DYNAMIC: its nodes hold a state for about half a CLK period only; it needs CLK running within its frequency range. */
    /* Frequency range at this corner: divides at 100 kHz, not shown at 30 kHz (the run there did not divide or did not finish; its run folder says which) (flindra.divider.run at 1 MHz, 300 kHz, 100 kHz, 30 kHz, 10 kHz, 3 kHz, 1 kHz in turn, down to the first that fails; node shunts 1e+15 ohm), up to fmax 4.362 GHz (flindra.divider.fmax: 30 ps CLK edge 0-100 %, Q load 6.2 fF). */
    /* CLK transition: divides at every table load up to 2.507 ns (the top of the search, 2.507 ns, divides) (bisection from the template top to the kit's 2.5074 ns, 5 steps, CLK 50 % duty, 20 ns period). Templates TIMING_DELAY_7x7_fl_clk, POWER_7x7_fl_clk, mpw_CONSTRAINT_4x4_fl_clk: the kit's indices scaled to end at 0.9 ns (spec views.liberty.seq), CLK max_transition. */
    /* CLK->Q: delay CLK 50 % -> Q 50 %, transition Q 20-80 %, extracted netlist; the mean of 2 rises and 2 falls after 3 periods, CLK 20 ns period 50 % duty. */
    /* internal_power (related CLK, on Q): rise_power = energy from VDD over the CLK period in which Q rises (start of the rising CLK ramp to the start of the next: rising edge, Q's edge, falling edge) minus C_load x VDD^2; fall_power = the same over a period in which Q falls. The static power over the 20 ns period is in both (for scale: the stopped-clock CLK-low figure below x 20 ns = 5.6e-05 pJ). CLK has no internal_power: each period's energy is in one of the two. */
    /* min_pulse_width: least 50 %-to-50 % CLK pulse at which it still divides (bisection, 11 steps, from one ramp (the narrowest full-rail pulse) to one ramp + 1 ns; Q load 0.0062 pF); the greatest of three runs: every pulse that narrow (the other phase 0.5 ns or two ramps), and a lone narrow pulse (other periods 50 %) meeting Q low, Q high. min_period 0.2292 ns = the greater of 1/fmax (0.2292 ns) and the high + low pulse at 0.0186 ns (0.1709 ns). */
    /* CLK capacitance: flindra.kitref.clk_cap_run (edge), the divider running at 1 GHz, 30 ps edges: rise = charge into CLK from the rising to the falling edge / VDD, fall = charge back from the falling to the next rising edge / VDD, capacitance = their mean. */
    /* leakage: static power with CLK stopped, 2 ms after the last edge (flindra.kitref.leakage_cases). The TSPC holds NO state with CLK stopped (Q set 0 / 1 before the hold: CLK low held / lost, CLK high held / lost), so no `when` names Q: each value is the greatest over the two, where the nodes settled; cell_leakage_power = the greater (CLK high: the clock may stop at either level). Clocked within its frequency range the nodes stay near their rails and the static power is not this figure. */
    area : 32.6592;
    cell_leakage_power : 5.15431e+06;
    leakage_power () {
      value : 2779.44;
      when : "!CLK";
    }
    leakage_power () {
      value : 5.15431e+06;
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
            "0.143046, 0.297617, 0.395671, 0.557307, 0.827521, 1.27767, 2.02775", \
            "0.15651, 0.311652, 0.409744, 0.571417, 0.84165, 1.29178, 2.04188", \
            "0.168869, 0.324296, 0.422425, 0.584134, 0.854389, 1.30452, 2.05463", \
            "0.192121, 0.347746, 0.445939, 0.607705, 0.878005, 1.32817, 2.07829", \
            "0.235594, 0.391319, 0.489626, 0.651414, 0.921781, 1.37207, 2.12222", \
            "0.302087, 0.46266, 0.560924, 0.722751, 0.993173, 1.44343, 2.19362", \
            "0.382534, 0.554902, 0.65398, 0.816533, 1.08684, 1.53706, 2.28719" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0493365, 0.237407, 0.375091, 0.60496, 0.990978, 1.63447, 2.70674", \
            "0.049955, 0.237704, 0.375293, 0.604996, 0.991152, 1.6346, 2.70686", \
            "0.0503259, 0.237886, 0.375413, 0.605043, 0.991245, 1.63467, 2.70693", \
            "0.0507478, 0.238084, 0.375531, 0.605131, 0.991321, 1.63474, 2.70701", \
            "0.0520822, 0.238192, 0.375465, 0.605427, 0.991207, 1.63471, 2.70704", \
            "0.061973, 0.240036, 0.376138, 0.605355, 0.991397, 1.63473, 2.70699", \
            "0.0820532, 0.245709, 0.380068, 0.608005, 0.992476, 1.6344, 2.70677" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.170775, 0.285926, 0.359311, 0.479851, 0.681298, 1.01675, 1.57558", \
            "0.181436, 0.296497, 0.369859, 0.490401, 0.691851, 1.0273, 1.58614", \
            "0.192315, 0.307355, 0.380695, 0.501217, 0.702667, 1.03812, 1.59697", \
            "0.213984, 0.328955, 0.402275, 0.522806, 0.724248, 1.0597, 1.61854", \
            "0.249966, 0.365002, 0.438291, 0.558797, 0.760242, 1.0957, 1.65454", \
            "0.298592, 0.413631, 0.487084, 0.607684, 0.809183, 1.14468, 1.70357", \
            "0.363134, 0.478822, 0.55208, 0.672398, 0.873818, 1.2095, 1.76846" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0334771, 0.168358, 0.264982, 0.425981, 0.696896, 1.14877, 1.90217", \
            "0.0335863, 0.168393, 0.26495, 0.42598, 0.696916, 1.1488, 1.90218", \
            "0.0335417, 0.168344, 0.264876, 0.425886, 0.696838, 1.14879, 1.90218", \
            "0.0337124, 0.168351, 0.264914, 0.425954, 0.696894, 1.14879, 1.90217", \
            "0.0337895, 0.168333, 0.26484, 0.425898, 0.696909, 1.1488, 1.90219", \
            "0.034055, 0.16848, 0.265221, 0.42639, 0.697248, 1.14906, 1.90244", \
            "0.0349663, 0.168543, 0.264778, 0.425861, 0.69712, 1.14939, 1.90286" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0140597, 0.01433, 0.0143587, 0.0143652, 0.0143915, 0.0144072, 0.0144142", \
            "0.0140038, 0.0142711, 0.0143021, 0.0143103, 0.014337, 0.0143537, 0.0143602", \
            "0.0139371, 0.0141963, 0.01423, 0.0142407, 0.014269, 0.0142862, 0.0142938", \
            "0.0138015, 0.0140419, 0.0140807, 0.0140968, 0.0141296, 0.0141491, 0.0141588", \
            "0.0135961, 0.0138057, 0.0138504, 0.0138745, 0.0139136, 0.0139396, 0.0139514", \
            "0.0134011, 0.0135585, 0.0136036, 0.0136342, 0.0136831, 0.0137155, 0.0137327", \
            "0.0132994, 0.0133732, 0.0134119, 0.0134425, 0.0134951, 0.0135362, 0.013561" \
          );
        }
        fall_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.018965, 0.0192323, 0.0192681, 0.0192943, 0.0193127, 0.0193247, 0.0193322", \
            "0.0186933, 0.0189519, 0.0189864, 0.0190123, 0.0190305, 0.0190426, 0.0190503", \
            "0.018479, 0.0187313, 0.0187646, 0.0187899, 0.018808, 0.0188201, 0.0188279", \
            "0.0181985, 0.0184455, 0.018477, 0.0185012, 0.0185188, 0.0185309, 0.0185387", \
            "0.0179654, 0.0182091, 0.0182382, 0.0182605, 0.0182773, 0.0182892, 0.0182973", \
            "0.017659, 0.0178868, 0.017915, 0.0179361, 0.0179521, 0.0179641, 0.0179727", \
            "0.0176086, 0.0178357, 0.017868, 0.0178911, 0.017908, 0.0179207, 0.0179305" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 0.9;
      capacitance : 0.00637223;
      rise_capacitance : 0.00637207;
      fall_capacitance : 0.00637239;
      min_period : 0.22923;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.0935, 0.3248, 0.7655, 1.5");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.0773867, 0.3248, 0.7655, 1.5");
        }
      }
    }
  }
  cell (fl_div23_x1) {
    /* fl_div23_x1: 2/3 prescaler of two TSPC flip-flops, state IQ1 (S1), IQ2 (S2), Q = !S2; at each rising CLK edge S1 <= !(S1 | (!S2 & MC)), S2 <= !S1. MC low divides by 2, high by 3; MC is sampled by the rising CLK edge on which Q falls. DYNAMIC: it needs CLK running within its frequency range. */
    /* Frequency range at this corner (flindra.prescaler.run at 10 MHz, 3 MHz, 1 MHz, 300 kHz, 100 kHz, 30 kHz, 10 kHz, 3 kHz, 1 kHz in turn, down to the first that fails, lab 4's node shunt, 96 measured periods; flindra.prescaler.fmax, the lab-4 bench): divides by 2 at 100 kHz, not shown at 30 kHz, up to fmax 3.677 GHz; divides by 3 at 3 MHz, not shown at 1 MHz, up to fmax 3.428 GHz. */
    /* CLK transition (charz_seq.transition_search, all table loads, 20 ns period): MC low divides up to 2.507 ns (the top of the search divides); MC high up to 2.507 ns (the top of the search divides). Templates TIMING_DELAY_7x7_fl_clk, POWER_7x7_fl_clk, mpw_CONSTRAINT_4x4_fl_clk, CONSTRAINT_4x4_fl_clk: the kit's indices scaled to end at 0.9 ns (spec views.liberty.seq), CLK and MC max_transition. */
    /* CLK->Q: delay CLK 50 % -> Q 50 %, transition Q 20-80 %, on copies of the extracted netlist with MC tied low (Q toggles each edge) and tied high (divides by 3); each entry the greater of the two; the mean of the repeated edges after 3 periods, CLK 20 ns period 50 % duty. */
    /* internal_power (related CLK, on Q): from the MC-low runs: rise_power = VDD energy over the CLK period in which Q rises less C_load x VDD^2, fall_power = over a period in which Q falls (flindra/charz_seq.py). Dividing by 3, one period in three has no Q edge: its energy, 0.03023 pJ at CLK 0.0186 ns and Q load 0.001 pF, is in no entry here. */
    /* min_pulse_width: charz_seq's search (the greatest of its three runs) in both moduli, the greater written. min_period 0.2917 ns = the greatest of 1/fmax by 2 (0.272 ns), by 3 (0.2917 ns) and the high + low pulse at 0.0186 ns (0.186 ns). */
    /* MC setup_rising / hold_rising: index_1 MC transition, index_2 CLK transition; the least time from MC's 50 % crossing to the sampling CLK edge's (setup), or from the edge to MC's (hold), at which that edge takes the new (setup) or still the old (hold) MC level, read from Q's next periods against the model; bisection of 12 steps over +-1 ns, CLK 5 ns period, Q load 0.0062 pF (flindra/charz_div23.py). rise_constraint: MC rising. */
    /* MC capacitance: the charge MC's source delivers over its ramp / VDD (rise), takes back over its fall (fall), MC 0.0186 ns crossing 1 ns before the sampling edge, CLK low. CLK capacitance: flindra.kitref.clk_cap_run (edge) at 1 GHz with MC tied low and high, the greater of each. */
    /* leakage: static power with CLK stopped (flindra.kitref.leakage_cases, MC tied low: stopped after 2 clock counts one apart, MC tied high: after 3, so that each state of its cycle is held once; the state held or lost: CLK low MC 0 Q 0 held, MC 0 Q 1 lost, MC 1 Q 1 lost, MC 1 Q 0 held, MC 1 Q 0 held; CLK high MC 0 Q 1 held, MC 0 Q 0 lost, MC 1 Q 0 held, MC 1 Q 0 lost, MC 1 Q 1 lost), so no `when` names Q or MC: each value is the greatest of its cases, cell_leakage_power the greater of the two. */
    area : 65.3184;
    cell_leakage_power : 1.51758e+07;
    leakage_power () {
      value : 5544.7;
      when : "!CLK";
    }
    leakage_power () {
      value : 1.51758e+07;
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
            "0.11936, 0.248487, 0.327126, 0.456433, 0.67271, 1.03308, 1.63352", \
            "0.132043, 0.261687, 0.340351, 0.46965, 0.68593, 1.04629, 1.64675", \
            "0.144108, 0.274075, 0.352768, 0.482056, 0.698352, 1.05868, 1.65916", \
            "0.167666, 0.297978, 0.376729, 0.506088, 0.72238, 1.08277, 1.68324", \
            "0.210751, 0.341819, 0.420624, 0.54998, 0.76631, 1.1267, 1.72719", \
            "0.271477, 0.409706, 0.488571, 0.617925, 0.834218, 1.19461, 1.79507", \
            "0.341751, 0.496183, 0.575822, 0.705906, 0.922536, 1.28273, 1.88306" \
          );
        }
        rise_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.038327, 0.191803, 0.300588, 0.483965, 0.793344, 1.30902, 2.16853", \
            "0.038697, 0.191988, 0.300664, 0.484056, 0.793411, 1.30902, 2.1687", \
            "0.0389905, 0.192208, 0.300637, 0.484184, 0.793502, 1.3091, 2.16877", \
            "0.0393518, 0.192418, 0.300923, 0.484137, 0.793415, 1.3091, 2.1688", \
            "0.0417724, 0.192465, 0.300895, 0.48428, 0.793593, 1.30924, 2.16886", \
            "0.0518181, 0.195404, 0.302232, 0.484281, 0.79338, 1.30914, 2.1688", \
            "0.0716527, 0.202673, 0.306596, 0.487334, 0.795161, 1.30955, 2.16856" \
          );
        }
        cell_fall (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.178295, 0.411878, 0.568542, 0.827244, 1.25983, 1.98036, 3.18087", \
            "0.189383, 0.422802, 0.579433, 0.838125, 1.27071, 1.99125, 3.19176", \
            "0.200526, 0.433765, 0.590426, 0.849105, 1.2817, 2.00224, 3.20275", \
            "0.222381, 0.455562, 0.612167, 0.870822, 1.3034, 2.02393, 3.22445", \
            "0.258143, 0.491219, 0.647853, 0.90647, 1.33905, 2.05959, 3.26011", \
            "0.306014, 0.539369, 0.696066, 0.954704, 1.38728, 2.10783, 3.30838", \
            "0.366769, 0.600191, 0.756896, 1.01584, 1.44851, 2.16911, 3.36969" \
          );
        }
        fall_transition (TIMING_DELAY_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0517902, 0.351274, 0.564217, 0.916732, 1.50712, 2.49085, 4.13057", \
            "0.0518232, 0.351282, 0.564223, 0.916716, 1.50712, 2.49085, 4.13058", \
            "0.0517815, 0.351363, 0.564184, 0.916617, 1.50705, 2.49083, 4.13054", \
            "0.0518743, 0.351359, 0.564233, 0.916687, 1.50712, 2.49085, 4.13059", \
            "0.0520124, 0.351264, 0.564212, 0.916745, 1.50713, 2.49087, 4.13059", \
            "0.052264, 0.351678, 0.564396, 0.916819, 1.50717, 2.49092, 4.13061", \
            "0.0532763, 0.351459, 0.564599, 0.917138, 1.50755, 2.49124, 4.13088" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.030233, 0.0304066, 0.0304151, 0.030401, 0.0304112, 0.0304279, 0.0304306", \
            "0.0301206, 0.0302972, 0.0303062, 0.030292, 0.0303032, 0.0303199, 0.0303226", \
            "0.0299748, 0.030153, 0.0301638, 0.0301506, 0.0301628, 0.0301795, 0.0301822", \
            "0.0296767, 0.0298592, 0.0298742, 0.0298636, 0.0298787, 0.029896, 0.0298998", \
            "0.0292378, 0.0294183, 0.0294409, 0.0294376, 0.0294521, 0.0294727, 0.0294775", \
            "0.0287976, 0.0289555, 0.0289831, 0.0289841, 0.0290077, 0.0290304, 0.0290369", \
            "0.0285048, 0.0286115, 0.028643, 0.028652, 0.0286762, 0.0287053, 0.028715" \
          );
        }
        fall_power (POWER_7x7_fl_clk) {
          index_1 ("0.0186, 0.046223, 0.073634, 0.12867, 0.23895, 0.4593, 0.9");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0351691, 0.0354641, 0.0355049, 0.0355361, 0.0355583, 0.035573, 0.0355788", \
            "0.0346623, 0.0349465, 0.0349857, 0.0350161, 0.0350383, 0.0350533, 0.0350593", \
            "0.0342747, 0.0345518, 0.0345894, 0.0346191, 0.0346412, 0.0346563, 0.0346626", \
            "0.033764, 0.0340349, 0.0340701, 0.0340982, 0.03412, 0.0341352, 0.0341418", \
            "0.0333527, 0.0336188, 0.0336514, 0.0336774, 0.0336981, 0.0337134, 0.0337204", \
            "0.032611, 0.0328737, 0.0329068, 0.032932, 0.0329521, 0.0329678, 0.0329759", \
            "0.0322727, 0.0325325, 0.0325704, 0.0325985, 0.0326198, 0.0326365, 0.0326461" \
          );
        }
      }
    }
    pin (MC) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00246252;
      rise_capacitance : 0.00252926;
      fall_capacitance : 0.00239577;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          index_2 ("0.0186, 0.19488, 0.4593, 0.9");
          values ( \
            "0.137207, 0.0634766, 0.0166016, -0.00927734", \
            "0.192871, 0.128418, 0.0786133, 0.0493164", \
            "0.294434, 0.231445, 0.178711, 0.141602", \
            "0.439453, 0.367188, 0.313477, 0.26123" \
          );
        }
        fall_constraint (CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          index_2 ("0.0186, 0.19488, 0.4593, 0.9");
          values ( \
            "0.078125, 0.134766, 0.169434, 0.180664", \
            "0.132812, 0.187012, 0.217773, 0.228027", \
            "0.168457, 0.221191, 0.253906, 0.268066", \
            "0.187012, 0.244141, 0.274414, 0.290527" \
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
            "-0.13623, -0.0625, -0.0151367, 0.0112305", \
            "-0.192383, -0.127441, -0.0771484, -0.0473633", \
            "-0.293457, -0.230469, -0.177246, -0.139648", \
            "-0.438477, -0.366211, -0.312012, -0.259277" \
          );
        }
        fall_constraint (CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          index_2 ("0.0186, 0.19488, 0.4593, 0.9");
          values ( \
            "-0.0776367, -0.134277, -0.168945, -0.179688", \
            "-0.131836, -0.186035, -0.217285, -0.227539", \
            "-0.167969, -0.220703, -0.25293, -0.267578", \
            "-0.186523, -0.243652, -0.273438, -0.290039" \
          );
        }
      }
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      max_transition : 0.9;
      capacitance : 0.0132789;
      rise_capacitance : 0.0132776;
      fall_capacitance : 0.0132802;
      min_period : 0.291723;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.081293, 0.3248, 0.7655, 1.5");
        }
        fall_constraint (mpw_CONSTRAINT_4x4_fl_clk) {
          index_1 ("0.0186, 0.19488, 0.4593, 0.9");
          values ("0.10473, 0.3248, 0.7655, 1.5");
        }
      }
    }
  }
}
