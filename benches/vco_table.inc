* vco_table.inc   VCTRL against Fo of npath_bpf at the CI corners

.control
compose tab_v_tt values 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
compose tab_f_tt values 250.0 294.4 338.9 383.3 427.8 472.2 516.7 561.1 605.6 650.0
compose tab_v_ss_hot values 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
compose tab_f_ss_hot values 200.0 235.6 271.1 306.7 342.2 377.8 413.3 448.9 484.4 520.0
compose tab_v_ff_cold values 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0
compose tab_f_ff_cold values 280.0 335.6 391.1 446.7 502.2 557.8 613.3 668.9 724.4 780.0
.endc
