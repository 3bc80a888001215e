# Delay-line weights read just after a load switched off

A block run that held each of the 64 delay codes until both edges had left the line cost
131.6 CPU s at tt (two lines splitting the codes, three clock periods a code), against a budget
of about three CPU minutes for every block run of the model together. The lines are therefore
measured at their binary weights, each code held for three periods.

The first weighted run stepped the even line through codes 0, 1, 2, 4 and 8 and the odd line
through 16, 32, 31 and 63 (model block runs at tt, schematic, 29.9 CPU s). Each step switched
the previous bit's load off, and a load switched off a few hundred picoseconds earlier still
weighs more than one that has been off for long. The weighted sum missed the measured code 63 by
5.46 ps and fell by 1.8 ps from code 15 to code 16, where the held sweep rose.

Fix: every step only switches loads on. The even line takes codes 0, 1, 3, 7 and 39 and the odd
line 0, 15, 31 and 63, each bit's weight is the step that turns its load on, and code 39 checks
the sum. The same run then gave 140.1 to 356.3 ps over the 64 codes against 139.3 to 356.3 ps
from the held sweep, and missed code 39 by 2.05 ps (33.0 CPU s). A miss over 10 ps fails the
block run.
