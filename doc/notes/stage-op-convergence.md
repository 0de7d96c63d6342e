# Operating point failed at ss_cold

With the inputs fed through the 50 ohm sources and the 100 ohm resistor across the pins, the
operating point of the stage bench failed at ss_cold at every common mode, and at a few points
of tt and ss_hot: gmin stepping, source stepping and the transient op all gave up. The sense nodes
ns and ps of the start-ups were held up by 0.3u/40u PMOS devices of well under 1 uA, so they
were close to floating while the references ran. Ideal sources on the pins, a fixed OUT or an
open NMOS loop each hid the failure, which made it look like a bench problem.

Fix: the weak pull-ups are 0.3u/10u (3 uA each at 3.3 V). The op of the whole stage bench,
with stage B, the combiner and the level shifter, now converges at all five corners and cmpos
0, 0.25, 0.5, 0.75 and 1 with the configuration's own options. A 0.3u/20u pull-up still failed
at ss_cold. The rshunt option alone did not cure it.
