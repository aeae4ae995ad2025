# Track-and-hold: held common mode 60 mV low

Charge injection and gate feedthrough of the bootstrapped switch, together with the input pulled during turn-off, leave both held values about 60 mV below the input common mode (0.69 V for vcm 0.75 V). The distortion this causes is common to both sides, but the amplifiers A and B are biased for 0.75 V at their inputs, and at ss_cold their tails lose headroom. The SFDR with the amplifier load then fell from 67 dB just after the hold edge to 61.6 dB at the sampling instant, while the same corner with a 60 fF load gave 93 dB. A 0.1 pF MIM capacitor from the delayed clear clock to each hold node now lifts the held value back after the switch is off. The held common mode is 0.747 V at tt and the SFDR at ss_cold is 81 dB.
