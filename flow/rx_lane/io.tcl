# rx_lane's pins (stock flow, IO_CONSTRAINTS): the analog lane and the core's word bus on the outer
# (bottom) edge, rx_top's channel (clocks, reset, lane_id, the bus to and from rx_ctrl, the pair
# setting's flags to and from the partner lane) on the top edge. With the words on the channel side,
# rx_top's global routing overflowed where they crossed the lanes to the die's edge (GRT-0116,
# build/top-trial).
proc rx_port_names {patterns} { lmap port [get_ports $patterns] {get_full_name $port} }
set_io_pin_constraint -region bottom:* \
    -pin_names [rx_port_names {q[*] clk250_lane late dac_code[*] pi_code[*] rx_word[*] rx_valid}]
set_io_pin_constraint -region top:* \
    -pin_names [rx_port_names {clk250 clk250q clk125 reset lane_id[*] pair step[*] tsel[*] freeze manual
                               cnt_clr man_dac[*] man_pi[*] sts[*] rd_lane[*] rd_addr[*] rd_data[*]
                               p_valid p_dll[*] dll_st[*]}]
