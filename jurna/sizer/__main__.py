import argparse
import sys
from pathlib import Path

from ..characterise.lookup import CornerTable, LookupRangeError
from ..characterise.passives import PassiveError, Passives
from ..characterise.run import run_name
from ..characterise.tables import TableError
from ..kit import KitError, kit_root
from ..layout.floorplan import FloorplanError, estimate
from ..layout.group import GroupError
from ..layout.schematics import write_cell_schematics
from .corners import SpecError, check_processes, load_limits, load_processes, read_toml
from .devices import SizingError
from .netlist import pair_cells, write_netlist
from .pmgate import PmGate, SignoffBench
from .report import summary, write_json, write_report
from .design import STACK_SPARE, design_data
from .run import check, choose_miller, predict_all, run_sizer

ERRORS = (SpecError, SizingError, TableError, PassiveError, LookupRangeError, KitError, GroupError, FloorplanError,
          OSError)


def title(header):
    return f"r2r_opamp: written by jurna.sizer in the run {header['run']}"


def signoff_netlist(config):
    """The amplifier's schematic where the signoff configuration reads it."""
    pattern = read_toml(config).get("library", {}).get("schematic")
    if not isinstance(pattern, str):
        raise SpecError(f"{config} names no schematic in [library]")
    return Path(pattern.replace("{cell}", "r2r_opamp"))


def progress(bench):
    def say(line):
        times = ", ".join(f"{corner} {seconds:.1f} s" for corner, seconds in bench.seconds.items())
        print(f"pm gate: {line} (signoff sim {times})")
    return say


def finish_netlist(data, design, results, limits, header, paths, predict, gate=None):
    """Writes the drawn cells' schematics beside the netlist just written
    and runs the phase margin gate, which rewrites the netlist, sizing.json
    and the schematics after each added cell, and the report at the end. A stop removes the netlist
    and sizing.json. Returns the final results."""
    netlist, sizing, report = map(Path, paths)

    def rewrite(design, results):
        data = summary(design, results, limits)
        data["run"] = header
        data["pm_gate"] = gate.data()
        write_json(sizing, data)
        write_netlist(design, netlist, title(header))
        write_cell_schematics(data, netlist.parent)

    def repredict(design):
        nonlocal results
        results = predict(design)
        check(results, limits, STACK_SPARE)
        return results

    try:
        write_cell_schematics(data, netlist.parent)
        if gate is None:
            return results
        gate.run(design, results, repredict, rewrite)
        rewrite(design, results)
    except SizingError as error:
        for path in (netlist, sizing):
            path.unlink(missing_ok=True)
        write_report(report, design, results, limits, header, stopped=str(error),
                     pm_gate=gate.data() if gate else None)
        raise
    except BaseException:
        # The report of the netlist before the gate goes too, so that it is not read as this run's outcome
        for path in (netlist, sizing, report):
            path.unlink(missing_ok=True)
        raise
    write_report(report, design, results, limits, header, pm_gate=gate.data())
    return results


def with_wiring(design, results, tables, passives, limits):
    """The sizing once more with the floorplan's wiring estimate on the loop
    model's nodes: the Miller count is chosen again and every corner
    predicted again."""
    try:
        _, design.wiring = estimate({**design_data(design), "pairs": pair_cells(design)})
    except (FloorplanError, GroupError, KitError) as error:
        raise SizingError(f"wiring estimate: {error}") from None
    choose_miller(design, tables, passives, limits)
    again = predict_all(design, tables, passives, limits)
    design.wiring_effect = {corner: {"gbw_mhz": (results[corner]["gbw_mhz"], again[corner]["gbw_mhz"]),
                                     "pm_deg": (results[corner]["pm_deg"], again[corner]["pm_deg"])}
                            for corner in results}
    return again


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jurna.sizer")
    parser.add_argument("--spec", default="specs/r2r_opamp.toml")
    parser.add_argument("--limits", default="signoff/r2r_opamp.limits.toml")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--kit", help="kit name, in place of the limits'")
    parser.add_argument("--netlist", default="build/netlist/r2r_opamp.spice")
    parser.add_argument("--json", default="build/sizing.json")
    parser.add_argument("--report", default="build/reports/sizing.md")
    parser.add_argument("--signoff", default="signoff/r2r_opamp.toml", help="configuration that the gate simulates")
    parser.add_argument("--no-wiring", action="store_true",
                        help="skip the floorplan's wiring estimate, for unit tests of the first sizing")
    parser.add_argument("--no-pm-gate", action="store_true",
                        help="skip the simulated phase margin gate, for unit tests that do not simulate")
    args = parser.parse_args(argv)
    try:
        gate = None
        if not args.no_pm_gate:
            simulated = signoff_netlist(args.signoff)
            if Path(args.netlist).resolve() != simulated.resolve():
                raise SpecError(f"the phase margin gate simulates {simulated}, which signoff reads, not "
                                f"{args.netlist}; write there or give --no-pm-gate")
            bench = SignoffBench(args.signoff, netlist=simulated)
            gate = PmGate(bench, say=progress(bench))

        # specification and limits, checked before the tables are read
        processes = load_processes(args.spec, read_toml(args.spec))
        limits = load_limits(args.limits)
        check_processes(limits, processes, args.spec)
        if not (args.kit or limits.kit):
            raise SpecError(f"{args.limits} names no kit, and --kit is not given")
        kit_root(args.kit or limits.kit)
        tables = {process: CornerTable.load(Path(args.tables) / f"{process}.parquet") for process in processes}
        passives = Passives.load(Path(args.tables) / "passives.parquet")
        vdd = limits.corners[0].vdd
        design, results = run_sizer(tables, passives, limits, vdd)
        if not args.no_wiring:
            results = with_wiring(design, results, tables, passives, limits)
        header = {"run": run_name("make netlist"),
                  "tables": {process: table.header.get("model_hash", "?") for process, table in tables.items()}}
        try:
            check(results, limits, STACK_SPARE)
        except SizingError as error:
            write_report(args.report, design, results, limits, header, stopped=str(error))
            for path in (Path(args.netlist), Path(args.json)):
                path.unlink(missing_ok=True)
            raise
        write_report(args.report, design, results, limits, header)
        data = summary(design, results, limits)
        data["run"] = header
        data["pm_gate"] = None
        write_json(args.json, data)
        write_netlist(design, args.netlist, title(header))
        finish_netlist(data, design, results, limits, header, (args.netlist, args.json, args.report),
                       lambda design: predict_all(design, tables, passives, limits), gate)
    except ERRORS as error:
        print(f"sizer: {error}", file=sys.stderr)
        return 1
    print(f"sizer: {args.netlist}, {args.json}, {args.report}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
