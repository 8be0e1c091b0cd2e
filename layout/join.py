"""Join the fingers of each transistor in an extracted netlist (make layout runs it).

Magic's extraction (`signoff extract`) writes every finger of a multi-finger device as its own
transistor: the drawn ring came out as about 480 instances against about 70 in its schematic, and
that count, not the wiring, sets the extracted benches' run time. This script writes the same
netlist with the fingers of each device joined again:

    one instance per (model, l, finger w, gate, bulk, {drain, source}) with
    w  = the sum of the fingers' widths     (the kit's mismatch goes as 1/sqrt(w l mult))
    nf = the number of fingers
    ad, as, pd, ps = the fingers' sums (a finger whose drain and source are swapped adds its
                     ad to the joined source side and its as to the drain side)

Never `m=`: copies made with m share one mismatch draw, so the device's sigma would grow by
sqrt(nf). Fingers that differ in l, in finger width or in any terminal stay apart. Every other
line (resistors, MIM capacitors, wiring capacitors, .subckt/.ends, comments) is copied as it is.
A device line it cannot read stops it with an error: nothing is dropped silently.

    python3 layout/join.py IN.spice OUT.spice
"""
import re
import sys

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUM = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
AREAS = ("ad", "as", "pd", "ps")


class JoinError(Exception):
    """A line of the netlist that the joiner cannot read."""


def value(text):
    """A SPICE number with an optional scale suffix ('1.74964k' -> 1749.64)."""
    m = NUM.match(text)
    if not m:
        raise JoinError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with SPICE continuations ('+' at the start) joined to the line before."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not out:
                raise JoinError(f"continuation with no line before it: {raw!r}")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def is_mos(model):
    return "fet" in model.lower()


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: float}) of a transistor line, or None if not one."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    params = [w for w in words[1:] if "=" in w]
    plain = [w for w in words[1:] if "=" not in w]
    if not plain or not is_mos(plain[-1]):
        return None
    if len(plain) != 5:
        raise JoinError(f"transistor without four terminals: {line!r}")
    if words[1:] != plain + params:
        raise JoinError(f"parameter between terminals: {line!r}")
    p = {}
    for w in params:
        k, _, v = w.partition("=")
        k = k.lower()
        if k in p:
            raise JoinError(f"parameter {k} twice: {line!r}")
        p[k] = value(v)
    if "w" not in p or "l" not in p:
        raise JoinError(f"transistor without w or l: {line!r}")
    unknown = set(p) - {"w", "l", "nf", "m", "mult"} - set(AREAS)
    if unknown:
        raise JoinError(f"parameter(s) {sorted(unknown)} not understood: {line!r}")
    if p.get("m", 1) != 1 or p.get("mult", 1) != 1:
        raise JoinError(f"multiplied device (m or mult): {line!r}")
    if p.get("nf", 1) != 1:
        raise JoinError(f"device already has fingers (nf): {line!r}")
    return words[0], plain[:4], plain[4], p


def fmt(x):
    return f"{x:.6g}"


def join(text):
    """The netlist text with each device's fingers joined; returns (text, fingers, devices)."""
    out, groups, order = [], {}, []
    fingers = devices = 0
    for line in logical_lines(text):
        if line.lstrip().lower().startswith(".ends"):
            # devices of this subcircuit go before its .ends, in the order first met
            for key in order:
                out.append(groups[key]["line"]())
            devices += len(order)
            groups, order = {}, []
            out.append(line)
            continue
        dev = parse_mos(line)
        if dev is None:
            out.append(line)
            continue
        fingers += 1
        name, (d, g, s, b), model, p = dev
        key = (model, fmt(p["l"]), fmt(p["w"]), g, b, frozenset((d, s)))
        if key not in groups:
            grp = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "l": p["l"],
                   "w": 0.0, "nf": 0, **{a: 0.0 for a in AREAS}}

            def line_of(grp=grp):
                areas = " ".join(f"{a}={fmt(grp[a])}" for a in AREAS)
                return (f"{grp['name']} {grp['d']} {grp['g']} {grp['s']} {grp['b']} {grp['model']} "
                        f"{areas} w={fmt(grp['w'])} l={fmt(grp['l'])} nf={grp['nf']}")
            grp["line"] = line_of
            groups[key] = grp
            order.append(key)
        grp = groups[key]
        swapped = d != grp["d"]
        grp["w"] += p["w"]
        grp["nf"] += 1
        grp["ad"] += p.get("as" if swapped else "ad", 0.0)
        grp["as"] += p.get("ad" if swapped else "as", 0.0)
        grp["pd"] += p.get("ps" if swapped else "pd", 0.0)
        grp["ps"] += p.get("pd" if swapped else "ps", 0.0)
    if order:
        raise JoinError("transistors after the last .ends")
    return "\n".join(out) + "\n", fingers, devices


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    src, dst = argv[1], argv[2]
    with open(src) as f:
        text = f.read()
    try:
        joined, fingers, devices = join(text)
    except JoinError as e:
        print(f"join.py: {src}: {e}", file=sys.stderr)
        return 1
    header = (f"* {dst}: generated by layout/join.py from {src} (make layout): the fingers of each "
              f"transistor joined, {fingers} fingers into {devices} devices (w total, nf, summed areas; no m)\n")
    with open(dst, "w") as f:
        f.write(header + joined)
    print(f"join.py: {fingers} fingers -> {devices} devices in {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
