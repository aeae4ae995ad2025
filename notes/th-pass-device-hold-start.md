# Track-and-hold: pass device held on at hold start

In the first cut the gate of the pass PMOS was tied to the bottom plate through an NMOS driven by the boosted gate. At hold start the gate discharge pulled the top plate down through the still conducting pass device, the floating bottom plate followed, and the pass gate followed the bottom plate, so the pass device stayed on. The boost capacitor was drained into the discharge path and the input was pulled down by about 0.1 V while the switch was turning off. The tie was removed. The pass gate is now pulled to the bottom plate only through a start path that needs both track phases, and that path opens on track_early, before hold rises.
