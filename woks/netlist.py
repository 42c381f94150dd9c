# ---------------------------------------------------------------------------------------------------------------
# netlist.py                            subcircuit ports of SPICE netlists
# ---------------------------------------------------------------------------------------------------------------


class NetlistError(Exception):
    pass


def joined_lines(text):
    """Lines of a SPICE text with '+' continuation lines joined, and comments and blank lines left out."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {raw.strip()!r}")
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subcircuits(text):
    """Port names of every .subckt in a SPICE text, in order, with '+' continuation lines joined."""
    found = {}
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"a .subckt line without a name: {line!r}")
        name, ports = words[1], []
        for word in words[2:]:
            if word.lower() == "params:" or "=" in word:
                break
            ports.append(word)
        if name in found:
            raise NetlistError(f"subcircuit {name} is defined twice")
        found[name] = tuple(ports)
    return found
