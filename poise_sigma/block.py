"""A drawn cell together with the subcircuit written from the same parameters."""

import dataclasses
from pathlib import Path

import klayout.db as db


@dataclasses.dataclass
class Block:
    name: str
    cell: db.Cell
    ports: list
    netlist: str
    pins: dict = dataclasses.field(default_factory=dict)
    inner: db.DBox = None
    # metal of each port's pins where it is not met1
    layers: dict = dataclasses.field(default_factory=dict)
    # ports labelled in pieces that only the level above joins
    joined: list = dataclasses.field(default_factory=list)
    # A cell does not keep its layout alive, so the block holds it.
    layout: db.Layout = dataclasses.field(default=None, repr=False, compare=False)

    def write(self, folder):
        folder = Path(folder)
        (folder / "gds").mkdir(parents=True, exist_ok=True)
        (folder / "spice").mkdir(parents=True, exist_ok=True)
        gds = folder / "gds" / f"{self.name}.gds"
        self.cell.write(str(gds))
        spice = folder / "spice" / f"{self.name}.spice"
        spice.write_text(self.netlist)
        return gds, spice


def composite(name, ports, instances):
    """A subcircuit over other blocks' subcircuits, each written once: instances are (label, block, {port: net})."""
    lines, seen = [], {}
    for _, block, _ in instances:
        for definition in subcircuits(block.netlist):
            defined = definition.split()[1]
            if defined in seen and seen[defined] != definition:
                raise ValueError(f"two different subcircuits are named {defined}")
            if defined not in seen:
                seen[defined] = definition
                lines.append(definition)
    body = [f".subckt {name} {' '.join(ports)}"]
    body += [f"X{label} {' '.join(nets[port] for port in block.ports)} {block.name}" for label, block, nets in instances]
    body.append(".ends")
    return "\n\n".join(lines + ["\n".join(body)]) + "\n"


def subcircuits(netlist):
    """The .subckt ... .ends definitions of a netlist, in order; a block nested twice shares its primitives."""
    found, current = [], []
    for line in netlist.strip().split("\n"):
        if line.lower().startswith(".subckt"):
            if current:
                raise ValueError(f"{line.split()[1]} starts inside {current[0].split()[1]}")
            current = [line]
        elif current:
            current.append(line)
            if line.lower().startswith(".ends"):
                found.append("\n".join(current))
                current = []
    if current:
        raise ValueError("a netlist ends inside a .subckt")
    if not found:
        raise ValueError("a netlist holds no .subckt")
    return found
