# Stage bench simulated twice

The first whole sign-off run took about an hour of CPU for each corner of the stage bench, and at ff_cold it
failed after the figures had been printed: "Too many iterations without convergence". In batch mode ngspice runs
the .control section first and the deck's .tran line after it, so a deck with both a .tran line and `run` in its
.control section simulates twice. The second run repeated the first at twice the cost, and at ff_cold it did not
converge from its operating point.

Fix: the .control sections that `run` the deck's own .tran line end with `quit` (stage, mc, startup).
