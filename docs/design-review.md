# Design review

The plan's design review found fifteen faults, in ordinary operation (O), limits and mode changes (L) and budgets (B). Each finding gets a test or a run in the issue that builds its part. The table names that test or run and its last result. A finding whose part is not built yet says so.

| ID | Finding | Test or run | Result |
|---|---|---|---|
| O1 | Branch currents and Miller capacitance taken as typical | Sizer test of Iq at ff_hot against a budget 1% over the limit, and the prediction check at nine corners | not built yet |
| O2 | Grid did not reach the operating points | Sizer runs at common modes of 0 and 1.5 V at ss_cold and ff_hot, and lookups just past each axis end | not built yet |
| O3 | ef thrown away in the noise model | Single-device .noise deck at 1 kHz against the table within 0.5 dB | not built yet |
| O4 | Views read the sign-off report before it existed | `tests/test_build.py::test_make_writes_only_under_build` copies the project, runs `make` and finds no file changed outside `build/` | passes in `make test`. `make report` and the `[[rebuilt]]` LEF are not built yet |
| O5 | W-for-L fault crashed the sizer | `[[fault]]` fco_width_for_length | not built yet |
| L1 | Planted faults stopped the build | `[[fault]]` pair_finger_moved and guard_ring_segment in `signoff run`, each with `build = "make layout"` | both caught in `signoff run`. Each patch was also applied once to a clone and built: only the layout check turned (pair_finger_moved: centroid offsets of -580 nm in `pair_n` and -51.2 nm in `pair_p`; guard_ring_segment: both rings open), while drc, lvs and pex still passed. The other four faults are not built yet |
| L2 | PMOS gm/ID peak below 20 S/A at 125 C | Sizer test at ff_hot and ss_hot, and the prediction check in the P-only range | not built yet |
| L3 | N pair's VSB leaves the grid at the top of the common mode | As O2 | not built yet |
| L4 | Native device could not reach the width check's range | Width-check test on a table cut at VGS = 0 | not built yet |
| L5 | No bench proved start-up | startup row at nine corners and the startup_removed fault | not built yet |
| B1 | Pairs and class-AB stacks do not fit 1.5 V at ss_cold | Sizer stack report at ss_cold, cmsweep at ss_cold first | not built yet |
| B2 | Bias spread used up the quiescent margin | As O1 | not built yet |
| B3 | CI ran sign-off twice and left steps out of the budget | `.ci/run` and `make test` print a `STEP name: N s` line for every step, and `signoff run` runs once | printed on every CI run |
| B4 | GBW = gm_in / (2 pi Cm) reads high at ss | Two-pole loop test with a known crossing, and the prediction check | not built yet |
| B5 | Letter's noise form 2 dB under simulation | As O3 | not built yet |

## Second review of the plan

A second reading of the plan found three more cases. Nothing they touch is built yet, so no simulation could show them. We took each through the plan and its arithmetic, and each holds. Their rules are in `docs/benches.md` and each stands in `signoff/pending`.

| Case | What holds | Where it goes | Result |
|---|---|---|---|
| R1 start-up with a dead bias | The startup figure compares the end of a transient with itself. With the input at mid-supply, the load pulls a dead output to 0.75 V, exactly where a live follower sits. | startup bench: input at 0.5 V, supply current against the live operating point, output against the input | not built yet, pending as review:startup_dead_bias |
| R2 noise peak at the hand-over | At a hand-over where gm_in halves, 17 and 25 nV/rtHz become 24 and 50, about 55 nV/rtHz in all. Only three common modes are run. | noise bench at the 61 cmsweep common modes, highest at each frequency | not built yet, pending as review:noise_cm_peak |
| R3 supply current at high common mode | The tail reaches VSS through the switch and mirror at high common mode, and the N pair then takes its current through the upper summing branches. The rise is zero with fixed upper sources and up to twice the tail with a mirror on top, so it depends on the summing stage. | supply bench over the common-mode sweep, sizer sums both switch states | not built yet, pending as review:iq_over_cm |
