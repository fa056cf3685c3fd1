# join the glue buffers' supplies before marking them do-not-touch, because global_connect skips such instances (ODB-0383)
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells {in_buf out_buf e_buf e_out_buf mc_buf div_buf link0_inv link1_buf link2_inv mc2_buf div2_buf mcm_buf divm_buf}]
