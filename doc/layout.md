# Layout generators: matched groups

The matched groups of `r2r_opamp` are drawn by one row generator in `jurna/layout/`, from the sizes in `build/sizing.json`. Each group is a cell of `signoff/r2r_opamp.toml` with its own schematic, written by the generator from the same sizes, so DRC in both decks, LVS and extraction judge every group alone before the block uses it. The project's layout check (`make layout-check`) then reads the GDS of every group and compares the gate-area centroids of every match.

## Rows

A row is a string of fingers of one model and L, each 2 um wide (the tabled width), with one slot for each gate. A slot names a device or a dummy. The generator turns each finger so that neighbours on one net share their diffusion strip, and separates the rest by a diffusion break (a gap of 0.27 um between two strips). Among the turns with the fewest breaks it takes the one that leaves the fewest drain strips alone, and then the fewest source strips, because a strip that is not shared carries twice its share of junction capacitance. Every row ends in a dummy on each side. A dummy has its gate, drain and source on the group's body net, so LVS drops it.

- Strips are 0.32 um wide for L of 0.48 um and longer. For shorter L the strip grows until the gate pitch reaches 0.8 um, which keeps the met1 of a gate contact 0.14 um from the strips beside it.
- Each device's gates are contacted in poly and li1 in a band above the diffusion, or below it for the second gate net of a row (the input pairs). A row holds at most two gate nets.
- Every strip rises in met1 to a met2 track of its net above the upper band, one track for each net of the row.
- Every net of a block has one met1 wire on the left or right side of the rows, and each met2 track of that net runs to it. The body net has a wire on both sides, and these wires reach the tap ring.
- A tap strip of the body's type lies between every two rows, with li1 to the ring on both ends, so that no diffusion lies more than about 3 um from a tap (Magic's latch-up rules LU.2 and LU.3 ask for 15 um).

## Groups, blocks and sections

A group is drawn as one block for its NMOS and one for each PMOS body net. Every block has a closed tap ring on its body net with li1 and met1 over it, P+ on VSS around NMOS and N+ around each n-well. Blocks are stacked from top to bottom, their n-wells 1.5 um apart (the kit asks 1.27 um between wells on different nets). A net that lies in two blocks leaves each block on met2 above its rows and is joined on a met1 trunk right of the blocks.

Inside a block, each match is one section, and each device outside a match is a section of its own. The first section takes the middle rows, and every other section is split into equal halves above and below it.

## Folding

A block whose length is more than four times its height is folded into more rows. The generator tries 1, 2, 3 and more rows in the middle section (each outer section takes the next even count), and takes the fewest rows at which the block's longest row is at most four times the height of its rows. Only the rows are measured, without side wires and ring. A block whose fingers run out before it fits keeps the most rows that it can draw.

## Centroids by construction

Every pattern is built so that a device's gate area has the same centroid as that of every other device of its match, in both axes:

- The rows of a section come in pairs, row k from the top and row k from the bottom. The lower row is the upper one turned by half a turn about the section's centre: its slots are reversed and it is drawn mirrored in y.
- With an odd row count the middle row is a palindrome. A device with an odd count there takes the middle slot, so at most one device of a match may have an odd count, and the sizer rounds every device of a 1:1 match to an even count (finding P3: 157 and 157 fingers cannot share a centroid).
- Breaks in a palindrome row must fall symmetrically. Where the planner's best turns do not, the left half is planned alone and mirrored, and a lone middle finger gets a break on both sides or on neither.
- Fingers are dealt to the rows in runs of two, each device spread evenly along the row. A run of two keeps its outer strips on one net, so two devices with a common source (a mirror, a pair) share every strip between their runs.

Every row is centred on the block's axis, so both halves of a row pair lie at mirror positions. The layout check found every centroid offset of 0.0 nm in the groups below.

## The groups

Sizes are those of the sizing at the commit that carries this note (`make layout`), and the areas are the figures `CELL.area_um2` of `signoff run`.

| Group | Devices (fingers, L) | Rows | Size (um) | Area (um2) |
|---|---|---|---|---|
| pair_n | MN1, MN2 (32 each, 2 um) | 3 | 67.43 x 21.15 | 1426 |
| pair_p | MP1, MP2 (80 each, 2 um) | 5 | 86.10 x 33.71 | 2902 |
| tail | MPT (64, 2 um) on VDD, MPS (80, 2 um) in its own well on sp | 3 and 4 | 60.62 x 41.99 | 2545 |
| switch_mirror | MNM1, MNM2 (16 each, 2 um) | 2 | 45.93 x 12.19 | 560 |
| sum_top | MP3, MP4 (pfet_01v8, 158 each, 1 um), MP5, MP6 (112 each, 2 um) | 3 and 4 | 157.71 x 46.16 | 7280 |
| sum_bottom | MN3, MN4 (42 each, 4 um), MN5, MN6 (20 each, 2 um) | 3 and 4 | 136.71 x 46.05 | 6295 |

The patterns, one letter a finger from the top row down (D is a dummy, | a break):

- pair_n: `D|AABBAABB...|D` in the upper and lower rows, and a palindrome middle row. The pair's dummies sit on the body net and their neighbours on TAIL or a drain, so every row has a break at each end.
- switch_mirror: `D1122112211221122D` over `D2211221122112211D`, with no break, because MNM1 and MNM2 share VSS.
- sum_top: MP3/MP4 in three middle rows (`D33443344...D`), and MP5/MP6 in two rows above and two below (`D|55|66|55|...|D`). The cascodes share no net, so each run of two stands between breaks (118 breaks in the group).
- sum_bottom: MN3/MN4 in three middle rows and MN5/MN6 in two rows above and two below, alike.
- tail: MPT and MPS each fill their own block with one device.

## Pictures

The pictures are rendered from the GDS of each group by `scripts/render_gds.py` (klayout's LayoutView, 1200 px wide), and committed as small views. They are written again with `python3 scripts/render_gds.py --out-dir doc/layout build/gds/*.gds` after `make layout`.

![pair_n](layout/pair_n.png)
![pair_p](layout/pair_p.png)
![tail](layout/tail.png)
![switch_mirror](layout/switch_mirror.png)
![sum_top](layout/sum_top.png)
![sum_bottom](layout/sum_bottom.png)

## Junction areas in the schematic

The sizer's netlist gives every finger its AD, AS, PD and PS from the row plan of its group (finding P1), because the kit's subcircuits default them to zero. A strip between two gates is split between them (a dummy takes its half), and the perimeter counts the gate edges, as the kit's models ask (permod = 1). A device that no group draws yet takes them from a row of its own as the generator would draw it. `tests/test_group.py` compares one device's values with a hand calculation and the capacitance that ngspice then reports (capbd) with the same device at zero areas.
