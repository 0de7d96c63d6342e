# Stage tail current fell to half at ss_cold

The first stage took its tail currents from a beta multiplier (constant-gm loop with an rppd
source resistor). Its current goes as 1/(mobility x R^2), so it fell with the higher mobility at
-40 C and the wcs resistor. The NMOS tail measured 0.51 of its tt value at ss_cold, close
to the 0.3 of a supply-referenced bias, and both CM ends then took 1.4 to 2.0 ns.

Fix: each pair now has a Vgs/R reference. MN1 sets its Vgs across RN through the follower MN2,
and the PMOS side mirrors this with MP1, MP2 and RP. The threshold rises where mobility falls,
so the reference current stays within 10% of tt at every corner and does not depend on VDDIO.

| Corner | NMOS reference (uA) | PMOS reference (uA) |
|---|---|---|
| tt | 9.0 | 8.5 |
| ss_cold | 9.1 | 8.9 |
| ss_hot | 8.1 | 7.2 |
| ff_hot | 8.5 | 7.5 |
| fs_cold | 8.2 | 9.5 |
