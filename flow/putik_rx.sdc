# putik_rx constraints, in ps and fF as the kit's libraries are

# divided clock from the deserialiser
create_clock -name ck2_rx -period 500 [get_ports ck2_rx]

# Define the word clock on the divider register's own output. On the inverter after it the
# clock tree builder stops with a segmentation fault. Synthesis may merge the divider with
# an equal register of the nibble counter, so walk back from the port to it.
set divider_pin [get_pins -of_objects [get_nets rx_word_clk] -filter "direction == output"]
set inversions 0
while {[llength [get_pins -of_objects [get_cells -of_objects $divider_pin] -filter "direction == input"]] == 1} {
  set gate [get_cells -of_objects $divider_pin]
  if {[string match INV* [get_property $gate ref_name]]} { incr inversions }
  set gate_input [get_pins -of_objects $gate -filter "direction == input"]
  set divider_pin [get_pins -of_objects [get_nets -of_objects $gate_input] -filter "direction == output"]
}
set register_pins {}
foreach register_pin [all_registers -clock ck2_rx -output_pins] {
  lappend register_pins [get_full_name $register_pin]
}
if {[lsearch -exact $register_pins [get_full_name $divider_pin]] < 0} {
  error "putik_rx.sdc: rx_word_clk is not driven by a register on ck2_rx"
}

# An odd count of inverters means the register's QN carries the inverted word clock.
if {$inversions % 2} {
  create_generated_clock -name rx_word_clk -source [get_ports ck2_rx] -divide_by 4 -invert $divider_pin
} else {
  create_generated_clock -name rx_word_clk -source [get_ports ck2_rx] -divide_by 4 $divider_pin
}

# control clock of the receive die and the replica ring, asynchronous to the rest
create_clock -name clk_local -period 2000 [get_ports clk_local]

# The ring's shortest period is 238.5 ps, at code 0 at ff_cold (schematic, 0.5 ps step), so time it at 225 ps.
create_clock -name ring_ck -period 225 [get_ports ring_ck]

# Every crossing goes through a toggle or level synchroniser whose data is held still.
set_clock_groups -asynchronous -group {ck2_rx rx_word_clk} -group clk_local -group ring_ck

# 5 % derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The word register loads on the ck2_rx edge two periods before the word clock rises, and
# again two periods after it.
# Synthesis flattens the blocks, so each register's name starts with its instance's.
set word_register [get_cells {*word_hold*}]
if {[llength $word_register] == 0} {
  error "putik_rx.sdc: no word register cells found"
}
set_multicycle_path 2 -setup -start -from $word_register -to [get_clocks rx_word_clk]
set_multicycle_path 3 -hold -start -from $word_register -to [get_clocks rx_word_clk]

# The ring counter's upper bits change on one ring edge in eight.
set ring_high [get_cells {*ring_high*}]
if {[llength $ring_high] == 0} {
  error "putik_rx.sdc: no ring counter upper bits found"
}
set_multicycle_path 8 -setup -from $ring_high -to $ring_high
set_multicycle_path 7 -hold -from $ring_high -to $ring_high

# deserialiser nibbles
set_input_delay 100 -clock ck2_rx [get_ports {rxd[*]}]

# word outputs and the gate
set_output_delay 400 -clock rx_word_clk [get_ports {rx_word[*] rx_valid gate ring_en}]

# the user's status clear on the control clock
set_input_delay 400 -clock clk_local [get_ports {status_clear[*]}]

# held codes and status on the control clock
set_output_delay 400 -clock clk_local [get_ports {trim_e[*] trim_o[*] dly_e[*] dly_o[*] ring_code[*] status[*]}]

# Stack reset is asynchronous and released through a synchroniser in each domain.
set_false_path -from [get_ports rst_n]
