# Track-and-hold: 3 pF hold capacitors, and the th bench after the amplifier change

The hold capacitors are now 3.0 pF per side, which brings the differential kT/C of the track-and-hold to about
57 uV at 85 C. The switch, the boost capacitor and the common-mode lift are unchanged. Doubling C_H halves both
the charge injection and the lift from the 0.1 pF clear capacitor, so the held common mode stays where it was.

When the amplifier became a 120u pair without an offset sink, the th bench had only its amplifier instances
updated. It still fed the tails 100 uA where the bias generator gives 85 uA, and it kept two 50 uA sources
whose nodes were no longer connected to anything. With that bench the SFDR at ss_cold read 69.9 dB with 3.0 pF
and 68.4 dB with 1.5 pF. The sources are now removed and the tail references are 85 uA. The th bench
(schematic) then gives:

| corner | 3.0 pF, first-cut amplifier load | 3.0 pF, 120u amplifier load, corrected bench |
|---|---|---|
| tt | 91.5 dB | 92.7 dB |
| ss_hot | 84.4 dB | 84.3 dB |
| ss_cold | 85.8 dB | 73.4 dB |
| ff_cold | 86.4 dB | 87.4 dB |
| ff_hot | 97.2 dB | 92.2 dB |

The first whole run gave 81.4 (ss_cold) to 91.4 dB (ff_hot) with 1.5 pF. The cold corner is still about 12 dB
below the others with the new amplifier as load, which we have not traced yet. Because the switch and its boost
are unchanged, the peak voltages across the devices were not simulated again.

The planted fault on the boost device still fails the th_sfdr row with 3.0 pF (4.7 dB at tt and 57.6 dB at
ff_hot with the corrected bench), and the patch applies unchanged, because the hold capacitor is outside
its lines.
