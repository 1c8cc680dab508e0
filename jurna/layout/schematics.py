from pathlib import Path

from .group import GroupError, schematic as group_schematic
from .groups import group_specs
from .mim import array_spec, schematic as array_schematic
from .pair import PairError, PairSpec, schematic
from .resistor import resistor_spec, schematic as resistor_schematic


def write_cell_schematics(data, folder):
    """The schematics of the drawn cells, from the sizes in sizing.json, so
    that the netlist can be simulated before the layout is drawn."""
    pairs = data.get("pairs") if isinstance(data, dict) else None
    if not isinstance(pairs, dict) or not pairs:
        raise PairError("the sizing holds no pairs")
    devices = data.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise GroupError("the sizing holds no devices")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name, values in pairs.items():
        try:
            spec = PairSpec(name=name, **values)
        except TypeError as error:
            raise PairError(f"{name}: {error}") from None
        path = folder / f"{name}.spice"
        path.write_text(schematic(spec))
        written.append(path)
    for spec in group_specs(devices):
        path = folder / f"{spec.name}.spice"
        path.write_text(group_schematic(spec))
        written.append(path)
    resistor = resistor_spec(data.get("resistor"))
    path = folder / f"{resistor.cell}.spice"
    path.write_text(resistor_schematic(resistor))
    written.append(path)
    array = array_spec(data.get("capacitors"))
    path = folder / f"{array.name}.spice"
    path.write_text(array_schematic(array))
    written.append(path)
    return written
