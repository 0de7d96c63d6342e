# Layout flow: drico_core in Magic

drico_core is drawn by one Magic Tcl script, layout/drico_core.tcl, with Magic's own IHP device generators and plain paint. It draws drico_stage once and places it twice, stage A left of drico_combiner and stage B right of it as the mirror image, so that A and B, and Y and YB, see the same devices and wiring. Device sizes come from the xschem netlists build/netlist/drico_stage.spice and build/netlist/drico_combiner.spice. The script checks that every device of both netlists is drawn with all its fingers and that every finger sits between its own drain and source.

## Flow

`make layout` writes the stage and combiner netlists if they are stale and runs Magic in batch on the script. It writes build/layout/drico_core.gds, adds EXTBlock over the rppd bodies (layout/add_extblock.py), runs Magic's full DRC and stops with exit 1 on any Magic error. The same target writes the LVS schematic build/netlist/drico_core_lvs.spice, which is spice/drico_core.spice without its plain wire-load capacitors, together with the stage and combiner netlists. LAYOUT_DIR and NETLIST_DIR move the script's output and input folders, which is how a trial netlist is drawn without touching build/. `make layout-plot` redraws the core and then draws doc/drico_core_layout.png with layout/plot_layout.py. CI does not draw the picture.

signoff/drico_core.toml (kind analog) judges the drawn core with the corners tt, ss_hot and ff_hot of signoff/drico.limits.toml. Its one row, core_delay, holds the delay from the pin crossing to the Y/YB crossing under 1.5 ns (bench/core.sp: three clock cycles of 100 mVppd at VDDIO/2 through 50 Ω with 100 Ω across the pins, 10 fF on Y and YB, the third cycle judged). The planted fault tests/faults/core_missing_contact.patch leaves out the via stack that joins each stage's OUT to the combiner input. signoff/drico.toml uses the same GDS and LVS schematic for the whole receiver. `make signoff` draws the core and runs drico_schematic.toml, drico_core.toml and drico.toml in that order.

The stage is drawn in rows of one-finger generator cells that share their contacts. A row is written as a list of contact nets and fingers, so a section is redrawn by changing its lists. Metal 2 and metal 4 run vertically (risers from contacts and gates, spines), metal 3 and metal 5 horizontally (tracks, buses between sections).

## Floorplan

The stage's middle VSS rail lies on the combiner's, so VSS runs straight through the core. NMOS rows hang below it and PMOS rows stand on the stage's middle VDDIO rail 3 µm above, which the core joins to the combiner's VDDIO rail beside it. The band between the middle rails is kept this narrow because S, SB, OUT and the pair drains cross it. From the outer edge inwards the stage holds:

- the references and start-ups, with RN and RP (snakes of ten segments) at the outer edge and MP2 in its own well tied to pb,
- the gain tail in four rows, each holding twelve fingers of MGT on nb, ten of MGT2 on ng and one of its diode MGD, with the load source MIB in two rows of eight above it and the slave MGS (two fingers a row) at the end of those rows, ng reaching the tail rows on its own spine and metal 5 bus,
- the tail lending block: MSNR, MAN and MDN in one NMOS row on the csn track of the NMOS pair row, MSPR, MAP and MDP in one PMOS row on the csp track, and RAP, RAN, RDP and RDN (snakes of two and six segments) under the NMOS row. mdp and mdn leave on metal 5 buses for the feeds, and the gates of MSNR and MSPR come down from the vsn and vsp buses,
- the input pairs M1/M2 and M3/M4, each interleaved ABBA with a shorted dummy at each end, and the tails MTN and MTP in two rows each. The NMOS pair row carries only dp and dpb and the PMOS pair row only dn and dnb, so no pair drain crosses the band here. The drain tracks run 1.8 µm off the csn or csp track in the row centre, and the right gutter takes the drains, csn, csp, vsn and vsp to metal 5. Each pair row holds only its pair and the diode MZ or MY, so further devices on the pair drains can go at the row ends by widening the section,
- the output block: the left mirror (MLN1/MLN2, MLP1/MLP2) around S with the feeds MBN1 and MBP1 between its rows and its gutter, the gain pair MG1/MG2 with its load MGL1/MGL2, and the right mirror (MLN4/MLN3, MLP4/MLP3) around SB with MBN2 and MBP2 as the mirror image. The current switches MSN1 and MSP1 stand in their own rows between the left feeds and the left gutter, and MSN2 and MSP2 as the mirror image right of the right feeds. Each switch drain lands on the mirror input's own track (dn, dp, dnb or dpb), which crosses the feed rows to the gutter anyway, so the switches add one contact to each mirror input and nothing to S or SB. Each mirror gutter holds, from the outer edge, the switch gates (vsn and vsp in one column), the switch sources (csn and csp in one column) and the two mirror inputs. The feeds join the mirror's own S or SB tracks, and their degeneration resistors (snakes of three segments) hang under the feed NMOS rows. RS and RSB lie under the mirrors as mirror images, each with its upper end right under the S or SB contact, and MX sits under them on x,
- the output clamp at the inner edge, where OUT leaves. MCN and MCP share a column with their drain node cd, their gates leaving upward and their sources downward to the source resistors. RD lies flat in the band between them, from the cd spine to a metal 4 riser that meets OUT's metal 5 bus. RG (a snake of nine segments) hangs under MCN with its cd end at the top, so that its body and the cg spine load cg rather than cd. RSN and RSP (snakes of two segments, both ends at the foot) stand beside RG; RSP is a substrate device like every rppd, so MCP's source reaches it on a spine through the band.

The mirrors and the gain pair have one finger per device, so they cannot be interdigitated. Each of these pairs is drawn with its two drains facing across a 1.2 µm diffusion break and a shorted dummy outside each source, so that both fingers have the same neighbours and the dummies add nothing to S, SB, OUT or gd. The gain pair's dummies sit on the tail node t.

Substrate ties run along the outer and middle VSS rails over the whole width, and the rppd rings are ties too. Every rppd stands below the middle VSS rail, out of the n-well, so RAP, RDP, RBP1 and RBP2 reach the middle VDDIO rail and the sources of MAP, MDP, MBP1 and MBP2 across the band on metal 4. RD is the one rppd without a ring, because the band has no room for one. Its body lies 0.64 µm above the tie implant of the middle VSS rail. N-well ties run along both VDDIO rails. INP and INN run on metal 3 below the stages, stage B taking them the other way round. Each stage's OUT leaves at its inner edge on metal 5 and reaches the combiner's A or B track through a metal 2 jog in the 1 µm gap.

The combiner's latch devices M1 to M8 are placed by name. Its squaring inverters are found in build/netlist/drico_combiner.spice by their connections, as a chain from A or B to Y or YB of NMOS to VSS and PMOS to VDDIO sharing gate and drain. Each inverter is drawn with the finger count of its netlist, NMOS and PMOS fingers on their own rows, gates joined by a poly bar at the side's track height and drains by a metal 1 bar that runs on to the next inverter's gate. The last inverter of each chain is nearest the axis. Both chains must have the same sizes, or the script stops.

| Port | Layer | Place |
|---|---|---|
| INP, INN | Metal3 | buses below the stages, 3 µm left and right of the centre |
| Y, YB | Metal1 | inner drain bar of the last squaring inverter, right and left of the axis |
| VDDIO | Metal1 | combiner VDDIO rail |
| VSS | Metal1 | combiner VSS rail |
| NBIAS_A, PBIAS_A, NTAIL_A, PTAIL_A | Metal3 | tracks of stage A's references |
| NBIAS_B, PBIAS_B, NTAIL_B, PTAIL_B | Metal3 | the mirrored tracks of stage B |

## Results

The figures below are from f8b29d9 on the layout branch, which draws the merged sheet of main at 063c5c4 (degenerated clamp, gain-tail slave) with the current switches in the mirror sections and the lending block left of the input pairs. DRC, LVS and the fault come from `make netlist build/netlist/drico_core_lvs.spice layout` followed by `signoff run signoff/drico_core.toml --only drc -j 2`, `--only lvs` and `--only faults`, each of which passed.

| Check | Result |
|---|---|
| Cell size | 481.30 × 46.25 µm |
| DRC, Magic | 0 errors in the full style |
| DRC, kit deck | 0 errors in the FEOL, BEOL and maximal passes |
| LVS | 164 devices and 14 ports match |
| Extracted wiring | 1312.2 fF in all |
| Fault core_missing_contact | caught by LVS, with a and b unmatched |

The clock bench of the whole receiver runs on the extracted core (build/extracted/drico_core_merged.spice from `make build/extracted/drico_core_merged.spice`) in signoff/drico.toml. Each layout below was run at ss_hot, terminated, with `signoff sim signoff/drico.toml clk --corner ss_hot --at cmpos=0,1 --at fclk_mhz=100 --at termination=1 --at coupling=0 --samples 0 -j 2`, and the wiring comes from `python3 layout/net_caps.py build/extracted/drico_core.spice` (stage A, fF):

| Layout | dp | dpb | dn | dnb | S | SB | A | delay_ns, cmpos 0 | delay_ns, cmpos 1 |
|---|---|---|---|---|---|---|---|---|---|
| 063c5c4, switches in the pair rows | 25.34 | 29.39 | 28.24 | 30.91 | 7.28 | 7.37 | 11.80 | 1.465 | 1.511 |
| 8c6853e, switches in the mirror sections | 21.21 | 26.68 | 24.15 | 28.23 | 7.38 | 7.48 | 12.14 | 1.448 | 1.490 |
| d2912a5, drain tracks off csn and csp, free bus slots | 16.64 | 20.07 | 21.50 | 25.87 | 7.35 | 7.44 | 12.22 | 1.430 | 1.443 |
| f8b29d9, lending block left of the pairs | 13.79 | 17.31 | 19.36 | 23.64 | 7.35 | 7.44 | 12.22 | 1.414 | 1.417 |

Every row of these runs had no bad cycles, the duty cycle stayed at 50.01% and the current at 0.835 and 0.860 mA. The schematic reads 1.233 and 1.220 ns with the same command and `--schematic`, so extraction still adds 181 and 197 ps. The unterminated and AC-coupled benches, tt, ff_hot and bench/core.sp were not run on these layouts. The aim is 1.38 ns at both common modes, so the extracted core is still 34 to 37 ps too slow.

Each step takes wiring off the mirror inputs:

- With the switches beside the mirror feeds, each pair drain has contacts in one pair row only and crosses the band once, in the mirror gutter. csn, csp, vsn and vsp reach the mirror sections on metal 5 (at 56.0, 65.7, 30.8 and 26.6 fF on f8b29d9), which costs nothing on the signal path. The wider right mirror section lengthens the OUT bus, which put 0.34 fF on A and B.
- Moving the pair drain tracks from 0.9 to 1.8 µm off the common-source track, and leaving a free metal 5 slot beside dp, dpb, dn and dnb, took 4 to 7 fF off each. The x bus had coupled 6.0 fF into dpb and the t bus 3.7 fF into dp.
- With the lending block left of the input pairs, the dp, dpb, dn and dnb buses no longer pass over it. Its switch gates now come from the vsn and vsp buses rather than from the pair rows' tracks.

The figures of the layout before the lending block (57dc138, with RD and the clamp at 0.82/0.45 and 2.25/0.4 µm) were:

| core_delay | tt | ss_hot | ff_hot |
|---|---|---|---|
| extracted (`signoff run signoff/drico_core.toml`) | 0.547 ns | 0.791 ns | 0.558 ns |
| schematic of bench/core.sp (`signoff sim signoff/drico_core.toml core --schematic --corner tt,ss_hot,ff_hot`) | 0.479 ns | 0.684 ns | 0.492 ns |
| Y/YB split, extracted | 0.15 ps | 0.10 ps | 0.07 ps |
| Y swing, extracted | 99.8% | 100.0% | 95.4% |

Extraction adds 68 ps at tt and 107 ps at ss_hot. Before RD, with the clamp drains on OUT, it added 67 and 126 ps, and the extracted delays were 0.533, 0.810 and 0.550 ns. The schematic is 13 to 14 ps slower at tt and ff_hot and unchanged at ss_hot, because OUT now settles further from the trip at the faster corners. The extracted core is 14 and 8 ps slower at tt and ff_hot and 19 ps faster at ss_hot, where the 3.6 fF taken off A and B counts most.

The clock bench of the whole receiver, on the extracted core of that layout, was run at cmpos 0 with `signoff sim signoff/drico.toml clk --corner ss_hot,tt --at cmpos=0 --at fclk_mhz=100 --samples 0 -j 2`, which runs each corner terminated, unterminated and AC-coupled:

| clk, 100 MHz, cmpos 0 | delay_ns | duty_pct | supply_ma |
|---|---|---|---|
| ss_hot, terminated | 1.343 | 50.03 | 0.720 |
| tt, terminated | 0.916 | 50.00 | 1.158 |
| ss_hot, unterminated | 1.256 | 50.03 | 0.708 |
| tt, unterminated | 0.862 | 49.99 | 1.106 |
| ss_hot, AC-coupled | 1.261 | 50.04 | 0.736 |
| tt, AC-coupled | 0.855 | 50.00 | 1.144 |

Every row of the bench was met, with no bad cycles. The terminated delay at ss_hot fell from 1.373 ns before RD. The receiver current at tt, terminated, is 1.158 mA against the 1.2 mA limit.

Extracted wiring capacitance of the matched nets on f8b29d9, summed over every capacitor on the net, comes from `make build/extracted/drico_core_merged.spice` and then `python3 layout/net_caps.py build/extracted/drico_core.spice`:

| Nets | First | Second | Mismatch |
|---|---|---|---|
| A, B (stage outputs, combiner included) | 12.22 fF | 12.25 fF | 0.03 fF |
| S, SB of stage A | 7.35 fF | 7.44 fF | 0.09 fF |
| S of stage A and of stage B | 7.35 fF | 7.35 fF | 0.00 fF |
| Y, YB | 0.99 fF | 0.99 fF | 0.00 fF |
| dp, dpb of stage A | 13.79 fF | 17.31 fF | 3.52 fF |
| dn, dnb of stage A | 19.36 fF | 23.64 fF | 4.28 fF |
| cg of stage A and of stage B | 6.65 fF | 6.65 fF | 0.00 fF |
| cd of stage A and of stage B | 2.93 fF | 2.93 fF | 0.00 fF |

A and B match because the stages are one cell placed twice. The largest coupling left on dn and dnb is to csp (8.4 and 9.0 fF), and on dp and dpb to csn (3.7 and 4.2 fF). Most of it lies inside the interleaved pair rows, where every drain contact stands between two common-source contacts. dpb and dnb still reach the right mirror's outer gutter on metal 5 past the whole output block, which is most of their excess over dp and dn, and dnb couples 2.0 fF into mdp. These differences are the same in both stages and act on both edges alike. On an earlier stage the delay at ss_hot grew by about 19 ps for each fF on A and B and 11 ps/fF on S and SB, and the floorplan keeps those nets short.

## DRC rules on the core

The DRC log that signoff writes under build/signoff/drico_core/drc/ shows that the kit deck ran the latch-up rule and the wide-line spacing rules on the core, with `PreCheck DRC enabled: false`:

- front.log (FEOL pass) has `Starting 7.2 Latch-up table` and then `Executing rule LU.b`, which the report names "Max. space from any portion of N+Activ inside PWell to an pSD-PWell tie is 20.0 um".
- back.log (BEOL pass) has `Executing rule M1.e` and `Executing rule M1.f`, the same pair for Metal2 to Metal5, and `Executing rule TM1.b`, `TM2.b` and `TM2.bR`. M1.e is the 0.22 µm spacing for a line wider than 0.15 µm over a parallel run of 1 µm, and M1.f the 0.6 µm spacing for a line wider than 5 µm over 10 µm.
- extra.log (the maximal deck) lists LU.a, LU.c, LU.c1, LU.d and LU.d1 with 0 errors, and no LU.b.

front.lyrdb, back.lyrdb and extra.lyrdb hold no violation. The core uses Metal1 to Metal5 and no TopMetal, so TM1.b, TM2.b and TM2.bR have nothing to check.

## Trying other combiner netlists

The combiner section was drawn from two trial netlists while the squaring inverters were being sized. One had a chain of two inverters per side (6u/2u in two fingers, then 4.5u in three fingers over 1.5u in one), the other single 8u/2.6u fingers. Both passed Magic's DRC, the kit deck and LVS, drawn with `LAYOUT_DIR=<trial>/layout NETLIST_DIR=<trial>/netlist magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/drico_core.tcl` and checked with `signoff run <trial>/core.toml --only drc,lvs` on a configuration that names the trial GDS and LVS schematic.

## Traps

- Magic has commands named `port`, `wire`, `snap` and `route`. A proc of the same name replaces the command and breaks the generators, so the procs are named `pin`, `strap` and `on_grid`.
- Magic carries on after an error in a batch script and exits 0. The script catches errors and leaves through `exit 1`.
- `magic::gencell` places an instance by its bounding box. `device` finds the gate in the generated cell and places it with `getcell ... child <gate centre> parent <x y>`.
- Once Magic's DRC has checked a cell, `gds write` leaves out the pSD over rppd. The GDS is written before Magic's DRC runs.
- Magic writes rppd without EXTBlock (111/0), and the snake generator leaves 0.13 µm of poly out before its last end contact. add_extblock.py adds EXTBlock and closes gaps under 0.32 µm, and the script paints the missing poly.
- Magic extracts a snake as its segments plus 0.48 µm for each bend and 0.4 µm for its heads, and the segment length is computed from that. A segment off the 0.01 µm grid (3.515 µm for RAP in three segments, 9.035 µm for RDP in five) came out 0.23 µm longer for each bend, so the script refuses such segment counts. RAP and RAN use two segments and RDP and RDN six. A single straight segment (RD) is extracted at its drawn length, so it is drawn at the netlist's length.
- Magic extracts each rppd body as a floating net (an Rfloat line in the extracted netlist) with 2 to 18 fF to VSS. The kit's rppd model already puts the body capacitance on the two ends, so these nets change no figure.
- Two via pads closer than a pad and a half, joined by a 0.3 µm riser or track, leave a notch under 0.21 µm (M2.b, M3.b). Such joins are drawn as wide as the pads.
- A gate exit beside a contact riser going the same way came 0.09 µm from it at L = 0.5 µm. Those exits leave past the last contact, in the middle of a 1.2 µm diffusion break.
- The contacts of 0.3 µm fingers are under the Metal1 minimum area (M1.d). They are widened sideways, away from the gate buses.
- A label in the top cell with no paint of its own is moved to space by Magic. Each port label has a small piece of its metal under it.
- Tie contacts drawn in the top cell over those of the cells break Magic's rule on overlapping contacts. The rails between stages and combiner are joined on metal only.
- A stage placed twice would carry the same subcell labels on two nets of the flattened layout (OUT on A and B). Only the top cell is labelled.
- Tcl divides integers as integers. A finger width is taken as w/ng in floating point, because w=4u with ng=8 gave fingers of 0 µm.
- A track registered by `land` or a `t` spine point runs between every point of its net at that height, so the gate and supply ends of the two feed columns, which share heights, join their spines through `c` points (metal 2 to 4, no track).
- SPICE names are not case-sensitive. A trial combiner whose inner inverter node was called yb was the same net as the port YB, and LVS failed on it. Inner nodes of the combiner need names of their own.
- With the stage's band as tall as the combiner's rails (8.8 µm) and the mirrors, loads and gain stage in separate columns, S and SB carried 18 to 21 fF and the extracted delay at ss_hot was 1.62 ns. The output block and the 3 µm band brought it to 1.21 ns on the earlier stage.

## Merged fingers for the receiver's rows

Magic extracts every finger as its own device, 446 MOS fingers for the 116 devices of the schematic, and ngspice spends most of a run evaluating them. A clk run on that netlist took about 120 s of CPU, three times the schematic's. layout/merge_fingers.py joins the fingers that share gate, bulk, both channel nets, W and L into one device with m equal to their count, and shares their junction areas and perimeters out per net, so the netlist keeps every capacitor and every junction. The kit's mismatch models scale with m, as they do with the schematic's one device of many fingers. `make signoff` writes build/extracted/drico_core_merged.spice from `signoff extract signoff/drico_core.toml drico_core`, and signoff/drico.toml names it as the extracted view of drico_core, which signoff holds to the schematic.

| clk bench, extracted core | delay_ns | duty_pct | supply_ma | CPU per run |
|---|---|---|---|---|
| ss_hot, cmpos 0, every finger | 1.3729 | 50.034 | 0.70757 | about 120 s |
| ss_hot, cmpos 0, merged | 1.3728 | 50.034 | 0.70757 | about 37 s |
| tt, cmpos 0, every finger | 0.9036 | 49.996 | 1.1230 | about 120 s |
| tt, cmpos 0, merged | 0.9036 | 49.996 | 1.1230 | about 37 s |

The rows with every finger come from an interrupted `signoff run signoff/drico.toml` on Magic's own extraction, the merged ones from `signoff sim signoff/drico.toml clk --corner ss_hot,tt --at cmpos=0 --at fclk_mhz=100 --samples 0`.
