# Core deck: the forced decisions come one conversion early

The core deck (`benches/core.sp`, also the mc bench) has no comparators and sets the thermometer by three pwl
sources. Their comment says that levels 0 to 6 lie below -V_OFF/2, but each source rises 0.33 ns after the hold of
the level before the one it names. Level n is held at 17.2 + 5n ns (it is applied at 15 + 5n ns and tracked for 2.2
ns), while the comment counts holds from 12.2 + 5n ns. So levels 6, 15 and 24 (x = -178.1, -9.4 and +159.4 mV) are
converted in the window above their own.

The agree bench showed it, since it prints the codes where the model and the transistors differ. In its runs at the
five corners (signoff sim, with the registered decoder) the three levels had codes 1, 3 and 4 on transistors, while
the model's own comparators, which decide against the actual thresholds of each corner, mostly gave 0, 1 and 3.
Each level still lies inside the window it got, because of the redundancy, so no window miss is counted.

For held levels the model's x_hat does not depend on the window (x_hat = V_OFF (A + B)/(A - B) in every window), so
the agreement figure is not biased by it. The transistors' error at those three levels may be, since the settling
and charge sharing differ between windows. The fix is to move each pwl edge 5 ns later. It was not made here,
because the core and mc rows were recorded with the present timing and would need to be run again.
