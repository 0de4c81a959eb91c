#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist back into one device each."""
import re
import sys

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*$")


class NetlistError(Exception):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def format_number(value, unit):
    scale = {"u": 1e-6, "p": 1e-12}[unit]
    return f"{value / scale:.6g}{unit}"


def logical_lines(text):
    """Lines with SPICE continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    tokens = line.split()
    positional = [t for t in tokens if "=" not in t]
    params = {}
    for token in tokens[len(positional):]:
        if "=" not in token:
            raise NetlistError(f"positional token after parameters: {line!r}")
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"bad parameter {token!r}: {line!r}")
        params[key.lower()] = value
    if len(positional) < 3:
        raise NetlistError(f"too few fields: {line!r}")
    return positional[0], positional[1:-1], positional[-1], params


class Device:
    def __init__(self, name, nets, model, params):
        if len(nets) != 4:
            raise NetlistError(f"{name}: {model} needs 4 nets, has {len(nets)}")
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{name}: no {key}")
        self.name = name
        self.model = model
        self.drain, self.gate, self.source, self.bulk = nets
        self.length = spice_number(params["l"])
        self.count = spice_number(params.get("m", "1")) * spice_number(params.get("ng", "1"))
        multiplier = spice_number(params.get("m", "1"))
        self.sums = {k: spice_number(params.get(k, "0")) * multiplier for k in SUMMED}
        self.other = tuple(sorted((k, v) for k, v in params.items()
                                  if k not in SUMMED + ("l", "m", "ng")))

    def shorted(self):
        return self.drain == self.gate == self.source

    def key(self):
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model, ends, self.gate, self.bulk, round(self.length * 1e12), self.other)


def merge_group(devices):
    """One device line for a group of parallel fingers, so that it draws one mismatch
    sample for its total, as the schematic's device does."""
    orders = {}
    for device in devices:
        order = (device.drain, device.source)
        orders[order] = orders.get(order, 0) + 1
    # the orientation most fingers share; on a tie the drain is the lower net name
    drain, source = max(sorted(orders), key=lambda order: orders[order])
    totals = dict.fromkeys(SUMMED, 0.0)
    fingers = 0.0
    for device in devices:
        sums = dict(device.sums)
        if device.drain != drain:
            sums["ad"], sums["as"] = sums["as"], sums["ad"]
            sums["pd"], sums["ps"] = sums["ps"], sums["pd"]
        for key in SUMMED:
            totals[key] += sums[key]
        fingers += device.count
    first = devices[0]
    fields = [first.name, drain, first.gate, source, first.bulk, first.model,
              f"w={format_number(totals['w'], 'u')}",
              f"l={format_number(first.length, 'u')}",
              f"ng={int(round(fingers))}"]
    for key in ("ad", "as"):
        if totals[key] > 0:
            fields.append(f"{key}={format_number(totals[key], 'p')}")
    for key in ("pd", "ps"):
        if totals[key] > 0:
            fields.append(f"{key}={format_number(totals[key], 'u')}")
    fields += [f"{k}={v}" for k, v in first.other]
    return " ".join(fields)


def merge_netlist(text):
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise NetlistError("no .ends in the netlist")
    out = []
    groups = {}
    order = []
    slot = None
    for line in lines:
        stripped = line.strip()
        lower = stripped.lower()
        if lower.startswith(".ends"):
            out[slot:slot] = [merge_group(groups[key]) for key in order]
            groups, order, slot = {}, [], None
            out.append(line)
            continue
        if lower.startswith(".subckt"):
            out.append(line)
            slot = len(out)
            continue
        if lower.startswith("x"):
            name, nets, model, params = parse_instance(stripped)
            if model.lower() in MOS_MODELS:
                if slot is None:
                    raise NetlistError(f"{name}: device outside a subcircuit")
                device = Device(name, nets, model, params)
                # a dummy with drain, gate and source on one net
                if device.shorted():
                    continue
                key = device.key()
                if key not in groups:
                    groups[key] = []
                    order.append(key)
                groups[key].append(device)
                continue
        elif lower.startswith("c") or lower.startswith("r"):
            fields = stripped.split()
            if len(fields) < 4:
                raise NetlistError(f"too few fields: {stripped!r}")
            spice_number(fields[3])
        out.append(line)
    if slot is not None:
        raise NetlistError("unterminated .subckt")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: merge_fingers.py EXTRACTED.spice MERGED.spice\n")
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged = merge_netlist(text)
    except (OSError, NetlistError) as error:
        sys.stderr.write(f"merge_fingers: {argv[1]}: {error}\n")
        return 1
    with open(argv[2], "w") as handle:
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
