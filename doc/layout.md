# Layout: groups, floorplan and the routed block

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

Every row must also end in a dummy on each side, and every group must sit in one closed tap ring with li1 and met1 over it. Every net of a group must have a clear met2 corridor from a side-wire end to its outline (Access points below). The check reads the routed block too, flattened, with the matches named by the block's nets, so centroids, gate areas, dummies and rings are judged where the groups stand in the block. The corridors are judged on the groups alone, because in the block they carry the routing. The pass line of each group names what was compared. Removing the 12 gate contacts of INP in the middle row of the sized pair_n leaves both centroids in place, because that row is a palindrome, and the check now fails it on the gate areas (INP 80 um2 against INN 128 um2) and on the 12 fingers (`tests/test_layout_check.py::test_the_sized_pair_without_12_gate_contacts_fails`).

## The groups

Sizes and areas are those of `make layout` and `signoff run` (its figures `CELL.area_um2`) at commit 2928e2e, with the side wires and rings one track further out than before (Access points below). The sizes of this table follow from the sizing, so a later sizing changes them.

| Group | Devices (fingers, L) | Rows | Size (um) | Area (um2) |
|---|---|---|---|---|
| pair_n | MN1, MN2 (32 each, 2 um) | 3 | 68.21 x 21.61 | 1474 |
| pair_p | MP1, MP2 (80 each, 2 um) | 5 | 86.72 x 34.17 | 2963 |
| tail | MPT (64, 2 um) on VDD, MPS (80, 2 um) in its own well on sp | 3 and 4 | 61.92 x 44.15 | 2734 |
| switch_mirror | MNM1, MNM2 (16 each, 2 um) | 2 | 46.13 x 12.65 | 584 |
| sum_top | MP3, MP4 (pfet_01v8, 158 each, 1 um), MP5, MP6 (112 each, 2 um) | 3 and 4 | 158.48 x 46.62 | 7388 |
| sum_bottom | MN3, MN4 (42 each, 4 um), MN5, MN6 (20 each, 2 um) | 3 and 4 | 137.21 x 46.51 | 6382 |
| class_ab | MNAB (nfet_03v3_nvt, 5, 0.8 um), MPAB in its own well on xp (17, 0.35 um) | 1 and 1 | 22.36 x 17.41 | 389 |
| output | MPO (16, 1 um), MNO (8, 0.5 um) | 2 and 1 | 19.60 x 21.80 | 427 |
| bias | the bias core, start-up, class-AB stacks, feeders and diodes (24 devices), MPD2 in its own well on nd1 | 10, 11 and 1 | 50.42 x 143.74 | 7247 |
| decap | MCVBNC, MCVBPC (60 each), MCVBABP, MCVBABN (40 each), all 8 um | 12 | 188.73 x 59.26 | 11184 |

The ten groups hold 40,772 um2 together, against the 40,000 um2 of the stretch row area for the whole block, and with the resistor cell r1 and the Miller array 46,145 um2. The routing channels are not counted here (the floorplan below).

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

`jurna/layout/floorplan.py` places the groups from a fixed arrangement. The bias group stands in a column on the left. The signal path runs in rows on its right, from the top:

- sum_top, with class_ab stacked over the output stage at its right end, towards OUT,
- pair_n centred over pair_p, so that pair_n's drains face sum_top and pair_p's face sum_bottom, and the inputs of both pairs lie mirrored about one axis, then the tail, and switch_mirror stacked over r1,
- sum_bottom, kept to the right.

The decap band runs under both, and the Miller array sits over the decap rows at the band's left end, under the bias column. The array's wiring is met3 and met4 and the decap rows use met2 and below. This is the only overlap that the floorplan allows, and any other stops it with both names.

Groups lie 2.76 um apart (six tracks), and each is moved by a whole number of met3 tracks (0.92 um), so that every access point stays on the router's grid. The outline is the groups' box plus a track, the VDD rail, a track and the VSS rail on every side. `make floorplan` writes `build/reports/placement.md`, and the floorplan stops when the outline exceeds 1.5 times the groups' area.

| Floorplan | Outline (um) | Area (um2) | Groups (um2) | Ratio |
|---|---|---|---|---|
| commit 7464fc4 (columns) | 351.38 x 270.21 | 94,948 | 44,991 | 2.110 |
| this arrangement, `make layout` at commit 2928e2e | 270.48 x 236.44 | 63,952 | 46,145 | 1.386 |

The groups grew by about 1 um in each direction when their side wires and rings moved out by one track (see Access points below).

The floorplan also gives the sizer its wiring estimate. Each net that joins two or more groups is taken as a met2 wire as long as the half-perimeter of the centres of those groups, at the capacitance that Magic's default extraction style gives a 0.3 um met2 wire over the substrate (17.5 aF/um2 and 37.76 aF/um of fringe on each edge, 80.77 aF/um). The sizer builds the groups in memory, places them, and sizes again once with the estimate on its loop model's nodes (`doc/sizer.md`).

## Access points

A net enters a group only at an access point: a via1 on the end of one of its side wires, from which a met2 corridor 0.3 um wide runs straight to the group's outline, at least 0.14 um from every other met2 shape of the group. The corridor crosses the tap ring, which is li1 and met1. So that every net has such a corridor (finding Q1):

- side wires lie on the router's 0.46 um tracks and run one track past the outermost met2 bus of their block, and the ring moves out by that track,
- every net of a lower block of a stacked group leaves on a met1 trunk right of the blocks, which runs up to the landing height of the top block.

`jurna/layout/access.py` finds the access points from the GDS alone, by the met1 pins and their labels, and the layout check fails a group with a net that has none, naming what blocks it. Every net of the ten transistor groups has a corridor through the top edge, and r1's nets reach its left and right edges (`tests/test_access.py`). The Miller array offers its nets as met3 (OUT) and met4 (tn2, bn2, xp, yn) pins at its outline on even tracks (`doc/miller.md`).

## Router

`jurna/layout/router.py` is a maze router. It runs A* over a grid of met1 to met4 with a pitch of 0.46 um, with met1 and met3 horizontal and met2 and met4 vertical. A step along a layer's direction costs 1, a step against it 4 and a via 8. met3 and met4 are 0.3 um wide with 0.3 um spacing, so they use every second track. Every rule comes from the kit's KLayout deck, with its name beside it in the code: the width, spacing, wide spacing and area of each metal, and the size, spacing and enclosures of via1, via2 and via3. A via's pads are drawn long along their layer's direction, and a lone via stack gets met3 and met4 pads that meet the minimum area. A node is refused for a net when its wire or pad would come closer than the spacing to another net's metal, measured on the real shapes in nm.

- The groups' outlines block met1 and met2, so a net reaches a group only at the router node at the end of a corridor, one track outside the outline.
- met3 is blocked within 1.2 um of each MIM bottom plate and met4 over each MIM unit (`keepouts` in `jurna/layout/mim.py`).
- Nets are routed one at a time in a fixed order: INP and INN, the summing and cascode nodes, the output gates and OUT, the biases, the rest, and then the supplies. A tie goes by name, so the order does not depend on the order in which the nets are given.
- A net with no free path searches again through other nets' metal at a high cost, rips up the nets that it crossed, and puts them back in the queue. The rounds are counted (20 in `jurna/layout/block.py`), and a net still unrouted stops the layout with its name and the nets in its way.

The tests route small cases whose answers they work out beforehand: a straight net, a detour around one obstacle, a net between two layers with its via count, a net with no path, met3 on tracks 0.46 and 0.92 um apart, a wire 1.19 and 1.2 um from a MIM plate, a case that needs one rip-up round more than its limit, and two nets of unequal criticality given in both orders (`tests/test_router.py`).

## Wire widths

The router sizes the wires of OUT and the supplies from their peak currents in the step bench, `out_peak_ma` and `supply_peak_ma`. `make currents` (outside CI) runs the step bench at tt, ss_hot, ff_cold and ff_hot on the merged extraction and writes them to `specs/r2r_opamp.currents.toml`, and `make report` runs the bench again and fails if a peak passes what the narrowest routed wire of its net carries, its width on each metal times the density below (`build/reports/routing.json`). A width is the peak current over the average DC current density at Tj = 90 C that the kit's technology LEF gives (`DCCURRENTDENSITY`, 2.8 mA/um on met1 and met2 and 6.8 mA/um on met3 and met4), and never less than the router's 0.3 um wire.

| Net | Peak current (mA) | Width needed on met1 and met2 (um) | Width drawn (um) |
|---|---|---|---|
| OUT | 0.205 (ff_hot) | 0.073 | 0.3 |
| VDD, VSS | 0.558 (ff_hot) | 0.199 | 0.3, and 1.84 in the rails and straps |

Inside the groups, OUT leaves the output group on 0.3 um of met2 and its met1 is at most 0.41 um wide, which carries 0.84 mA and 1.15 mA.

## Supplies and pins

VSS is a met4 ring on the outline and VDD a met4 ring inside it, each 1.84 um wide. Vertical met4 straps cross the block from the bottom rail to the top one: a VSS strap on the pairs' axis and VDD and VSS straps alternating every 36.8 um outwards, none over the Miller array. A VSS strap passes under the VDD ring on met3. The router joins every VDD and VSS access point (the rings' side wires and the other supply wires of the groups) to these rails and straps, with via stacks. The rings of the wells on sp, xp and nd1 stay on their own nets.

The pins are met4 shapes, 0.92 um wide, on the top and bottom edges, with pin-purpose layers and labels in the top cell:

| Pin | Edge | Place |
|---|---|---|
| INN, INP | top | mirrored about the pairs' axis |
| OUT | top | over the output stage |
| VDD | top | a tab from the VDD ring through a gap in the VSS ring |
| VSS | bottom | on the VSS ring |

A signal pin stands in a gap of both rings, 0.92 um from the rail pieces on both sides, and each gap is bridged on met3 under the pin with three via3 on each side (finding Q2). A signal pin within 0.3 um of a rail stops the layout before the block is written (`tests/test_block.py::test_a_signal_pin_placed_on_a_rail_is_refused`).

## The routed block

`make layout` draws the groups, then routes the block and writes `build/gds/r2r_opamp.gds` with the groups as subcells (`python -m jurna.layout.block`), then extracts it (`make extraction`). The pair cells carry the block's net names on their labels in the block (DP of pair_n is tn2 there). Because the routed GDS and the merged extraction are products of `make layout`, the copy of a fault that rebuilds with its patch routes and extracts its own block (finding Q3). `tests/test_fault_copy.py` builds such a copy with the tail patch and finds MPT at 16 fingers in both its schematic and its merged extraction.

The routing report `build/reports/routing.md` gives each net's length on each layer, its vias, the router's estimate of its capacitance to the substrate, the floorplan's estimate that the sizer takes, and the capacitance of Magic's extraction on its nodes, which includes the groups' own wiring and the coupling to other nets. `tests/test_block.py` measures bn2's met3 in the GDS with klayout.db apart from the router's data, 200.5 um against the 198.7 um that the report gives.

In `make layout` at commit 2928e2e all 23 nets routed in one pass with no rip-up, and INP and INN came out 90.62 um long each on the same layers. Selected nets:

| Net | met1 (um) | met2 (um) | met3 (um) | met4 (um) | Router's estimate (fF) | Floorplan's estimate (fF) | Magic's extraction (fF) |
|---|---|---|---|---|---|---|---|
| INP | 9.20 | 25.30 | 5.52 | 50.60 | 7.5 | 2.5 | |
| tn2 | 0 | 3.22 | 199.18 | 153.64 | 29.5 | 21.5 | 518.5 |
| bn2 | 0 | 40.02 | 198.72 | 149.96 | 32.1 | 20.3 | 344.1 |
| xp | 183.08 | 22.08 | 52.44 | 179.40 | 36.7 | 30.3 | 303.7 |
| yn | 0 | 50.14 | 222.64 | 151.80 | 35.3 | 30.3 | 146.8 |
| OUT | 0 | 205.62 | 232.30 | 20.24 | 38.4 | 28.4 | 414.2 |

The routed wires themselves hold a tenth of what Magic finds on these nets. The rest is the wiring inside the groups (the buses of the 158 and 112 fingers on tn2 in sum_top, for example) and its coupling to other nets, which neither estimate holds.

signoff's DRC of the block passes in the KLayout deck and in Magic's full rules, its LVS matches `build/netlist/r2r_opamp.spice` with the pairs' subcircuits and the sizes, and its extraction with `parasitics = "rc"` passes. The layout check judges the nine matches of the block where the groups stand in it, with every centroid offset at 0.0 nm.

![r2r_opamp routed](layout/r2r_opamp.png)

## Merged extraction

Magic extracts one device a finger, so its RC netlist of the block holds 1,560 fingers and 133,287 wiring resistors, and a cmsweep on it takes hours. `make extraction` runs `signoff extract` with `signoff/r2r_opamp.extract.toml` (the block with `parasitics = "rc"` and without the `extracted` key), and `python -m jurna.layout.merge` derives `build/extracted/r2r_opamp.merged.spice`, which `signoff/r2r_opamp.toml` names as `extracted`:

- every finger is matched to its schematic device by its model, L and nets, and so to its group,
- on each net, the terminals of each group are joined into one node, and every other node is removed exactly by star-mesh elimination, so that the resistance between the groups and the port stays what Magic extracted, loops included,
- the fingers of a device that land on one set of nodes become one instance with `mult` and `m`, with AD, AS, PD and PS the mean of its fingers,
- every capacitance moves to the nearest remaining node of its net, by wiring resistance, and none is dropped.

At commit 2928e2e the merge reduced 1,560 fingers to 76 instances and 133,287 resistors to 100, and kept all of the 7,371 fF. signoff's pex check passed with it as the block's extraction. The tests merge small netlists whose results they state beforehand, and the output group's extraction (`tests/test_merge.py`).

The merge was compared once with Magic's own RC netlist, outside CI. The full cmsweep on Magic's netlist did not finish its first operating point within signoff's 30 minutes with ngspice's default solver, so `make magic-compare` runs signoff's cmsweep deck at tt with the common mode in 0.75 V steps (0, 0.75 and 1.5 V) and ngspice's KLU solver on both netlists (`python -m jurna.check.compare`). At commit 2928e2e it took 4 min 42 s on one core for Magic's netlist and under a second for the merged one:

| Figure | Merged | Magic | Difference |
|---|---|---|---|
| GBW at 0.75 V (MHz) | 3.3045 | 3.3062 | -0.05% |
| Phase margin at 0.75 V (deg) | 64.675 | 64.608 | +0.10% |
| Lowest GBW (MHz) | 3.0590 | 3.0596 | -0.02% |
| Lowest phase margin (deg) | 63.867 | 63.818 | +0.08% |

Every figure agrees within 1%. The merged netlist's own cmsweep in `signoff sim` (61 common modes) gave the same 3.3042 MHz and 64.677 deg at 0.75 V.

## The block after extraction

`signoff run` at commit 17fca11 ran every row on the merged extraction at the nine corners. Each binding row holds:

| Row | Limit | Schematic (netlist of commit 7464fc4, the same as now) | Extracted, worst corner |
|---|---|---|---|
| gain | at least 75 dB | 75.8 dB at ss_cold | 75.63 dB at ss_cold |
| gbw | at least 2 MHz | 2.22 MHz at ss_cold | 2.221 MHz at ss_cold |
| pm | at least 55 deg | 67.1 deg at ff_hot | 59.51 deg at ff_cold |
| swing_high | at most 100 mV | 42.3 mV at sf_hot | 47.79 mV at sf_hot |
| swing_low | at most 100 mV | 16.2 mV at ss_hot | 22.68 mV at ss_hot |
| noise_100k | at most 45 nV/rtHz | 42.2 at ss_hot | 42.20 at ss_hot |
| iq | at most 200 uA | 192.2 uA at ff_hot | 189.75 uA at ff_hot |
| startup | at most 20 us | 0.55 us at ss_cold | 0.5 us at ss_cold |
| pm_output (project's row) | at least 55 deg | 60.7 deg at ff_hot, 1.3 V | 52.81 deg at ff_hot, 1.3 V |

The prediction check holds its bars against the extracted figures: the worst GBW error is +10.3% at ss_cold (bar 15%), and the worst noise errors are -1.04 dB at 1 kHz and -1.24 dB at 100 kHz, both at sf_cold (bar 2 dB).

pm_output misses at one of its 18 points, ff_hot with the output held at 1.3 V. To find the cause, capacitors of the values that Magic extracts were added to the schematic on one set of nodes at a time, and cmsweep ran at ff_hot (signoff sim on a copy of commit 437ee43). The margin at 1.3 V reads 60.68 deg on the schematic, 59.42 deg with the folding nodes tn1, tn2, bn1 and bn2 loaded, 55.83 deg with the output gates xp and yn, 59.38 deg with x1, and 52.89 deg with all of these and OUT, against 52.81 deg on the extracted block. The output gates take most of it. Of their extracted 304 and 147 fF, `signoff extract` of the groups alone (sum_top, sum_bottom, class_ab, output and the Miller array, at commit 2928e2e) finds 238 and 99 fF inside the groups, most of it in sum_top and sum_bottom, so the routing adds about 66 and 48 fF. The sizer's loop model carries neither. A shorter route, with the Miller array beside the output stage, would leave most of it, so the row stays in `signoff/pending` with its figure.

## Timing

The first extracted block was timed in `.ci/run` on a clean clone of commit aa6db7a on two cores (`taskset -c 0,1`, an empty HOME), finding P5. The whole run took 1,362 s against the 60 minutes allowed, and it ended SIGNOFF OPEN with the faults 6 of 6 caught.

| Step | Time (s) |
|---|---|
| tables | 274 |
| netlist (the sizer and its phase-margin gate) | 44 |
| layout, in all | 35 |
| of it, placing and routing the block (`python -m jurna.layout.block`, the search itself 2.8 s) | 4 |
| of it, Magic's RC extraction of the block (`signoff extract`) | 24 |
| of it, the merge | 6 |
| pytest | 232 |
| layout check, groups and block | 6 |
| signoff run | 692 |
| report (prediction, step, margins) | 50 |

Inside `signoff run` the checks took, by its report: DRC of the 13 cells in both decks 27.5 s, LVS and extraction 38.4 s together (signoff gives both the same time), the rows 297.5 s and the faults 393.2 s.

The rows ran two ngspice processes at a time. Each corner's benches on the merged extraction took, as ngspice time summed over their runs (from the run files' times):

| Corner | cmsweep (3 runs) | noise | supply | swing | startup | All |
|---|---|---|---|---|---|---|
| tt | 56.6 | 3.7 | 2.0 | 0.4 | 2.0 | 64.7 |
| ss_hot | 51.6 | 6.2 | 3.2 | 0.4 | 1.4 | 62.8 |
| ss_cold | 57.0 | 8.0 | 4.4 | 0.4 | 1.7 | 71.5 |
| ff_hot | 41.2 | 5.7 | 3.2 | 0.4 | 1.5 | 52.1 |
| ff_cold | 54.0 | 6.6 | 3.7 | 0.4 | 1.4 | 66.0 |
| sf_hot | 45.4 | 6.1 | 3.4 | 0.3 | 1.4 | 56.5 |
| sf_cold | 56.3 | 8.4 | 4.6 | 0.5 | 1.6 | 71.4 |
| fs_hot | 41.4 | 5.6 | 3.5 | 0.4 | 1.5 | 52.3 |
| fs_cold | 52.6 | 7.1 | 3.7 | 0.4 | 1.4 | 65.2 |

The offset row's 40 samples at tt took 13.1 s. Each fault's copy took, from its first to its last file:

| Fault | Build | Time (s) |
|---|---|---|
| tail_quarter | `make sizer layout`, then gbw at nine corners | 219.9 |
| startup_removed | `make sizer layout`, then startup at nine corners | 98.7 |
| pair_finger_moved | `make groups block`, then the layout check | 66.6 |
| guard_ring_segment | `make groups block`, then the layout check | 66.2 |
| tables_swapped | the prediction check at tt on the merged extraction | 54.4 |
| fco_width_for_length | the same | 54.7 |

Routing, extraction and the merge add 34 s to `make layout`, and each copy that rebuilds the block pays them again. Against the clean-clone run of commit 78e9dcd, before the block was routed (790 s in all), the signoff step grew from 214 to 692 s, most of it in the rows on the extracted block and in the two faults that rebuild it.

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
