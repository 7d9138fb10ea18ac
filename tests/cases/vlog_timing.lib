/* Written for tests/test_verilog_lib.py: a small Liberty with the arcs our
   library's views add (state-dependent arcs with when/sdf_cond beside a default arc, flop timing types),
   to drive zalabs.verilog. Values are made up, chosen distinct so each specify line shows
   which table it came from. Delay point: second slew 0.1 ns, second load 0.02 pF. */
library (vlog_timing) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (DLY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1");
    index_2 ("0.001, 0.02");
  }
  lu_table_template (CON_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2");
    index_2 ("0.02, 0.2");
  }
  lu_table_template (MPW_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.2");
  }
  cell (za_a21oi_1) {
    pin (A1) { direction : input; }
    pin (A2) { direction : input; }
    pin (B1) { direction : input; }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B1)";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.111"); }
        cell_fall (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.112"); }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.121"); }
        cell_fall (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.122"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A1&!A2";
        sdf_cond : "(A1 == 1'b1 && A2 == 1'b0)";
        cell_rise (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.131"); }
        cell_fall (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.132"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "!A1";
        cell_rise (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.141"); }
        cell_fall (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.142"); }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.151"); }
        cell_fall (DLY_2x2) { values ("0.01, 0.02", "0.03, 0.152"); }
      }
    }
  }
  cell (za_dffs_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (MPW_2) { values ("0.30, 0.50"); }
        fall_constraint (MPW_2) { values ("0.40, 0.60"); }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CON_2x2) { values ("0.10, 0.20", "0.30, 0.40"); }
        fall_constraint (CON_2x2) { values ("0.11, 0.21", "0.31, 0.41"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CON_2x2) { values ("-0.05, -0.04", "-0.03, -0.02"); }
        fall_constraint (CON_2x2) { values ("-0.06, -0.05", "-0.04, -0.03"); }
      }
    }
    pin (SET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CON_2x2) { values ("0.12, 0.22", "0.32, 0.42"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CON_2x2) { values ("0.02, 0.03", "0.04, 0.05"); }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : min_pulse_width;
        fall_constraint (MPW_2) { values ("0.25, 0.45"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DLY_2x2) { values ("0.1, 0.2", "0.3, 0.311"); }
        cell_fall (DLY_2x2) { values ("0.1, 0.2", "0.3, 0.312"); }
      }
      timing () {
        related_pin : "SET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (DLY_2x2) { values ("0.1, 0.2", "0.3, 0.321"); }
      }
    }
  }
  cell (za_dff_1) {
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) { direction : input; clock : true; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CON_2x2) { values ("0.10, 0.20", "0.30, 0.40"); }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DLY_2x2) { values ("0.1, 0.2", "0.3, 0.411"); }
        cell_fall (DLY_2x2) { values ("0.1, 0.2", "0.3, 0.412"); }
      }
    }
  }
}
