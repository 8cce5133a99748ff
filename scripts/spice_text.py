# ==============================================================================
# spice_text.py  subcircuits read from SPICE netlist text
# ==============================================================================


def joined_lines(text):
    """Lines with SPICE continuation lines folded into the line above."""
    lines = []
    for line in text.replace("\r", "").split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Ports and body lines of one .subckt, continuation lines joined."""
    joined = [line.strip() for line in joined_lines(text)]

    start = None
    for index, line in enumerate(joined):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            start = index
            break
    if start is None:
        raise ValueError(f"no .subckt {name} in the netlist")

    ports = [word for word in joined[start].split()[2:] if "=" not in word]
    body = []
    for line in joined[start + 1:]:
        if line.lower().startswith(".ends"):
            return ports, body
        if line.lower().startswith(".subckt"):
            raise ValueError(f".subckt {name} holds a nested .subckt")
        body.append(line)
    raise ValueError(f".subckt {name} has no .ends")
