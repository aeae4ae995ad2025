# Mismatch figure moved with the order of the deck's devices

The mismatch run (`signoff sim signoff/talbit.toml mc --corner tt --samples 24`, core extracted) gave
interp_error_mismatch 1.187 mV (mean 0.50, sigma 0.23 mV) before the decoder lost ck_sel, and 1.217 mV (mean 0.50,
sigma 0.24 mV) after, against 1.2 mV. The core and its bias generator did not change. Only the deck's clock file
lost the sg13g2_buf_4 that drove ck_sel, which sits before the core in the netlist.

ngspice draws each device's mismatch in netlist order from the sample's seed, so one buffer fewer hands every
device of the core other draws. Sample 1 (seed 1) gave 0.865 mV before and 0.345 mV after. A copy of its deck with
the unused buffer put back gave 0.866 mV again, and the 24 samples moved by -0.58 to +0.63 mV each.

So the two figures are two sets of 24 draws of the same core. With a sigma near 0.24 mV, mean + 3 sigma over 24
samples moves by about 0.1 mV from one set to another, and the core sits at the limit. The row stays open with the
figure of the current deck. A dead buffer kept only to restore the old draws would pick the sample by its result,
so it was not done.
