# A stop that cuts the idle sequence leaves the receiver waiting

With the forwarded-clock monitor first built, the logic bench's cases of stops of whole words failed from the stop of seven or eight words on, at every nibble phase (run K2 in `runs/logic.md`, model with logic, tt block runs): the monitor flagged each stop and held `rx_valid` low, but no valid word came after the next wake, and every later stop of the case found the receiver still held. A stop of 50 words inside a tracker window failed the same way.

Each case asks for idle as soon as the flag rises. The monitor flags about 9 ns after the first missed edge, while a stop of seven words lasts 14 ns, so the transmitter began the idle sequence while the receive clock was still stopped. The receiver saw `5a50` where the first idle word `5a3c` was due, the other three idle words whole, the quiet words, the eight wake words and the start word (verbose trace of a one-stop case, run K2). It only left data for sleep on the idle sequence, so it stayed in data with `rx_valid` held, and it never looked for the start word. A user who idles at any time can meet the same, and with a stop of 50 words the idle and the wake fall inside the stop altogether.

Fix: while the monitor's hold stands, a whole aligned word of ones in data is also taken as the wake, and the receiver looks for the start word at every shift. Random data matches it about once in 2^16 words, which only costs a wait of 12 words for a start word that does not come, and then sleep until the next wake; no word is valid meanwhile. With the fix every stop of 1 to 10 words at the four phases passes (run K3). A wake that falls wholly inside a stop cannot be seen at all, so the case with the 50-word stop idles once the clock is back, and passes.
