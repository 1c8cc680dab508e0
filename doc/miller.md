# Miller array

The `miller` cell holds the amplifier's four MIM capacitors (cap_mim_m3_1). It is drawn by `jurna/layout/mim.py` from the `capacitors` entry of `build/sizing.json`, from the kit's layers only: met3 (70/20) for the bottom plate, capm (89/44) for the top plate and via3 (70/44) from each capm to met4 (71/20). The schematic `build/netlist/miller.spice` is written from the same entries.

| Capacitor | Top plate (capm) | Bottom plate (met3) | Unit (um) | Units |
|---|---|---|---|---|
| CM1 | tn2 | OUT | 20 x 20 | 4 |
| CM2 | bn2 | OUT | 20 x 20 | 4 |
| CG1 | xp | OUT | 11 x 11 | 1 |
| CG2 | yn | OUT | 11 x 11 | 1 |

## Plates

The bottom plate carries the larger capacitance to the substrate, so it is put on OUT, which the output stage drives. Every unit whose bottom plate is on OUT sits on one met3 plate. Each unit is its own capm rectangle of the sized W x L. The sizer calls the output side `top` and the summing node `bottom` in `sizing.json`, and the generator maps `top` to the met3 plate and `bottom` to capm.

The capm stays whole, but the met4 over it is a 1 um strip through the middle of the unit, not a plate. Magic's extraction reads met4 over a capm as met4 over the met3 plate below, so a full met4 plate adds about 37 fF from the summing node to OUT for every 20 x 20 um unit. The strip runs along x on the units of CM1 and CM2 and along y on CG1 and CG2, and ends 75 nm inside the capm at each end. Under it lie two columns of via3 (0.2 um squares at 0.4 um pitch, 0.14 um inside the capm and 65 nm inside the met4), which is 98 vias on a 20 um unit and 54 on an 11 um unit. The Miller current is a few hundred uA at most, far below the 0.48 mA that the tech LEF allows a single via3.

We drew the sized array with strips of 2, 1, 0.6 and 0.33 um and extracted each (`signoff extract` with `parasitics = "c"`). OUT to tn2 came out at 30.4, 23.5, 20.8 and 18.9 fF. Below 1 um the gain is small and only one via column fits, so the strip is 1 um (`STRIP` in `mim.py`).

## Floorplan

CM1 fills the top row and the right end of the middle row, and CM2 the bottom row and the left end of the middle row. CG1 and CG2 stand between them. The plate is therefore its own image by a half turn, with CM1 and CM2 exchanged. The column count is the one that brings the plate nearest to a square, so the sizer's other cell counts (one to six were drawn and checked in KLayout's and Magic's decks) keep the same pattern.

All met4 outside the strips is 0.3 um wide, the kit's minimum (m4.1), which carries 2 mA at the 6.8 mA/um of the kit's tech LEF (90 C).

- Units of one capacitor in a row are joined by a bridge on the strips' centre line. CM1's rows are joined at their right ends and CM2's at their left ends by a wire from strip to strip, so no met4 wire crosses another.
- CG1 leaves on a track in the channel above the middle row to the left edge of the cell, and CG2 on a track below it to the right edge. The channels keep the height of the former 1 um tracks, so the outline is still 69.4 x 68.0 um and the floorplan does not move.
- No met4 of one summing node runs over the capm of another.

Where a second plate stands beside the first (the generator takes any number of plate nets, though the amplifier has one), a single unit on that side turns beside its plate to the top or bottom edge instead.

## Pins

The block router lays met3 and met4 on every second track of its 0.46 um grid, so each pin is a shape at least 0.3 um wide that reaches the cell's outline, centred on a multiple of 0.92 um in the cell's own coordinates. The floorplan moves groups by whole 0.92 um steps, so the pins stay on tracks in the block. No two pins share a track of one edge, and nothing of the cell lies past the outline in front of a pin.

| Port | Layer | Edge | Centre (um) | Shape |
|---|---|---|---|---|
| OUT | met3 | bottom | x = 1.84 | tab from the plate's lower left corner to the outline, 1.28 x 1.2 um |
| tn2 | met4 | top | x = 11.96 | end of a stub from CM1's top row, 0.3 x 1.0 um |
| bn2 | met4 | bottom | x = 57.04 | end of a stub from CM2's bottom row, 0.3 x 1.0 um |
| xp | met4 | left | y = 45.08 | end of CG1's track, 0.3 x 1.0 um |
| yn | met4 | right | y = 23.00 | end of CG2's track, 0.3 x 1.0 um |

After drawing, `check_pins` reads every pin back from the pin layers and stops on a pin off its track, short of the outline, narrower than 0.3 um, or on another pin's track.

## Clearance and keepouts

The kit asks for 1.2 um between a MIM bottom plate and any other met3 (capm.2b in `sky130A_mr.drc`). The generator takes the clearance as a parameter, places plates on different nets that far apart, and draws the cell's boundary (235/4) that far outside every plate. A clearance under 1.2 um is refused with an error that names capm.2b. After drawing, the generator also reads capm.2a, capm.3, capm.4, capm.5, m4.1, m4.2 and m4.3 back from the shapes and stops on a violation.

`keepouts(cell)` takes the drawn array's cell (a klayout.db `Cell`) and returns the router's obstacles over it as `{"met3": [boxes], "met4": [boxes]}`, read from the cell's shapes in its own coordinates.

- The met3 list holds each bottom plate grown by 1.2 um, which other nets' met3 must not enter. The OUT tab is a pin, not part of the plate. For the sized array this box is the outline.
- The met4 list holds each unit's capm box, which other nets' met4 must not cross. The array's own met4 is its metal and is not listed.

A missing cell, a cell with no capm, a capm that lies on no plate and a plate that is not a rectangle are refused with a `MimError`.

## Schematic

Each capacitor is written with its summing node first (`XCM1 tn2 OUT sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=4`), because LVS reads the top plate as the first terminal. The sizer's block netlist writes the same order. The kit's model is symmetric in its two terminals, so the simulation does not change.

## Results

The plate is 67.0 x 65.6 um and the boundary 69.4 x 68.0 um (4,719 um2), against 3,442 um2 of capm.

The couplings below were extracted from the cell alone with `signoff extract CONFIG miller`, on a configuration that lists only `miller` with its layout at `build/gds/miller.gds`. Each GDS was extracted once with `parasitics = "rc"` and once with `"c"`, and both give the same sums. Before is the build of commit 78e9dcd. After is commit 78e9dcd with the strips and pins of this note, built by `python -m jurna.layout`, the first step of `make layout`. A Miller path (CM1 or CM2) is 3.26 pF and CG1 or CG2 is 0.25 pF by the kit's model.

| Wiring capacitance (fF) | Before | After |
|---|---|---|
| OUT to tn2 | 152.1 (4.7% of CM1) | 23.5 (0.7%) |
| OUT to bn2 | 152.1 (4.7% of CM2) | 23.5 (0.7%) |
| OUT to xp | 17.9 | 7.8 |
| OUT to yn | 17.9 | 7.8 |
| OUT to substrate (untied_substrate) | 65.2 | 65.4 |
| All wiring | 425.5 | 138.1 |

`signoff run` of the same configuration with `--only drc,lvs,pex` passes the after build in DRC (both decks, no violation), LVS (4 devices and 5 ports match) and extraction (138.1 fF and 22 resistors of wiring). The before build passes the same three with 425.5 fF. The CI run of commit f474693 passed the earlier cell in the project's own `signoff run`.

The project's layout check reads transistors only, so `make layout-check` leaves `miller` out.
