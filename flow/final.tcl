# Netlist with the supply ports, for the transistor netlist inside the regulator
# Physical cells stay in, because the decap cells load the supply.
write_verilog -include_pwr_gnd $::env(RESULTS_DIR)/6_final_power.v
