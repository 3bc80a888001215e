# Trim step follows the supply at the crossings

The trim DAC's targets are a step of 2 mV or less and a range of 60 mV or more, both referred to the amplifier's input. At the locked corners the step misses by 3 % at ff_hot and the range by 0.7 % at ss_cold, which the pending list already holds. At the crossings the misses grow (`sa_offset`, 24 seeds, schematic). The step reaches 2.136 mV at ss_high_cold, 2.112 mV at ff_cold_rc_slow and 2.083 mV at ff_hot_rc_slow and ff_hot_r_high_c_low, and lies between 2.019 mV and 2.048 mV at ss_cold_rc_fast, tt_r_high_c_low and ss_cold_r_high_c_low. The range falls to 58.6 mV at ff_low_hot and 58.2 mV at ss_hot_rc_fast. Every one of the nine crossings misses one of the two targets. The step spreads by 12 % over the crossings run, from 1.905 mV to 2.136 mV. The offset after trim stays within 2.4 mV everywhere, far inside the specification's limit of 12 mV.

The DAC's output is a resistor ratio of `vdd_rx`, so its voltage step follows the supply. The input pair is lvt and the trim pair slvt, so that the input pair loses more transconductance at the slow process and makes up for the low supply there. That only cancels when process and supply move together, as they do at the locked corners. Two pairs of runs differ in the supply alone. From ss_cold to ss_high_cold the step grows from 1.983 mV to 2.136 mV (1.077 times, against 1.105 for the supply), and from ff_hot to ff_low_hot it falls from 2.065 mV to 1.931 mV (0.935 times, against 0.905). About three quarters of every supply change thus reaches the step. The passives move it by 1 to 2 %, and temperature by about 6 % at the slow process.

With five magnitude bits, a spread of 12 % allows at most 55 mV of range at the weakest crossing when the step is 2 mV at the strongest, so no resizing of the present DAC meets both targets over the specification's ranges. The proposed fix is a DAC reference that does not follow `vdd_rx`, for example the top of the ladder taken from a replica of the input pair biased like it, which removes the supply term and leaves the process term for the lvt and slvt pairs to cancel. A sixth magnitude bit, which halves the step, is the fallback. `trim_dac6` has its own owner, so neither change is made here.
