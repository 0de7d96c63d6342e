# Layout flow: drico_combiner in Magic

drico_core will be drawn by one Magic Tcl script, layout/drico_core.tcl, with Magic's own IHP device generators and plain paint. For now it draws drico_combiner, the block whose topology is settled, so that the stages can later be placed on both sides of it. The script reads the device sizes from build/netlist/drico_combiner.spice, so a size change in the schematic needs no edit of the layout.

## Flow

`make layout` runs Magic in batch on the script. It writes build/layout/drico_combiner.gds, runs Magic's full DRC on the cell and stops with exit 1 on any Magic error. layout/plot_layout.py then draws build/layout/drico_combiner.png with the kit's layer colours through the klayout module of $PYTHON_EXE.

The script is built from small procs:

- `device` places one generator cell (one cell for each parameter set) with its gate centre at a given point, and `pair` places two equal devices mirrored about an axis.
- `substrate_tie` and `well_tie` draw an hv tie strip with its metal 1 rail.
- `strap` draws a straight wire, `via` a via stack, and `pin` a port label on metal in the top cell.
- `nmos_pair`, `pmos_mirror` and an rppd call show the stage primitives. They are drawn on a test cell with `LAYOUT_CELLS=drico_primitives LAYOUT_DIR=<run folder>`, which is not committed.

signoff/drico_combiner_layout.toml (kind analog) judges the drawn cell on its own, with the corners tt, ss_cold and ff_hot of signoff/drico.limits.toml. Its one row holds the squaring trip point within 0.1 V of VDDIO/2 with A and B tied (bench/combiner_trip.sp). `signoff extract signoff/drico_combiner_layout.toml` writes the extracted netlist to build/extracted/.

## Floorplan

Stage A's side is drawn at x < 0 and stage B's side is its mirror image, so A and B, and Y and YB, see the same devices and wiring. The rows from the bottom are:

- the VSS rail on a substrate tie strip over the whole width,
- the NMOS, with their diffusion tops aligned and the starving devices (M2, M6, 14 µm long) outside,
- a channel with the A and B tracks in metal 2,
- the PMOS in one n-well,
- the VDDIO rail on an n-well tie strip over the whole width.

The squaring inverters sit next to each other at the axis and the latch devices one column further out, each latch device sharing its source contact with its starving device. Every inverter and latch PMOS gate is joined to the NMOS gate below it by poly across the channel. Each track runs from its own edge (A at the left, B at the right) to the far latch gate, so both carry the same length of metal. The starving gates reach their rails on metal 3. Every N+ area outside the well is within 1.5 µm of the substrate tie (LU.b allows 20 µm).

| Port | Layer | Place |
|---|---|---|
| A | Metal2 | left edge, on track A |
| B | Metal2 | right edge, on track B |
| YB, Y | Metal1 | output straps left and right of the axis |
| VDDIO | Metal1 | top rail |
| VSS | Metal1 | bottom rail |

## Results

All figures are from `signoff run signoff/drico_combiner_layout.toml` after `make netlist layout`, which ended in SIGNOFF PASS.

| Check | Result |
|---|---|
| Cell size | 38.17 × 10.19 µm (388.95 µm²) |
| DRC, kit deck (FEOL, BEOL and maximal rule set) | 0 errors |
| LVS | circuits match uniquely, 12 devices |
| Extracted wiring | 19.55 fF in all, with A 5.01 fF, B 5.05 fF, Y 1.00 fF and YB 1.00 fF |
| Trip point against VDDIO/2, extracted | −0.051 V (ss_cold), +0.005 V (tt), +0.068 V (ff_hot) |

The trip points equal the schematic's (1.199, 1.655 and 1.868 V). The primitives test cell passed DRC and LVS through signoff with a configuration of its own outside the repository. It holds an ABBA pair of 8 fingers of 2/0.45 µm with a shorted dummy at each end, a PMOS mirror of two fingers of 2/1 µm on each side, and an rppd of 0.5 × 160 µm (the stage's NMOS reference) drawn as a snake of five segments, which Magic extracts as 160.32 µm.

The kit deck ran both the latch-up rule and the wide-line spacing rules on the cell, with `PreCheck DRC enabled: false`, which is the switch that would skip them. The FEOL pass logged `Executing rule LU.b`, and the BEOL pass logged `Executing rule M1.e` and `M1.f`, the same pair for Metal2 to Metal5, and `Executing rule TM2.bR`. The cell has no Metal4, Metal5 or TopMetal2 yet, so those rules had nothing to judge. The 0.6 µm rails are the only Metal1 lines wider than 0.3 µm with a parallel run over 1 µm, which is where M1.e applies.

## Traps

- Magic has commands named `port`, `wire`, `snap` and `route`. A proc of the same name replaces the command and breaks the generators, so the procs are named `pin`, `strap` and `on_grid`.
- Magic carries on after an error in a batch script and exits 0. The script catches errors and leaves through `exit 1`.
- `magic::gencell` places an instance by its bounding box, and the generator centres a device's bounding box, so a device with a gate contact on one side only has its gate off the cell origin. `device` finds the gate in the generated cell and places it with `getcell ... child <gate centre> parent <x y>`.
- Once Magic's DRC has checked a cell, `gds write` of that cell leaves out the pSD over rppd. The deck then does not see the resistor and Magic does not extract it (LVS reported 0 rppd in the layout). The GDS is written before Magic's DRC runs.
- Magic writes rppd without EXTBlock (111/0), and without it Magic's GDS reader does not recognise the resistor either. layout/add_extblock.py adds EXTBlock 0.18 µm around the resistor poly (Rppd.d), and the script runs it after every GDS write.
- Between the segments of a snake rppd the grown EXTBlock left gaps of 0.12 µm (EXTB.b wants 0.31 µm). add_extblock.py closes gaps under 0.32 µm.
- The snake rppd generator (`snake 1`) leaves 0.13 µm of poly out between its last segment and that segment's end contact, so the resistor is open there and Magic's DRC reports Gat.b. The script paints poly over the gap in the generated cell.
- The generator's poly contact metal is 0.16 µm tall and 0.21 µm from the source and drain via metal of a 2 µm wide finger. A 0.3 µm gate bus broke M1.b there, so the bus is exactly as tall as the contact metal.
- A source strap that starts at the contact centre reaches 0.13 µm beyond it and came 0.16 µm from the gate contact metal of the long starving devices. These straps start 0.05 µm past the centre, away from the gate contact.
- A painted `pc` area has no surround of its own. Its poly and metal 1 surround are painted with it (Cnd.d, M1.c1).
- Via pads of 0.3 µm are under the metal 2 to 5 minimum area (0.144 µm²), so pads are 0.4 µm square. The shared stack contacts of the latch have no wire and are widened to the Metal1 minimum area.
- A metal 1 strap narrower than the via pad it enters left a 0.15 µm notch against the gate contact above it. Such straps are as wide as the pad.
