# Model against transistors: the steps between windows

The agree bench met its 0.3 mV at tt (0.045 mV), ss_cold (0.015 mV) and ff_hot (0.006 mV), but missed it at
ss_hot with 0.399 mV. There the transistors' interpolation error over the 32 levels is 0.487 mV and the model's
0.089 mV (agree bench, signoff sim at ss_hot, core extracted).

The transistors' error is mostly a step at each change of window. After the best-fit line the levels of each
window share an offset: about -0.3 mV in window 0, +0.17 mV in window 1, +0.25 mV in window 3 and -0.25 mV in
window 4 at ss_hot, and steps of up to 0.3 mV at tt. Within a window the error follows the amplifiers' cubic,
which is what the model gives. The model cannot make such a step, because with a linear array gain the
reconstruction reduces to x_hat = V_OFF (A + B)/(A - B) in every window.

The step comes from the residues' load. The next stage's input capacitance depends on the size of each residue,
and the two residues change size at a window change (`notes/cdac-window-step.md`). The block runs take k from one
step of the residues in window 0 only, so the model has a fixed k for each array.

Not fixed yet. The model would need each array's attenuation as a function of its residue, for instance k at a
few residue levels from the block runs' transient, and would then apply it at each conversion. The agreement row
stays open at ss_hot with its figure.
