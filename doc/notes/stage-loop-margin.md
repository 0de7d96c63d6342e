# Reference loops at 46 degrees

The Vgs/R references are two-pole loops: the high-impedance drain node (NBIAS or PBIAS) and the
reference node nb or pb, which carries the gates of the 60u and 70u tails behind 1/gm of the
follower. With 4u x 4u gate capacitors on NBIAS and PBIAS the margins at tt, cmpos 0.5, were 46
and 56 degrees at about 30 MHz.

Fix: CN is 7u x 7u (NMOS, to VSS) and CP is 6u x 6u (PMOS, to VDDIO, because PBIAS sits at
0.6 V at ss_cold where an NMOS capacitor would be depleted). MN2 was widened to 12u, which raises
the nb pole. The crossover is now 9 to 17 MHz and the margin at least 69 degrees at every corner
and common mode.
