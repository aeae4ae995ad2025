# Bottom plates coupled through parallel stubs

The extraction of the first whole core showed bottom-plate nets of different units coupled by 20 to 22 fF
(for example XU0.botp to XU3.botp and XU5.botn to XU2.botn), close to half a 55 fF unit. The Metal4 stubs that
lift the bottom-plate nets out of the logic rows ran side by side at a 0.5 um pitch for up to 80 um, and the
Metal5 jog lines above the rows sat at 0.5 um as well.

Stubs, internal spines and jog lines are now on a 1 um pitch. The largest bottom-plate coupling fell to 8 fF,
and the array grew by 14 um in height.
