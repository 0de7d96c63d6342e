# Layout flow: drico_core in Magic

drico_core is drawn by one Magic Tcl script, layout/drico_core.tcl, with Magic's own IHP device generators and plain paint. It draws drico_stage once and places it twice, stage A left of drico_combiner and stage B right of it as the mirror image, so that A and B, and Y and YB, see the same devices and wiring. Device sizes come from spice/drico_stage.spice and from the combiner's xschem netlist (build/netlist/drico_combiner.spice). The script checks that every device of the stage netlist is drawn with all its fingers and that every finger sits between its own drain and source.

## Flow

`make layout` runs Magic in batch on the script. It writes build/layout/drico_core.gds, adds EXTBlock over the rppd bodies (layout/add_extblock.py), runs Magic's full DRC and stops with exit 1 on any Magic error. layout/plot_layout.py then draws doc/drico_core_layout.png. The same target writes the LVS schematic build/netlist/drico_core_lvs.spice, which is spice/drico_core.spice without its plain wire-load capacitors, together with the stage and combiner netlists.

signoff/drico_core.toml (kind analog) judges the drawn core with the corners tt, ss_hot and ff_hot of signoff/drico.limits.toml. Its one row, core_delay, holds the delay from the pin crossing to the Y/YB crossing under 1.5 ns (bench/core.sp: three clock cycles of 100 mVppd at VDDIO/2 through 50 Ω with 100 Ω across the pins, 10 fF on Y and YB, the third cycle judged). The planted fault tests/faults/core_missing_contact.patch leaves out the via stack that joins each stage's OUT to the combiner input.

The stage is drawn in rows of one-finger generator cells that share their contacts. A row is written as a list of contact nets and fingers, so a section is redrawn by changing its lists. Metal 2 and metal 4 run vertically (risers from contacts and gates, spines), metal 3 and metal 5 horizontally (tracks, buses between sections).

## Floorplan

The stage's middle VSS rail lies on the combiner's, so VSS runs straight through the core. NMOS rows hang below it and PMOS rows stand on the stage's middle VDDIO rail 3 µm above, which the core joins to the combiner's VDDIO rail beside it. The band between the middle rails is kept this narrow because S, SB, OUT and the pair drains cross it. From the outer edge inwards the stage holds:

- the references and start-ups, with RN and RP (snakes of ten segments) at the outer edge and MP2 in its own well tied to pb,
- the gain tail MGT in four rows, with the load source MIB in two rows above it,
- the input pairs M1/M2 and M3/M4, each interleaved ABBA with a shorted dummy at each end and its current switches beside it, and the tails MTN and MTP in two rows each,
- the output block: the left mirror (MLN1/MLN2, MLP1/MLP2) ending on S, the gain pair MG1/MG2 with MGL1/MGL2, and the right mirror (MLN4/MLN3, MLP4/MLP3) starting on SB. RS and RSB lie under the mirrors as mirror images, each with its upper end right under the S or SB contact, and MX sits under them on x.

Substrate ties run along the outer and middle VSS rails over the whole width, and the rppd rings are ties too. N-well ties run along both VDDIO rails. INP and INN run on metal 3 below the stages, stage B taking them the other way round. Each stage's OUT leaves at its inner edge on metal 5 and reaches the combiner's A or B track through a metal 2 jog in the 1 µm gap.

| Port | Layer | Place |
|---|---|---|
| INP, INN | Metal3 | buses below the stages, 3 µm left and right of the centre |
| Y, YB | Metal1 | combiner output straps right and left of the axis |
| VDDIO | Metal1 | combiner VDDIO rail |
| VSS | Metal1 | combiner VSS rail |
| NBIAS_A, PBIAS_A, NTAIL_A, PTAIL_A | Metal3 | tracks of stage A's references |
| NBIAS_B, PBIAS_B, NTAIL_B, PTAIL_B | Metal3 | the mirrored tracks of stage B |

## Results

All figures are from `make netlist layout` followed by `signoff run signoff/drico_core.toml`, which ended in SIGNOFF PASS, and `signoff extract signoff/drico_core.toml`.

| Check | Result |
|---|---|
| Cell size | 277.91 × 46.08 µm (12,806 µm²) |
| DRC, kit deck | 0 errors |
| LVS | 110 devices and 14 ports match |
| Extracted wiring | 832.5 fF in all |
| core_delay, extracted (tt, ss_hot, ff_hot) | 0.958, 1.210, 1.064 ns |
| core_delay, schematic (`signoff sim signoff/drico_core.toml core --schematic`) | 0.833, 1.055, 0.929 ns |
| Y/YB split and swing, extracted | 3.2 to 6.0 ps, full swing at every corner |
| Fault core_missing_contact | caught by LVS: 60 nets in the layout against 58, with a and b unmatched |

Extracted wiring capacitance of the signal nets, summed over every capacitor on the net:

| Net | Stage A | Stage B |
|---|---|---|
| A, B (stage outputs, combiner included) | 8.71 fF | 8.75 fF |
| S | 5.86 fF | 5.86 fF |
| SB | 5.88 fF | 5.88 fF |
| Y, YB | 1.00 fF | 1.00 fF |

At ss_hot the schematic's delay grows by about 19 ps for each fF on A and B, 11 ps/fF on S and SB and 3 ps/fF on each pair drain, while 27 fF on the gain tail t changes nothing. The floorplan is set by these figures. About 5 fF of A is the combiner's own input track.

The kit deck ran the latch-up rule and the wide-line spacing rules on the core, with `PreCheck DRC enabled: false`. The FEOL pass logged `Executing rule LU.b`, and the BEOL pass logged `Executing rule M1.e` and `M1.f`, the same pair for Metal2 to Metal5, and `Executing rule TM2.b` and `TM2.bR`. The core uses Metal1 to Metal5 and no TopMetal2.

## Traps

- Magic has commands named `port`, `wire`, `snap` and `route`. A proc of the same name replaces the command and breaks the generators, so the procs are named `pin`, `strap` and `on_grid`.
- Magic carries on after an error in a batch script and exits 0. The script catches errors and leaves through `exit 1`.
- `magic::gencell` places an instance by its bounding box. `device` finds the gate in the generated cell and places it with `getcell ... child <gate centre> parent <x y>`.
- Once Magic's DRC has checked a cell, `gds write` leaves out the pSD over rppd. The GDS is written before Magic's DRC runs.
- Magic writes rppd without EXTBlock (111/0), and the snake generator leaves 0.13 µm of poly out before its last end contact. add_extblock.py adds EXTBlock and closes gaps under 0.32 µm, and the script paints the missing poly.
- LVS reported RS as 19.3 µm against 19 µm. Magic extracts a snake as its segments plus 0.48 µm for each bend and 0.4 µm for its heads, and the segment length is now computed from that.
- Two via pads closer than a pad and a half, joined by a 0.3 µm riser or track, leave a notch under 0.21 µm (M2.b, M3.b). Such joins are drawn as wide as the pads.
- A gate exit beside a contact riser going the same way came 0.09 µm from it at L = 0.5 µm. Those exits leave past the last contact, in the middle of a 1.2 µm diffusion break.
- The contacts of 0.3 µm fingers are under the Metal1 minimum area (M1.d). They are widened sideways, away from the gate buses.
- A label in the top cell with no paint of its own is moved to space by Magic. Each port label has a small piece of its metal under it.
- Tie contacts drawn in the top cell over those of the cells break Magic's rule on overlapping contacts. The rails between stages and combiner are joined on metal only.
- A stage placed twice would carry the same subcell labels on two nets of the flattened layout (OUT on A and B). Only the top cell is labelled.
- With the stage's band as tall as the combiner's rails (8.8 µm) and the mirrors, loads and gain stage in separate columns, S and SB carried 18 to 21 fF and the extracted delay at ss_hot was 1.62 ns. The output block and the 3 µm band brought it to 1.21 ns.
