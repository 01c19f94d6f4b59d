"""SPICE subcircuits of laid-out cells"""


def subcircuit(name, ports, devices, title=None):
    """Text of one .subckt with a line per device, in the order given."""
    names = [dev.name for dev in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"{name}: device names repeat")
    nets = {net for dev in devices for net in dev.terminals()}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"{name}: ports {', '.join(missing)} reach no device")
    lines = [f"* {title or name}", f".subckt {name} {' '.join(ports)}"]
    lines += [dev.spice() for dev in devices]
    lines.append(".ends")
    return "\n".join(lines) + "\n"
