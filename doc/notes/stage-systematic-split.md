# Rise and fall split of 400 ps at the CM ends

At cmpos 0 the pull-up current reaches OUT through the NMOS cross mirror MXN/MXNO and then the
PMOS mirror, while the pull-down goes through MPD/MNO only. With 0.45u NMOS mirrors the cross
mirror output sat at the PMOS diode voltage, about 1.4 V above its input diode, and carried 27%
more current. The output NMOS at OUT = VDDIO/2 carried 22% more than its diode. The resulting
systematic offset of several mV gave a split of 400 ps at tt, cmpos 0, and reversed at cmpos 1.

Fix:
- the cross mirror outputs have cascodes, MXNC with its gate on NBIAS and MXPC with its gate on
  PBIAS. Each reference node sits one Vgs above the mirror diode voltage, so the cascode holds
  the mirror drain within about 0.1 V of its diode at every corner;
- MPD and MNO have L 0.8u, where their channel-length modulation matches that of the 0.4u PMOS
  output (8.6% against 5.6% for 0.9 V), and MNO is 4% narrower to take up the rest.

The split is now 56 to 85 ps at tt and at most 142 ps at fs_cold, cmpos 1 (see the results in
stage-design).
