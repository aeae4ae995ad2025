# Short tracks under the Metal3 area rule

The first DRC run on the amplifier alone (the kit's KLayout deck, run_drc.py without density) reported two M3.d
errors. A net with one port, such as an input gate before the input stubs were added, got a channel track only
as long as its jumper's via landing: 0.3 um by 0.26 um, which is 0.078 um2 against the 0.144 um2 minimum.

Every track is now at least 0.7 um long (`Row.finish` in layout/talbit_rows.py widens a short span about its
middle). The same run then passed.
