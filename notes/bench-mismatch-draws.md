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

## With the bias generator drawn

The mismatch deck holds the bias generator ahead of the core, and its extraction has other instances than its
schematic (38 merged devices, each tail reference in three sets of fingers), so once more every device of the core
drew other values. With six conversions before the first counted level, the same deck gave 1.202 mV (mean 0.49,
sigma 0.24 mV) with the bias generator as its schematic and 1.499 mV (mean 0.52, sigma 0.33 mV) with its extraction
(`signoff sim signoff/talbit.toml mc --corner tt`, one run each). The kit's mismatch does not depend on where a
device is drawn, and the two netlists hold the same sizes, so the two figures are two sets of 24 draws of one
circuit. They lie 0.3 mV apart, more than the 0.1 mV seen before and about two and a half times the standard error
(0.12 mV) of a mean + 3 sigma from 24 samples with this sigma. The row is open at the figure of the drawn bias
generator. Either figure says that the core needs more margin than it has; the next section says where it is lost.

## Where the spread comes from

Runs with the kit's mismatch left on in one group of devices at a time (notes/cdac-top-switch-mismatch.md) showed
that the spread is not the amplifiers', the units' or the bias generator's: each of those alone leaves the figure
within 0.05 mV of the 0.18 mV without mismatch. It comes from the PMOS top-plate switches of the arrays, whose
channel charge varies with the kit's length draw and offsets the two residues differently. Larger matched devices
would not move the row. With a narrower release switch and a hold switch that opens about 1 ns after ck_bot rises,
the row reads 1.056 mV (mean 0.44, sigma 0.21 mV) in the CI run of commit 199ee4d and is met; the new layout
numbers its devices differently, so those 24 samples are other draws again.
