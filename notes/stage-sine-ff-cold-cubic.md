# Stage sine SFDR at ff_cold

The stage's x_hat of the sine reaches 60 dB of SFDR at every corner but ff_cold, where it gives 59.7 dB (CI run of
commit d73d123). The held levels show the same corner at its worst, 0.52 mV of interpolation error against 0.22 mV
at tt, and the error there is mostly a cubic over the whole range rather than the window steps of the other
corners.

## What sets it

A fit of x_hat over the 32 levels of the core bench (`signoff sim signoff/talbit_core.toml core`, extracted core,
bias generator as its schematic, three skipped conversions) gives a cubic term of -0.041 V^-2 at ff_cold against
-0.015 V^-2 at tt, and after the cubic the levels stay within 0.10 mV at ff_cold and 0.14 mV at tt. The DC sweep of
one amplifier (`signoff sim signoff/talbit.toml amp_dc`) gives \|c3 - c2/V_OFF\| of 0.033 V^-2 at ff_cold, 0.024 at
ss_cold, 0.013 at ff_hot, 0.012 at tt and 0.001 at ss_hot, so most of the core's cubic is the amplifiers' own. At
ff_cold the pair's c3 is -0.058 V^-2, and c2, which cancels part of it through the unequal loads, is smallest there
(-0.008 V^-1 against -0.016 at ss_hot). A cubic of -0.041 V^-2 on a sine of 0.3 V peak gives a third harmonic near
-61 dB, close to what the stage shows.

## What was tried, outside the project

Each run below is the amp_dc bench on a copy of the project with one change, at the corners named.

| change | \|c3 - c2/V_OFF\| at ff_cold | least headroom | kept |
|---|---|---|---|
| none | 0.033 V^-2 | 51.9 mV (ss_hot) | |
| a resistor of 5 to 20 kohm from the degeneration's midpoint to vss, to add c2 that does not follow the tails | 0.031 to 0.032 V^-2 | 48.6 mV (ss_hot, 5 kohm) | no |
| tail current 10 % higher (XMVTA 10 % wider) | 0.025 V^-2 | 40.3 mV (ss_cold) | no |
| tail current 10 % lower | 0.043 V^-2 | | no |

The midpoint resistor barely moved c2, which the tails make at the sources of the pair, not at the midpoint. More
tail current helps at ff_cold but takes the headroom at ss_cold to 40.3 mV, below the 50 mV that the amplifier row
needs, and ss_hot has only 1.9 mV to spare. A reference whose current rises at ff_cold and not at the slow corners
would be needed, and none was tried. The row stays open.

## With the top plates' hold switches

After the top plates gained their hold switches (notes/cdac-top-switch-mismatch.md), the CI run of commit 199ee4d
gives 58.8 dB at ff_cold (67.3 dB at ss_cold, 67.2 dB at tt), and the amplifiers' DC sweep is unchanged
(\|c3 - c2/V_OFF\| 0.033 V^-2 at ff_cold). What the 0.9 dB lost at ff_cold comes from was not traced.
