# Trailing lobe taken for the pulse peak

The lane places its sampling instant on the peak of the one-bit run's pulse response, taken as
half the step of the waveform over the same waveform 2 UI earlier. In run 6 of `runs/lane.md`
(schematic) ss_cold and ss_hot gave 63 errors of 128 bits. Two UI after the lone bit, the
baseline itself holds the lone bit's negative trailing lobe, so the response shows a second,
positive peak. At the slow corners the trailing lobe is larger than the leading one (about 161
against 135 mV at ss_cold), the search took that echo for the peak, and the instants landed about
60 ps late. A sweep of the sampling offset over the PRBS run of the same corner confirmed it: the
error-free offsets lay 40 to 70 ps before the chosen instants.

Fix: the pulse response is cut to the 2 UI that follow its first rise above a quarter of its
largest value, so only the leading lobe can be the peak. Run 7 was error-free at every corner.
