* DRICO core: twin input stages and edge combiner

* The self-bias loops of both stages are broken at the core's ports (NBIAS to NTAIL and
* PBIAS to PTAIL) and joined in drico.spice, so the loop bench can open each of them on the
* drawn core too.
.subckt drico_core INP INN HYS1 HYS0 Y YB VDDIO VSS NBIAS_A NTAIL_A PBIAS_A PTAIL_A
+ NBIAS_B NTAIL_B PBIAS_B PTAIL_B

* TWIN STAGES
* Stage B sees the pins swapped, so its rising edge is stage A's falling edge. Each stage steers
* its hysteresis by its own output state, Y for stage A and YB for stage B, so Y and YB carry
* equal loads.
xstage_a INP INN A VDDIO VSS NBIAS_A NTAIL_A PBIAS_A PTAIL_A HYS1 HYS0 Y YB drico_stage
xstage_b INN INP B VDDIO VSS NBIAS_B NTAIL_B PBIAS_B PTAIL_B HYS1 HYS0 YB Y drico_stage

* EDGE COMBINER
xcombiner A B Y YB VDDIO VSS drico_combiner

* WIRE LOADS
* Estimates for the drawn core, equal on both polarities. The extracted view has its own.
cwire_inp INP VSS 5f
cwire_inn INN VSS 5f
cwire_a A VSS 3f
cwire_b B VSS 3f

.ends drico_core
