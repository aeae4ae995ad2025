# Comparator output latch loaded the two sides by its state

A NAND set-reset latch driven straight from the StrongARM outputs sb and rb made the comparator keep its last
decision at 1 mV of input. In each state one NAND's lower NMOS is on and the other's is off, so the gate loads
on sb and rb differ, and the lighter side wins small decisions.

Fix: sb and rb drive inverters whose state is the same at every strobe, and q is pulled up by sb and pulled down
by the inverted rb, with a weak keeper. A smaller hysteresis remains, and it comes from the pull-up on sb: 4.1 mV of
weighted input at tt, 1.2 to 1.8 mV at the slow corners and 8 to 9 mV at the fast ones (cmp bench, two banks
started from opposite states). Driving the pull-up through a second inverter removed it but added 70 ps at 1 mV,
so that version was not taken.
