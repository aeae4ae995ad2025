# Stage sweeps at tt: level order, driver common mode, clock skew

Each sweep is a make target that CI does not run. All runs below are the stage bench at tt on the schematic,
second cut, with the array clock block already without its estimated wiring, run once each on the session's
machine. Failures are kept in the table.

| run | window misses | interp_err_mv | span_drift_pct | sine_sfdr_db | sine_sndr_db | power_mw |
|---|---|---|---|---|---|---|
| levels in order, every edge nominal (`make stage_skew`, both 0 ps references) | 0 | about 4.0 | about 1.88 | about 56.8 | about 56.5 | 5.92 |
| levels in reverse order (`make stage_reverse`) | 0 | 2.75 | 0.51 | 55.1 | 55.0 | 5.92 |
| driver common mode 30 mV below vcm (`make stage_cm`) | 0 | 4.02 | 1.84 | 56.6 | 56.2 | 5.90 |
| driver common mode 30 mV above vcm | 0 | 3.98 | 1.84 | 56.9 | 56.6 | 5.97 |
| ck_trk 50 ps early / late (`make stage_skew`) | 0 / 0 | 4.03 / 4.02 | 1.88 / 1.87 | 56.8 / 56.7 | 56.5 / 56.5 | 5.92 / 5.92 |
| ck_top 50 ps early / late | 0 / 0 | 3.93 / 4.09 | 1.84 / 1.91 | 56.9 / 56.8 | 56.6 / 56.5 | 5.92 / 5.93 |
| ck_cmp 50 ps early / late | 0 / 0 | 4.01 / 4.00 | 1.87 / 1.87 | 56.8 / 56.8 | 56.5 / 56.5 | 5.92 / 5.92 |
| ck_bot 50 ps early / late | 0 / 0 | 4.08 / 3.99 | 1.91 / 1.85 | 56.8 / 56.7 | 56.5 / 56.4 | 5.93 / 5.92 |

`make stage_skew` moves a whole clock phase, both its edges, because every gap of the timing table lies between
two phases; moving one phase 50 ps early or late narrows one gap and widens the other.

## What the sweeps show

No run misses a window, and no clock phase moved by 50 ps changes the interpolation error by more than 0.1 mV,
so the timing has margin at tt. Every run fails interp_error, span_drift and stage_sine_sfdr, as the nominal run
does.

The reverse-order run separates drift in time from error that depends on x. `span_change_pct` is +1.88 % with the
levels in order and +0.51 % in reverse, so about +1.2 % of the span's change follows time (vcm settling after the
working point) and about 0.7 % follows x, with the opposite sign in the two orders. The interpolation error falls
from 4.0 to 2.75 mV in reverse order. Why the two parts partly cancel in that order was not traced.

A static shift of the driver's common mode by 30 mV moves the error by less than 0.03 mV. The common-mode
sensitivity that hurts is the dynamic one, while vcm itself moves (notes/bench-working-point-shunt.md).

## Rerun with the vcm buffers, the equal-load next stage and the shorter ck_top and ck_bot

The same targets were run once more on commit cb68428 (stage bench at tt, schematic, one run each).

| run | window misses | interp_err_mv | span_drift_pct | sine_sfdr_db | sine_sndr_db | power_mw |
|---|---|---|---|---|---|---|
| levels in reverse order | 0 | 0.311 | 0.117 | 74.4 | 68.6 | 5.94 |
| driver common mode 30 mV below vcm | 0 | 0.846 | 0.799 | 52.9 | 49.9 | 6.20 |
| driver common mode 30 mV above vcm | 0 | 1.072 | 0.984 | 51.0 | 48.0 | 6.39 |
| ck_trk 50 ps early / late | 0 / 0 | 0.313 / 0.328 | 0.119 / 0.117 | 74.9 / 74.3 | 69.2 / 67.5 | 5.94 / 5.94 |
| ck_top 50 ps early / late | 0 / 0 | 0.315 / 0.289 | 0.124 / 0.110 | 74.3 / 76.5 | 67.8 / 69.7 | 5.93 / 5.94 |
| ck_cmp 50 ps early / late | 0 / 0 | 0.317 / 0.319 | 0.116 / 0.121 | 76.1 / 74.1 | 69.5 / 69.2 | 5.94 / 5.94 |
| ck_bot 50 ps early / late | 0 / 0 | 0.305 / 0.306 | 0.111 / 0.122 | 76.5 / 77.0 | 69.8 / 70.1 | 5.94 / 5.93 |

The nominal run of the CI gave 0.31 mV, 0.117 % and 75.1 dB. Level order and clock skew now move the error by at
most 0.03 mV, so the drift in time that the first sweep showed is gone. The driver's common mode is a new
weakness: 30 mV either way raises the error to 0.85 and 1.07 mV, costs 20 dB of sine SFDR and adds 0.27 to
0.46 mW of supply power. With the old followers the same shift moved nothing. The extra power in both directions
suggests that one of the new buffers, or the track-and-hold's input, leaves its intended operating point when the
held common mode is off vcm. This was not traced in this run and is a case for the next review.

## The common-mode runs were a wrong start

Both common-mode runs above had started with the T/H's switch gates low, a second working point of the bootstrap
loop that the stage deck did not rule out (notes/bench-th-bootstrap-working-point.md). With the gates held at the
working point, `make stage_cm` was run once more (stage bench at tt, core extracted, T/H and bias as schematics,
two skipped conversions as before).

| run | window misses | interp_err_mv | span_drift_pct | sine_sfdr_db | sine_sndr_db | power_mw |
|---|---|---|---|---|---|---|
| driver common mode at vcm (the stage at tt, same settings) | 0 | 0.725 | 0.379 | 64.6 | 59.9 | 6.16 |
| driver common mode 30 mV below vcm | 0 | 0.718 | 0.369 | 65.1 | 59.8 | 6.11 |
| driver common mode 30 mV above vcm | 0 | 0.749 | 0.384 | 64.4 | 59.9 | 6.21 |

The driver's common mode now moves the error by 0.03 mV and the power by 0.05 mW either way. The power follows
the held common mode, which sets the amplifiers' tail voltage. The misses of these runs are those of the nominal
run on the extracted core (notes/extraction-finger-devices.md).
