// The routed block of the field's check (flindra/block.py, docs/block.md): every central cell
// of the library in one placed and routed block. fl_tap slices are not in this netlist: the
// flow inserts them (tapcell) and fills every empty site with them (filler_placement).
// Every signal pin of every instance is wired: the prescaler's output drives the Schmitt input.
module fl_block (clk_in, mc, q_div, q_inv);
  input clk_in;
  input mc;
  output q_div;
  output q_inv;
  fl_div23_x1 u_pre (.CLK(clk_in), .MC(mc), .Q(pre_q));
  fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));
  fl_schm_inv_x1 u_inv (.A(pre_q), .Y(q_inv));
endmodule
