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
