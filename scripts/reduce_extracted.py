"""Merge the parallel unit transistors of an extracted netlist for the macro's benches.

The drawn DAC and mirror hold over a hundred unit MOS each, which the RF and calibration
transients evaluate at every step although they carry DC. This writes the same netlist with
the MOS whose four nets, model and length agree merged into one multi-finger device of the
summed width and junctions, and with shorted dummies left out, as LVS compares them: MOS
with drain, gate and source on one net, and npn13G2 with collector, base and emitter on one
net. Capacitors and resistors are kept as extracted.
"""

import re
import sys

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$")
NPN = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+npn13g2\b", re.I)


def size(text):
    """A SPICE number with its scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError("not a size: %s" % text)
    return float(match[1]) * scale.get(match[2], 1.0)


def reduce(lines):
    merged = {}
    order = []
    out = []
    dropped = 0
    for line in lines:
        # A shorted npn13G2 carries nothing, but its self-heating node took the operating
        # point of the whole macro to NaN at some codes (doc/notes/op-netlist-order.md).
        npn = NPN.match(line)
        if npn and npn[1] == npn[2] == npn[3]:
            dropped += 1
            continue
        match = MOS.match(line)
        if not match:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        params = dict(item.split("=", 1) for item in rest.split())
        if drain == gate == source:
            dropped += 1
            continue
        if drain > source:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        key = (drain, gate, source, bulk, model, params["l"])
        if key not in merged:
            merged[key] = dict(name=name, fingers=0, w=0.0, ad=0.0, as_=0.0, pd=0.0, ps=0.0, extra=params)
            order.append(key)
            out.append(key)
        device = merged[key]
        device["fingers"] += int(params.get("ng", "1"))
        device["w"] += size(params["w"])
        for field, param in (("ad", "ad"), ("as_", "as"), ("pd", "pd"), ("ps", "ps")):
            device[field] += size(params.get(param, "0"))
    text = []
    for item in out:
        if isinstance(item, tuple):
            drain, gate, source, bulk, model, length = item
            device = merged[item]
            extra = " ".join("%s=%s" % kv for kv in device["extra"].items()
                             if kv[0] not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
            text.append("%s %s %s %s %s %s w=%.6gu l=%s ng=%d ad=%.6gp as=%.6gp pd=%.6gu ps=%.6gu %s" % (
                device["name"], drain, gate, source, bulk, model, device["w"] * 1e6, length, device["fingers"],
                device["ad"] * 1e12, device["as_"] * 1e12, device["pd"] * 1e6, device["ps"] * 1e6, extra))
        else:
            text.append(item)
    return text, len(order), dropped


def main():
    source, target = sys.argv[1:3]
    with open(source) as netlist:
        lines = netlist.read().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        print("reduce_extracted: %s holds no subcircuit" % source, file=sys.stderr)
        return 1
    before = sum(1 for line in lines if MOS.match(line))
    text, after, dropped = reduce(lines)
    with open(target, "w") as netlist:
        netlist.write("\n".join(text) + "\n")
    print("reduce_extracted: %s: %d MOS to %d, %d shorted dummies (MOS and npn13G2) left out" % (target, before, after, dropped))
    return 0


if __name__ == "__main__":
    sys.exit(main())
