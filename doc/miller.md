# Miller array

The `miller` cell holds the amplifier's four MIM capacitors (cap_mim_m3_1). It is drawn by `jurna/layout/mim.py` from the `capacitors` entry of `build/sizing.json`, from the kit's layers only: met3 (70/20) for the bottom plate, capm (89/44) for the top plate and via3 (70/44) from each capm to met4 (71/20). The schematic `build/netlist/miller.spice` is written from the same entries.

| Capacitor | Top plate (capm) | Bottom plate (met3) | Unit (um) | Units |
|---|---|---|---|---|
| CM1 | tn2 | OUT | 20 x 20 | 4 |
| CM2 | bn2 | OUT | 20 x 20 | 4 |
| CG1 | xp | OUT | 11 x 11 | 1 |
| CG2 | yn | OUT | 11 x 11 | 1 |

## Plates

The bottom plate carries the larger capacitance to the substrate, so it is put on OUT, which the output stage drives. Every unit whose bottom plate is on OUT sits on one met3 plate. Each unit is its own capm rectangle of the sized W x L, covered by a via3 array (0.2 um squares at 0.4 um pitch, at least 0.14 um inside the capm) and a met4 plate of the same size. The sizer calls the output side `top` and the summing node `bottom` in `sizing.json`, and the generator maps `top` to the met3 plate and `bottom` to capm.

## Floorplan

CM1 fills the top row and the right end of the middle row, and CM2 the bottom row and the left end of the middle row. CG1 and CG2 stand between them. The plate is therefore its own image by a half turn, with CM1 and CM2 exchanged. The column count is the one that brings the plate nearest to a square, so the sizer's other cell counts (one to six were drawn and checked in KLayout's and Magic's decks) keep the same pattern.

- Units of one capacitor are joined in met4 across the 1 um gaps between them. CM1's rows are joined at their right ends and CM2's at their left ends, so no met4 wire crosses another.
- CG1 leaves on a 1 um met4 track above the middle row to the left edge of the plate, and CG2 on a track below it to the right edge.
- No met4 of one summing node runs over the capm of another.

| Port | Layer | Place |
|---|---|---|
| OUT | met3 | strip along the bottom edge of the plate |
| tn2 | met4 | top edge of CM1's top left unit |
| bn2 | met4 | bottom edge of CM2's bottom right unit |
| xp | met4 | end of CG1's track at the left edge |
| yn | met4 | end of CG2's track at the right edge |

## Clearance

The kit asks for 1.2 um between a MIM bottom plate and any other met3 (capm.2b in `sky130A_mr.drc`). The generator takes the clearance as a parameter, places plates on different nets that far apart, and draws the cell's boundary (235/4) that far outside every plate. The block's router must treat the boundary as the met3 obstacle. A clearance under 1.2 um is refused with an error that names capm.2b. After drawing, the generator also reads capm.2a, capm.3, capm.4 and capm.5 back from the shapes and stops on a violation.

## Schematic

Each capacitor is written with its summing node first (`XCM1 tn2 OUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=4`), because LVS reads the top plate as the first terminal. The sizer's block netlist writes the same order. The kit's model is symmetric in its two terminals, so the simulation does not change.

## Results

The plate is 67.0 x 65.6 um and the boundary 69.4 x 68.0 um (4,719 um2), against 3,442 um2 of capm. `signoff run` in the CI run of commit f474693 passes the cell in DRC (both decks), LVS (4 devices and 5 ports) and extraction.

Extraction adds 425.5 fF of wiring (miller.wiring_fF in the same run), most of it 152 fF from OUT to each of tn2 and bn2, which is about 4.7% of CM1 and of CM2. Magic's extraction counts the met4 over each capm as met4 over met3, so the coupling grows with the met4 area. One 20 x 20 um unit, extracted alone with Magic outside signoff, gives 37 fF with a full met4 plate and 6 fF with a 2 um met4 strip and its vias alone. This stands listed as layout:miller_met4_coupling.

The project's layout check reads transistors only, so `make layout-check` leaves `miller` out.
