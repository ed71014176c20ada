import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
AREA_KEYS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any element")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_mosfet(fields):
    return fields[0][0] in "XxMm" and len(fields) >= 6 and "fet" in fields[5].lower()


def parse_mosfet(fields):
    drain, gate, source, body, model = fields[1:6]
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"{fields[0]}: parameter without a value: {item!r}")
        key, text = item.split("=", 1)
        params[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"{fields[0]}: no {key}")
    return {"drain": drain, "gate": gate, "source": source, "body": body,
            "model": model, "params": params}


def side(device, first, key):
    """Parameter of device on the net that key describes in first: ad and as, pd and ps trade places on a reversed device."""
    if device["drain"] == first["drain"]:
        return key
    return {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key]


def merge(text):
    """Return the merged netlist and a summary dict."""
    lines = logical_lines(text)
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise NetlistError("expected exactly one .subckt ... .ends")
    begin, end = starts[0], ends[0]

    groups = {}
    kept = []
    summary = {"mosfets_in": 0, "dropped": 0, "capacitors": 0, "capacitance_f": 0.0}
    for line in lines[begin + 1:end]:
        fields = line.split()
        if not fields or line.startswith("*"):
            continue
        if is_mosfet(fields):
            device = parse_mosfet(fields)
            summary["mosfets_in"] += 1
            # dummies have drain and source on one net
            if device["drain"] == device["source"]:
                summary["dropped"] += 1
                continue
            ends_pair = tuple(sorted((device["drain"], device["source"])))
            key = (ends_pair, device["gate"], device["body"], device["model"],
                   round(device["params"]["l"], 6))
            groups.setdefault(key, []).append(device)
            continue
        if fields[0][0] in "Cc":
            if len(fields) < 4:
                raise NetlistError(f"capacitor without a value: {line!r}")
            summary["capacitors"] += 1
            summary["capacitance_f"] += value(fields[3])
        elif fields[0][0] in "XxMm":
            raise NetlistError(f"unexpected instance: {line!r}")
        kept.append(line)

    if not groups:
        raise NetlistError("no MOSFET left to merge")

    merged = []
    for index, devices in enumerate(groups.values()):
        first = devices[0]
        width = sum(d["params"]["w"] for d in devices)
        fingers = sum(int(round(d["params"].get("nf", 1))) for d in devices)
        parts = [f"XM{index}", first["drain"], first["gate"], first["source"], first["body"],
                 first["model"], f"l={first['params']['l']:.6g}", f"w={width:.6g}", f"nf={fingers}"]
        for key in AREA_KEYS:
            if all(key in d["params"] for d in devices):
                parts.append(f"{key}={sum(d['params'][side(d, first, key)] for d in devices):.6g}")
        merged.append(" ".join(parts))
    summary["mosfets_out"] = len(merged)

    head = lines[:begin + 1]
    tail = lines[end:]
    body = merged + kept
    return "\n".join(head + body + tail) + "\n", summary


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge parallel devices of a flat extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        result, summary = merge(text)
    except (OSError, NetlistError) as error:
        print(f"error: {args.extracted}: {error}", file=sys.stderr)
        return 1
    header = f"* merged from {args.extracted} by python -m furtapstim.merge\n"
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(header + result)
    print(f"mosfets {summary['mosfets_in']} -> {summary['mosfets_out']} "
          f"({summary['dropped']} shorted dropped), {summary['capacitors']} capacitors, "
          f"{summary['capacitance_f'] * 1e12:.3f} pF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
