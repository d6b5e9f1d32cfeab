# Constraints of the routed block (docs/block.md): values from spec.yaml block.sdc, held to it
# by tests/test_71_block.py.
create_clock -name clk -period 1.0 [get_ports clk_in]
set_input_delay 0.0 -clock clk [get_ports mc]
set_output_delay 0.0 -clock clk [get_ports {q_div q_inv}]
