# Wacor's hdll SDF tests: no clock (a combinational design); input slews and a load
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]
