# SR latch load gave the amplifier a memory

In the first cut of `sa_strongarm` the regenerating nodes drove the NAND inputs of `sr_latch` directly. The gate capacitance of each NAND input depends on the latch state, because the series NMOS below it is on or off, so the node that had fallen in the last decision carried more load in the next one. A 5 mV input alternating in sign every cycle was decided in the direction of the previous decision at tt with vcm at 0.7 of the supply, which puts the history offset between 5 and 10 mV.

Each side now drives the latch through two inverters (`buffer_n`, `buffer_p`). Both regenerating nodes see the same inverter input at the start of every decision, and the same bench then resolves 0.3 mV in both directions at tt and ss_cold.
