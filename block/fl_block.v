// The routed block of the field's check (flindra/block.py, docs/block.md): every central cell
// of the library in one placed and routed block. fl_tap slices are not in this netlist: the
// flow inserts them (tapcell) and fills every empty site with them (filler_placement).
// Two pins are left open because no router can reach them (docs/block.md, UNMET.md): A of
// fl_schm_inv_x1 and Q of fl_div23_x1 lie under a Metal2 pass-through track.
module fl_block (clk_in, mc, q_div, q_inv);
  input clk_in;
  input mc;
  output q_div;
  output q_inv;
  fl_div23_x1 u_pre (.CLK(clk_in), .MC(mc), .Q());
  fl_tspc_div2_x1 u_div (.CLK(clk_in), .Q(q_div));
  fl_schm_inv_x1 u_inv (.A(), .Y(q_inv));
endmodule
