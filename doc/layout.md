# Layout generators: transistor groups

Every transistor of `r2r_opamp` is drawn by one row generator in `jurna/layout/`, in ten groups, from the sizes in `build/sizing.json`. Each group is a cell of `signoff/r2r_opamp.toml` with its own schematic, written by the generator from the same sizes, so DRC in both decks, LVS and extraction judge every group alone before the block uses it. The project's layout check (`make layout-check`) then reads the GDS of every group and compares the gate-area centroids and the gate areas of every match.

## Rows

A row is a string of fingers of one model and L, each 2 um wide (the tabled width), with one slot for each gate. A slot names a device or a dummy. The generator turns each finger so that neighbours on one net share their diffusion strip, and separates the rest by a diffusion break (a gap of 0.27 um between two strips). Among the turns with the fewest breaks it takes the one that leaves the fewest drain strips alone, and then the fewest source strips, because a strip that is not shared carries twice its share of junction capacitance. Every row ends in a dummy on each side. A dummy has its gate, drain and source on the group's body net, so LVS drops it.

- Strips are 0.32 um wide for L of 0.48 um and longer. For shorter L the strip grows until the gate pitch reaches 0.8 um, which keeps the met1 of a gate contact 0.14 um from the strips beside it.
- Each device's gates are contacted in poly and li1 in a band above the diffusion, or below it for the second gate net of a row (the input pairs). A row holds at most two gate nets.
- Every strip rises in met1 to a met2 track of its net above the upper band, one track for each net of the row.
- Every net of a block has one met1 wire on the left or right side of the rows, and each met2 track of that net runs to it. The body net has a wire on both sides, and these wires reach the tap ring.
- A tap strip of the body's type lies between every two rows, with li1 to the ring on both ends, so that no diffusion lies more than about 3 um from a tap (Magic's latch-up rules LU.2 and LU.3 ask for 15 um).

## Groups, blocks and sections

A group is drawn as one block for its NMOS and one for each PMOS body net. Every block has a closed tap ring on its body net with li1 and met1 over it, P+ on VSS around NMOS and N+ around each n-well. Blocks are stacked from top to bottom, their n-wells 1.5 um apart (the kit asks 1.27 um between wells on different nets). A net that lies in two blocks leaves each block on met2 above its rows and is joined on a met1 trunk right of the blocks.

Inside a block, each match is one section. The first section takes the middle rows, and every other match is split into equal halves above and below it. A match of unequal counts takes one row for each unit of its ratio (MB1:MB2 at 3:12 as three rows of 1:4).

Devices outside a match are drawn in one of two ways. In the tail each is a section of its own, folded like a match. In the class-AB, output, bias and decap groups they are packed: the devices of one model and L follow one another in shared rows below the matches, at most two gate nets to a row, and those rows are folded to the width of the matched rows (or, in a block without a match, by the folding rule below). Nothing is asked of their symmetry.

The bias and decap groups take their devices from `build/sizing.json` and not from a list. The decap group holds every MOS capacitor (drain, source and body on one net, the gate on another), and the bias group every device that no other group names. A feeder that the sizer adds is therefore drawn in the bias group without a change to the generator (`tests/test_bias_groups.py::test_the_bias_group_draws_a_feeder_that_the_sizer_adds`).

The decap devices have their gate on a bias net and their drain, source and body on VSS, so they are devices of the schematic and match in LVS. Only the dummies, whose gate is on VSS too, are dropped.

## Native devices

MNAB and MND2 are nfet_03v3_nvt. Magic's technology file for the kit (`sky130A.tech`, the cifinput rules of mvnnfetarea and nnfet) reads a native device where diffusion and poly lie under NSDM, LVTN, HVI (thick oxide, 75/20) and LVID (81/60), and not under PSDM. The generator draws those layers around each native row, LVTN and HVI 0.18 um past the diffusion and LVID 0.1 um, and keeps breaks in thick-oxide diffusion 0.3 um wide. `tests/test_bias_groups.py` reads the layer list from the technology file and checks that every native finger lies on exactly those layers. signoff's DRC in both decks and its LVS of the class_ab and bias groups pass on them.

## Folding

A block whose length is more than four times its height is folded into more rows. The generator tries 1, 2, 3 and more rows in the middle section (each outer section takes the next even count), and takes the fewest rows at which the block's longest row is at most four times the height of its rows. Only the rows are measured, without side wires and ring. A block whose fingers run out before it fits keeps the most rows that it can draw.

## Centroids by construction

Every pattern is built so that a device's gate area has the same centroid as that of every other device of its match, in both axes:

- The rows of a section come in pairs, row k from the top and row k from the bottom. The lower row is the upper one turned by half a turn about the section's centre: its slots are reversed and it is drawn mirrored in y.
- With an odd row count the middle row is a palindrome. A device with an odd count there takes the middle slot, so at most one device of a match may have an odd count, and the sizer rounds every device of a 1:1 match to an even count (finding P3: 157 and 157 fingers cannot share a centroid).
- Breaks in a palindrome row must fall symmetrically. Where the planner's best turns do not, the left half is planned alone and mirrored, and a lone middle finger gets a break on both sides or on neither.
- Fingers are dealt to the rows in runs of two, each device spread evenly along the row. A run of two keeps its outer strips on one net, so two devices with a common source (a mirror, a pair) share every strip between their runs.

Every row is centred on the block's axis, so both halves of a row pair lie at mirror positions. The layout check found every centroid offset of 0.0 nm in the groups below.

## Layout check

`make layout-check` reads only the GDS of each group. klayout.db extracts every finger with the nets on its gate and diffusions, and a device of a match is the set of fingers with its kind, gate net and diffusion nets. `make layout` writes the matches (`build/gds/matches.json`) from `build/sizing.json`, with each device's part of its match's ratio in lowest terms (1:4 for MB1:MB2, 1:1 for the others). For every match the check asks:

- the gate-area centroids of all its devices coincide within 5 nm in both axes,
- each device's gate area is the first device's area in the match's ratio, to less than the area of the match's smallest finger,
- every finger in a row that holds a device of the match has the gate net of one of the match's devices. A finger whose gate contact is missing extracts on a gate net of its own and fails with its place.

Every row must also end in a dummy on each side, and every group must sit in one closed tap ring with li1 and met1 over it. The pass line of each group names what was compared. Removing the 12 gate contacts of INP in the middle row of the sized pair_n leaves both centroids in place, because that row is a palindrome, and the check now fails it on the gate areas (INP 80 um2 against INN 128 um2) and on the 12 fingers (`tests/test_layout_check.py::test_the_sized_pair_without_12_gate_contacts_fails`).

## The groups

Sizes and areas are those of `make layout` and `signoff run` (its figures `CELL.area_um2`) in the CI run of commit f474693. The sizes of this table follow from the sizing, so a later sizing changes them.

| Group | Devices (fingers, L) | Rows | Size (um) | Area (um2) |
|---|---|---|---|---|
| pair_n | MN1, MN2 (32 each, 2 um) | 3 | 67.43 x 21.15 | 1426 |
| pair_p | MP1, MP2 (80 each, 2 um) | 5 | 86.10 x 33.71 | 2902 |
| tail | MPT (64, 2 um) on VDD, MPS (80, 2 um) in its own well on sp | 3 and 4 | 60.62 x 41.99 | 2545 |
| switch_mirror | MNM1, MNM2 (16 each, 2 um) | 2 | 45.93 x 12.19 | 560 |
| sum_top | MP3, MP4 (pfet_01v8, 158 each, 1 um), MP5, MP6 (112 each, 2 um) | 3 and 4 | 157.71 x 46.16 | 7280 |
| sum_bottom | MN3, MN4 (42 each, 4 um), MN5, MN6 (20 each, 2 um) | 3 and 4 | 136.71 x 46.05 | 6295 |
| class_ab | MNAB (nfet_03v3_nvt, 5, 0.8 um), MPAB in its own well on xp (17, 0.35 um) | 1 and 1 | 21.43 x 15.72 | 337 |
| output | MPO (16, 1 um), MNO (8, 0.5 um) | 2 and 1 | 18.14 x 19.64 | 356 |
| bias | the bias core, start-up, class-AB stacks, feeders and diodes (24 devices), MPD2 in its own well on nd1 | 10, 11 and 1 | 48.64 x 140.96 | 6856 |
| decap | MCVBNC, MCVBPC (60 each), MCVBABP, MCVBABN (40 each), all 8 um | 12 | 188.09 x 58.80 | 11060 |

The ten groups hold 39,618 um2 together, against the 40,000 um2 of the stretch row area for the whole block, and with the resistor cell r1 and the Miller array 44,991 um2. The routing channels are not counted here (the floorplan below).

The patterns, one letter a finger from the top row down (D is a dummy, | a break):

- pair_n: `D|AABBAABB...|D` in the upper and lower rows, and a palindrome middle row. The pair's dummies sit on the body net and their neighbours on TAIL or a drain, so every row has a break at each end.
- switch_mirror: `D1122112211221122D` over `D2211221122112211D`, with no break, because MNM1 and MNM2 share VSS.
- sum_top: MP3/MP4 in three middle rows (`D33443344...D`), and MP5/MP6 in two rows above and two below (`D|55|66|55|...|D`). The cascodes share no net, so each run of two stands between breaks (118 breaks in the group).
- sum_bottom: MN3/MN4 in three middle rows and MN5/MN6 in two rows above and two below, alike.
- tail: MPT and MPS each fill their own block with one device.
- bias: MB3/MB4 as `D 3 3 4 4 4 4 3 3 D` above the packed PMOS rows, and MB1:MB2 as three rows of `D|22|1|22|D` above the packed NMOS rows. The six start-up pull-ups share their diffusion in pairs, as the series stack that they are.
- class_ab, output and decap: packed rows of one device after another.

## The core resistor

The core resistor R1 is drawn by `jurna/layout/resistor.py` as the cell `r1`, from the `resistor` entry of `build/sizing.json`, with its schematic `build/netlist/r1.spice` (`.subckt r1 nr VSS`). The generator draws res_high_po from the kit's layers alone, as the cifinput rules of Magic's technology file read the device (xhrpoly and its contact xpc): poly under RPM (86/20), PSDM and NPC, with the body marked by the poly resistor layer (66/13). Magic extracts each segment with L equal to the length of that marker, so the marker runs from the inner edge of one contact slot to that of the other and is drawn at exactly the schematic's L.

- A bent body that no PCell drew is read 2 W longer for each bend, so R1 is split into equal straight segments. They stand side by side, 0.48 um apart, and met1 joins them end to end in a meander.
- Each head is 2.08 um of poly past the marker, with licon slots of 0.19 x 2 um (licon.1b, licon.1c) that are 0.52 um apart, as Magic spaces its own. Li1 and met1 cover the whole contact region, which is 2.16 um long (Magic's rule for the poly resistor contact).
- The P+ tap ring on VSS lies 0.48 um from the poly (poly.9). RPM reaches 0.2 um past the poly, NPC 0.095 um, and PSDM fills the ring.
- The pin nr sits on the first segment's lower head, and the last segment's free end runs into the ring in met1. The joints carry the labels r1_1 to r1_12, as in the schematic.

The kit's model gives every instance its own head of 345.8312 Ohm / (W - 0.001 um + 0.1558 um), 221.0 Ohm at W = 1.41 um, and adds 0.247 um to its body. N segments of L therefore simulate (N - 1) x 277.9 Ohm above one instance of length N x L, and the sizer solves the bias with all N heads (`doc/sizer.md`). It draws the cell for each N up to 40 and takes the one whose outline is nearest square. `tests/test_resistor.py` simulates the schematic's 13 segments against one instance of their whole length in one ngspice run, and finds them 3,334.7 Ohm higher, which is 12 x (221.0 + 56.9) Ohm from the model card.

| Cell | Device | Size (um) | Area (um2) |
|---|---|---|---|
| r1 | R1, 13 segments of res_high_po, W = 1.41 um and L = 18.825 um each | 26.12 x 25.02 | 653 |

The cell holds no transistor, so the layout check leaves it out (`CHECKED` in the Makefile). signoff's LVS compares its connections but not the resistor bodies.

## Floorplan

`make floorplan` places every group on the router's track grid of 0.46 um and writes `build/gds/r2r_opamp_placed.gds`, which is not a sign-off cell, with the placement report `build/reports/placement.md` and a picture. The arrangement is written in `jurna/layout/floorplan.py`:

- four columns from left to right, each stacked from the top: bias and r1; the tail, pair_p, pair_n and switch_mirror; sum_bottom and sum_top; class_ab and the output towards OUT. In the placement of `make floorplan` at commit 7464fc4, sum_bottom stands level with the tail and sum_top mostly beside pair_p, so the plan's order (sum_top beside pair_n, whose drains it takes) is not kept,
- a band along the bottom with decap and the Miller array, which ends under the output column so that the array lies near OUT,
- a channel between two groups as wide as a track for every net that joins them, and four more,
- two met4 rails around the block, VSS outside and VDD inside, 4.6 um wide,
- the pins on met4 at the edge: VDD at the top, VSS at the bottom, INP and INN on the left at the height of pair_p, OUT on the right at the height of the output.

A group that overlaps another or leaves the outline stops the floorplan with both names (`tests/test_floorplan.py`).

The floorplan also gives the sizer its wiring estimate. Each net that joins two or more groups is taken as a met2 wire as long as the half-perimeter of the centres of those groups, at the capacitance that Magic's default extraction style gives a 0.3 um met2 wire over the substrate (17.5 aF/um2 and 37.76 aF/um of fringe on each edge, 80.77 aF/um). The sizer builds the groups in memory, places them, and sizes again once with the estimate on its loop model's nodes (`doc/sizer.md`).

![r2r_opamp placed](layout/r2r_opamp_placed.png)

## Pictures

The pictures are rendered from the GDS of each group by `scripts/render_gds.py` (klayout's LayoutView, 1200 px wide, the tall bias group 500 px), and committed as small views. They are written again with `python3 scripts/render_gds.py --out-dir doc/layout build/gds/*.gds` after `make layout`.

![pair_n](layout/pair_n.png)
![pair_p](layout/pair_p.png)
![tail](layout/tail.png)
![switch_mirror](layout/switch_mirror.png)
![sum_top](layout/sum_top.png)
![sum_bottom](layout/sum_bottom.png)
![class_ab](layout/class_ab.png)
![output](layout/output.png)
![bias](layout/bias.png)
![decap](layout/decap.png)
![r1](layout/r1.png)
![miller](layout/miller.png)

## Junction areas in the schematic

The sizer's netlist gives every finger its AD, AS, PD and PS from the row plan of its group (finding P1), because the kit's subcircuits default them to zero. A strip between two gates is split between them (a dummy takes its half), and the perimeter counts the gate edges, as the kit's models ask (permod = 1). `tests/test_group.py` compares one device's values with a hand calculation and the capacitance that ngspice then reports (capbd) with the same device at zero areas.

`make junction-study` simulates cmsweep at every corner on the schematic with and without the areas. On the netlist of commit 6a9f48e (four Miller cells a path) the areas leave the gain as it was, raise GBW by 0.01 to 0.02 MHz and lower the phase margin by 0.28 to 0.68 degrees, most at ff_hot:

| Corner | PM with areas (deg) | without (deg) | GBW with (MHz) | without (MHz) |
|---|---|---|---|---|
| tt | 70.08 | 70.60 | 2.88 | 2.86 |
| ss_hot | 72.31 | 72.78 | 2.31 | 2.30 |
| ss_cold | 70.72 | 71.00 | 2.22 | 2.21 |
| ff_hot | 66.98 | 67.66 | 3.95 | 3.93 |
| ff_cold | 67.29 | 67.63 | 3.92 | 3.90 |
| sf_hot | 70.17 | 70.77 | 2.93 | 2.92 |
| sf_cold | 69.20 | 69.49 | 2.82 | 2.81 |
| fs_hot | 70.38 | 70.88 | 2.93 | 2.92 |
| fs_cold | 69.61 | 69.90 | 2.96 | 2.95 |

With three cells a path, before the phase-margin gate added the fourth, the same comparison on the working tree of that commit lowered the margin by 0.6 to 1.3 degrees (58.28 against 59.42 degrees at ff_hot).
