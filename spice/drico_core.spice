* DRICO core: twin input stages and edge combiner

.subckt drico_core INP INN Y YB VDDIO VSS

* TWIN STAGES
* Stage B sees the pins swapped, so its rising edge is stage A's falling edge.
xstage_a INP INN A VDDIO VSS nbias_a nbias_a pbias_a pbias_a drico_stage
xstage_b INN INP B VDDIO VSS nbias_b nbias_b pbias_b pbias_b drico_stage

* EDGE COMBINER
xcombiner A B Y YB VDDIO VSS drico_combiner

* WIRE LOADS
* Estimates for the drawn core, equal on both polarities.
cwire_inp INP VSS 5f
cwire_inn INN VSS 5f
cwire_a A VSS 3f
cwire_b B VSS 3f

.ends drico_core
