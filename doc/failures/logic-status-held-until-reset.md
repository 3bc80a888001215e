# Status events held until reset hide a second fault

The receiver's event bits (`clock_lost`, `idle_shift`, `start_shift`, `step_repeated` and `track_discard`) held from their first event until the next stack reset, so a user who had seen one event could not see a second (finding H3). The logic bench's status cases, run on the receive logic before the change with `status_clear` driven by the test bench but not yet a port, failed every clear. `clock_lost` stayed set through its clear, so after a second stop the status read as it had after the first. A slip in data that raised `idle_shift` between the user's read of `clock_lost` and its clear left both bits set, with nothing to tell the user which was new (runs S2 in `runs/logic.md`, model with logic: 4 of 11, 2 of 5 and 2 of 4 steps passed in the three cases).

The control and the tracker set their flags and never cleared them, and the datapath held its two shift flags in the same way before they crossed to `clk_local` as levels. A clear of every bit at once would not do either: an event that lands between the user's read and the clear would be wiped unseen (finding A1).

Fix: the status block holds the five event bits on `clk_local` and clears each alone on its own bit of the new input `status_clear` (write one to clear), and a set in the clearing cycle wins. The user writes back only the bits that it read as set. The shift bits are set on each change of the crossed level from the datapath. With the fix the cases of clock stops in data, in training and in tracker windows passed every step, including an event in the clearing cycle (run S11). The framing block still holds its shift flags until reset, so `idle_shift` and `start_shift` can be cleared but are not raised again by a second shift. Flipping both flags at every shift in the framing block, tried on a copy, passed every step of `status_clear_shifts` (run S8); that change belongs to the framing block and is not made here.
