# Wacor sign-off path SDC (a template: the placeholders are filled by pathcheck.py from the spec)
create_clock -name ${clock_name} -period ${clock_period_ns}
set_input_delay ${input_delay_ns} -clock ${clock_name} [get_ports ${startpoint}]
set_output_delay ${output_delay_ns} -clock ${clock_name} [get_ports ${endpoint}]
set_input_transition ${input_transition_ns} [all_inputs]
set_load ${output_load_pf} [get_ports ${endpoint}]
${case_analysis}
