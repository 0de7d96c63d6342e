# drico_stage with a differential-pair gain stage

## Circuit

The stage is written by hand in spice/drico_stage.spice, and signoff/drico.toml takes it from
there through a [[cell]] entry. The xschem schematic of the first cut is left as it was and is no
longer simulated. The ports are those of the first cut, because the new parts add no self-bias
loop:

| Port | Direction | Function |
|---|---|---|
| INP, INN | in | Pins. OUT rises when INP is above INN |
| OUT | out | Gain-stage output, drives one combiner input |
| VDDIO, VSS | inout | I/O supply and ground |
| NBIAS, NTAIL | out, in | Break of the NMOS reference loop, joined outside the cell |
| PBIAS, PTAIL | out, in | Break of the PMOS reference loop, joined outside the cell |

The two Vgs/R references, their start-ups and the input pairs with their tails (62 and 78 uA)
are kept from the first cut. Everything else takes its current from nb or pb:

- The NMOS pair feeds two PMOS diodes (MLP1, MLP3) whose outputs put 1.25 times their current on
  S and SB. The PMOS pair feeds two NMOS diodes (MLN1, MLN3) whose outputs pull the same nodes
  down. Each signal passes through one mirror, and S rises with INP.
- Beside each pair sit two current switches on the pair's common source (MSN1, MSN2 and MSP1,
  MSP2), with their drains on the two mirror inputs. Their gates are held by narrow diodes on a
  few uA (vsn about 1.0 V, vsp about 1.3 V below VDDIO), so each switch takes its pair's tail
  only once the common mode has cut the pair off.
- RS and RSB (10k) tie S and SB to a common node x, which MX holds on the 40 uA of MIB. MX runs
  far above threshold, so x sits 1.2 to 1.7 V above VSS and the gain-stage tail keeps its
  headroom.
- The gain stage is an NMOS pair (MG1 on S, MG2 on SB) with a 100 uA tail (MGT, 48 units of MN1)
  and a PMOS mirror load (MGL1, MGL2). OUT rests near VDDIO or 0.15 to 0.8 V above VSS.

The gain pair is NMOS because the loads hold S and SB 1.1 to 1.8 V above VSS. A PMOS pair
on these levels would put its common source at S plus Vsg, 2.3 V or more at ss_cold, and leave
its tail no headroom on 2.5 V. With S held low enough for a PMOS tail, OUT would stop near S plus
Vsg, about 1.9 V at ff_hot, short of the 2.1 V it must reach at 3.6 V. Holding S at a level tied
to VDDIO moves the same problem to the low side.

## Stage figures

From `signoff sim signoff/drico.toml stage --corner C --at cmpos=0,0.5,1`, schematic. The S and
SB levels are the averages over the two judged cycles, and the S-SB swing is the extreme of
v(xstage_a.s) - v(xstage_a.sb). The current is the VDDIO current of stage A alone.

| Corner | cmpos | delay_ns | tpLH / tpHL (ns) | split_ps | OUT past threshold, high / low (mV) | S / SB level (mV) | S - SB mean (mV) | S - SB swing (mV) | supply_ua |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.006 | 0.935 / 1.005 | 70 | 1587 / 1347 | 1315 / 1316 | -0.2 | +212 / -211 | 380 |
| tt | 0.5 | 0.803 | 0.743 / 0.802 | 59 | 1651 / 1445 | 1482 / 1466 | 16.0 | +481 / -443 | 389 |
| tt | 1 | 0.950 | 0.842 / 0.948 | 107 | 1611 / 1120 | 1644 / 1636 | 7.7 | +275 / -260 | 410 |
| ss_cold | 0 | 0.846 | 0.823 / 0.846 | 22 | 1211 / 1096 | 1249 / 1249 | -0.3 | +227 / -225 | 340 |
| ss_cold | 0.5 | 0.771 | 0.721 / 0.770 | 49 | 1250 / 1142 | 1373 / 1358 | 14.4 | +429 / -402 | 348 |
| ss_cold | 1 | 0.829 | 0.768 / 0.827 | 59 | 1232 / 939 | 1496 / 1486 | 9.8 | +300 / -281 | 368 |
| ss_hot | 0 | 1.109 | 0.991 / 1.109 | 118 | 1138 / 809 | 1479 / 1480 | -0.2 | +177 / -178 | 316 |
| ss_hot | 0.5 | 0.969 | 0.860 / 0.967 | 108 | 1204 / 827 | 1594 / 1589 | 4.2 | +309 / -306 | 320 |
| ss_hot | 1 | 1.074 | 0.915 / 1.073 | 158 | 1157 / 656 | 1706 / 1703 | 2.5 | +213 / -207 | 332 |
| ff_hot | 0 | 1.233 | 1.064 / 1.232 | 168 | 1694 / 1274 | 1412 / 1412 | -0.2 | +176 / -175 | 375 |
| ff_hot | 0.5 | 0.925 | 0.821 / 0.924 | 103 | 1781 / 1331 | 1588 / 1581 | 7.3 | +386 / -369 | 384 |
| ff_hot | 1 | 1.138 | 0.932 / 1.137 | 204 | 1718 / 1033 | 1758 / 1754 | 3.9 | +222 / -214 | 402 |
| fs_cold | 0 | 0.805 | 0.792 / 0.805 | 13 | 1212 / 1097 | 1141 / 1141 | -0.2 | +221 / -219 | 359 |
| fs_cold | 0.5 | 0.727 | 0.686 / 0.726 | 40 | 1252 / 1154 | 1262 / 1245 | 16.6 | +439 / -407 | 366 |
| fs_cold | 1 | 0.801 | 0.750 / 0.799 | 49 | 1232 / 934 | 1378 / 1369 | 9.3 | +286 / -269 | 387 |

Against the first cut the stage is about 0.3 ns faster at the common-mode ends, but it misses
the 0.5 ns budget at every point. The fall is the slower edge everywhere, because OUT rests near
VDDIO but 0.15 to 0.8 V above VSS, so the falling edge has the longer way to the threshold. That costs 118 to 204 ps of split at ss_hot and ff_hot at the ends and 103 to 108 ps at
cmpos 0.5 there.

In a DC sweep of the common mode at tt and ss_hot (stage A with B and the combiner, both pins at
the common mode) S and SB are equal to within 1 mV at every point. The means in the table differ
by up to 17 mV at cmpos 0.5, where the S - SB swing is also unequal (+481 / -443 mV at tt). MG1
drains into the diode gd and MG2 into OUT, so the two nodes are not loaded alike during the edges.

The S level is not flat over the common mode. At tt it rises from 1.32 V at cmpos 0 to 1.64 V at
cmpos 1, because MTN gives 55 uA with its drain at 0.22 V and 70 uA at 1.9 V, and MTP loses 5 uA
the other way, so the current in MX rises from 28 to 47 uA. A cascode on either tail would cut
this but lifts the point where that pair turns on by 0.2 to 0.3 V, and at ss_hot the two pairs
overlap only from about 0.9 to 1.3 V now.

### Currents, ss_hot against tt

Branch currents from DC sweeps of stage A at the same cmpos 0.5 (hand runs in plain ngspice with
the kit's corner sections):

| Branch | tt (uA) | ss_hot (uA) | ss_hot / tt |
|---|---|---|---|
| MTN, NMOS tail | 61.8 | 52.3 | 0.85 |
| MTP, PMOS tail | 77.6 | 60.5 | 0.78 |
| MGT, gain tail | 95.1 | 85.2 | 0.90 |
| MX, load common node | 37.3 | 30.5 | 0.82 |
| MLP2, PMOS mirror output | 40.1 | 32.5 | 0.81 |
| MLN2, NMOS mirror output | 42.4 | 33.2 | 0.78 |
| stage A from VDDIO | 397 | 324 | 0.82 |

The references themselves lose 10% (NMOS) and 15% (PMOS) at ss_hot (see stage-bias-tracking).
The rest is the output conductance of the short tails, which see 0.8 V less supply at 2.5 V, and
it is carried into every mirror. Only the gain tail holds within 10%.

## Loops, start-up, offset and the whole receiver

Loop margins from `signoff sim signoff/drico.toml loop --corner C --at cmpos=0,0.5,1`. Stage B
gives the same figures as stage A.

| Corner | NMOS loop (deg), cmpos 0 / 0.5 / 1 | PMOS loop (deg), cmpos 0 / 0.5 / 1 | Crossover (MHz) |
|---|---|---|---|
| tt | 69.1 / 70.6 / 71.1 | 64.0 / 63.8 / 63.3 | 12.7 to 14.6 |
| ss_cold | 65.4 / 67.8 / 68.6 | 64.2 / 64.2 / 63.7 | 15.4 to 16.7 |
| ss_hot | 69.3 / 71.0 / 71.3 | 67.5 / 67.7 / 67.2 | 9.4 to 10.8 |

Both loops have lost 6 to 10 degrees against the first cut, because nb now also carries MGT and
MYS and pb carries MIB and MZS. They stay above 60 degrees at these corners.

`signoff sim signoff/drico.toml startup --corner tt,ss_cold,ss_hot --at cmpos=0,0.5,1` gave 0 bad
cycles at all nine points.

Offset from `signoff sim signoff/drico.toml ramp --corner tt --at cmpos=0,0.5,1 --samples 30`:

| cmpos | offset sigma (mV) | offset range (mV) | hysteresis range (mV) |
|---|---|---|---|
| 0 | 7.34 | -15.3 to 11.9 | 3.2 to 28.9 |
| 0.5 | 2.90 | -6.3 to 4.0 | 2.6 to 16.6 |
| 1 | 5.42 | -11.7 to 8.4 | 2.9 to 23.1 |

The offset row passes its 8 mV limit but misses the 5 mV target at cmpos 0 and 1. At a
common-mode end the mirror that carries the idle pair's switch current adds its mismatch with no
signal gain behind it, and the mirrors have only 2 to 4 um2 because a longer mirror slows the
pole at dn and dp. The hysteresis in the ramp is mostly the difference of the two stages'
offsets. Each stage now has enough gain to switch within a few mV, so on each ramp direction the
combiner follows whichever stage trips second.

Whole receiver from `signoff sim signoff/drico.toml clk --corner C --at cmpos=X --at fclk_mhz=100
--at termination=1 --at coupling=0 --samples 0`:

| Corner | cmpos | bad_cycles | duty_pct | delay_ns | merge_ps | supply_ma |
|---|---|---|---|---|---|---|
| ss_hot | 0 | 0 | 50.081 | 1.787 | 1033 | 0.673 |
| ss_hot | 1 | 0 | 50.114 | 1.766 | 983 | 0.710 |
| ss_cold | 0 | 0 | 50.116 | 1.418 | 827 | 0.717 |
| ss_cold | 1 | 0 | 50.143 | 1.397 | 789 | 0.777 |

The combiner toggles cleanly with this stage. From the A and B crossing to CLK_OUT the combiner
and level shifter take 0.59 to 0.78 ns, about as with the first cut, against 0.55 ns budgeted.

Duty under mismatch from `signoff sim signoff/drico.toml clk --corner tt --at cmpos=1 --at
fclk_mhz=100 --at termination=1 --at coupling=0 --samples 30`:

| Figure | Nominal | 30 samples |
|---|---|---|
| duty_pct | 50.04 | 47.08 to 54.79, sigma 1.71, 3 outside 47 to 53 |
| merge_split_ps (A and B crossing split) | 0.01 | 0.2 to 274.7, sigma 80.3 |
| delay_ns | 1.362 | 1.292 to 1.724 |
| supply_ma | 0.880 | 0.843 to 0.942 |

The first cut gave 45.97 to 56.25% over its 90 samples, so the spread is smaller but the row is
still missed, and the A and B crossing split is above its 60 ps sigma budget. The stage still
spends most of its delay on S and SB and on a partly switched gain pair, so the rise and fall
times still depend on the sample's offset against the 50 mV input.

## Attempts

Hand runs in plain ngspice of the stage bench (stage A with B, the real combiner and level
shifter) at ss_hot, except the last row, which is the signoff run above. Delays are tpLH / tpHL
in ns.

| Attempt | What changed | ss_hot cmpos 0 | ss_hot cmpos 1 | Kept or dropped |
|---|---|---|---|---|
| 1a | Plain NMOS pair 16u/0.45u on S, SB held by 4.7k to a 2u/1u diode | 1.64 / 1.84 | 1.52 / 1.78 | Dropped. S - SB only ±84 mV, and the Cgd of MG2 loads SB with the whole OUT swing |
| 2a | NMOS cascodes (16u) on an 8u pair, S raised to about 1.4 V, 14k loads | 1.44 / 1.37 | 1.33 / 1.34 | Dropped. The cascode sources swing 0.7 V and take the charge that OUT needs |
| 2b | As 2a with a 4u pair and 4u cascodes | 1.19 / 1.21 | not run | Dropped. Slower than 1b |
| 3a | Pair into two PMOS diodes, outputs 1:2 onto OUT, the pull-down through a further NMOS mirror, 50 uA pair | 1.23 / 1.16 | 1.22 / 1.16 | Dropped. 59 to 68 ps of split, but the extra mirror costs what the current gain saves |
| 3b | As 3a with 1:3 outputs (first figure), or 1:2 with a 75 uA pair (second) | 1.17 / 1.11, 1.14 / 1.08 | not run | Dropped. The second takes 370 uA at ss_hot, and at ff_hot it gives 1.19 / 1.02 at 443 uA |
| 1b | Plain NMOS pair 4u/0.45u, 10k loads, 100 uA tail, 4u PMOS load | 0.99 / 1.11 | 0.92 / 1.07 | Kept, figures above |

With the bulk of the PMOS input pair tied to its common source (on 2b) the S - SB swing halved
and the delay rose to 1.58 ns, so that was dropped as well.

## Why the delay misses

At ss_hot and a common-mode end one pair steers only about 9 uA into each side for 100 mVppd at
the pins (gm/I of the PMOS pair is about 11 there). With about 15 fF on each of S and SB, plus
the Miller charge of MG2, the differential crosses 0.35 to 0.48 ns after the pins, of which about
0.19 ns is the mirror pole at dn. The gain pair then sees S - SB rise at about 0.5 V/ns and
switches only part of its 100 uA until S - SB passes about 0.4 V, while OUT carries about 27 fF
and must move 0.8 to 1.7 V. A gain stage that switched 150 uA at the S - SB crossing would still
leave the stage at about 0.65 ns at ss_hot. More tail current in the pairs is the lever, but each
factor of 1.5 costs about 100 uA per stage, over the 0.45 mA limit.

## Open items

- Stage delay 0.73 to 1.23 ns against 0.5 ns, and whole-receiver delay 1.40 to 1.79 ns at
  ss_cold and ss_hot and 1.36 ns at tt, cmpos 1, against 1.1 ns.
- Split over 100 ps at ss_hot and ff_hot (worst 204 ps at ff_hot, cmpos 1) and at tt, cmpos 1
  (107 ps).
- Currents fall by 15 to 22% from tt to ss_hot except the gain tail.
- Offset sigma 7.34 mV at cmpos 0 against the 5 mV target.
- Duty under mismatch 47.08 to 54.79% at tt, cmpos 1, and an A and B crossing split of 80 ps
  sigma against 60 ps.
- Not run: loop and start-up at ff_hot and fs_cold, the clk bench at ff_hot and fs_cold, at
  tt cmpos 0 and at cmpos 0.5 anywhere, duty under mismatch at cmpos 0 and 0.5, the noise bench,
  the handover points, and the block benches of the combiner and level shifter.
