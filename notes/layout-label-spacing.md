# Port labels closer than the Metal3 spacing

The first `signoff run signoff/talbit_core.toml --only drc` on the whole core failed M3.b 54 times, all at the
outer ends of the array channels. The sel and seld ports are labelled there on their track ends, and the label's
metal was a 0.4 um square. On the 0.5 um track pitch two such squares on neighbouring tracks stand only 0.1 um
apart, and each square comes 0.17 um from the next track.

A label on a track now gets a box exactly as tall as the track (0.26 um) and 0.4 um long, so it adds nothing
across the channel. The spine labels are turned the same way on Metal4. DRC then passed with no violation.
