# putik_tx constraints, in ps and fF as the kit's libraries are

# clocks from the serialiser, both divided from the 4 GHz clock
create_clock -name ck2_tx -period 500 [get_ports ck2_tx]
create_clock -name tx_word_clk -period 2000 [get_ports tx_word_clk]

# 5 % derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# user side on the word clock
set word_inputs [get_ports {tx_data[*] tx_idle reg_write reg_address[*] reg_data[*]}]
set_input_delay 400 -clock tx_word_clk $word_inputs
set_output_delay 400 -clock tx_word_clk [get_ports {tx_ready data_seg[*] clock_seg[*] clock_en}]

# serialiser side on ck2_tx
set_output_delay 100 -clock ck2_tx [get_ports {txd[*] data_en}]

# Stack reset is asynchronous and released through a synchroniser in each domain.
set_false_path -from [get_ports rst_n]
