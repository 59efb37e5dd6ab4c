#!/usr/bin/env python3
"""hopjit parallel fingers merged in an extracted netlist"""

import decimal
import pathlib
import re
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"a": -18, "f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6, "g": 9, "t": 12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?$", re.IGNORECASE)
# written back in um and um2, as Magic writes them
UNIT = {"w": ("u", -6), "l": ("u", -6), "pd": ("u", -6), "ps": ("u", -6), "ad": ("p", -12), "as": ("p", -12)}
JUNCTION = ("ad", "as", "pd", "ps")
# The kit takes as = 0 for "compute all four from w and ng", which would count a diffusion that Magic gave
# to another device on the same net a second time. A merged device whose source has no area of its own
# swaps its ends instead (PSP is symmetric), and one with no area at either end gets this floor, in m2.
AREA_FLOOR = decimal.Decimal("1e-24")
# A dummy's gate oxide lies over a channel that its drain and source tie to the gate's own net, so only
# its junctions load the bulk: their zero-bias capacitance per area and per perimeter, in F/m2 and F/m, of
# the kit's lv models (sg13g2_moslv_parm.lib, cjorbot and cjorsti). For a 0.3/0.26 um nMOS that is 0.37 fF,
# where an edge through 1 kohm into the device moved as it did with 0.40 fF (ngspice, tt).
DUMMY_CAP = {"sg13_lv_nmos": (0.00097636, 2.5279e-11), "sg13_lv_pmos": (0.00086306, 3.1915e-11)}
# the kit's drain and source extension, for a dummy with no areas given
Z1 = 0.34e-6
# The kit gives a device of ng fingers an outer fringe capacitance of cfrw/ng per um of width at each end
# (2e-16 F for the nMOS, 1e-16 F for the pMOS), so one device of 8 fingers of 2 um had 5.6 fF less gate
# capacitance than the 8 separate fingers that are drawn. Each end gets that back as a capacitor to the
# gate: the 8 fingers had 15.51 fF at Vg = 0 and 21.75 fF at Vg = vdd, the merged device with them 15.54
# and 21.78 fF, at the same drain current (ngspice, tt).
FRINGE = {"sg13_lv_nmos": 2e-16, "sg13_lv_pmos": 1e-16}


class FingerError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FingerError(f"{where}: {text!r} is no number")
    value = decimal.Decimal(match.group(1))
    return value.scaleb(SCALE[match.group(2).lower()]) if match.group(2) else value


def written(key, value):
    suffix, exponent = UNIT.get(key, ("", 0))
    if not value:
        return "0"
    return format(value.scaleb(-exponent).normalize(), "f") + suffix


class Device:
    def __init__(self, fields, where):
        self.where = where
        self.name = fields[0]
        self.d, self.g, self.s, self.b = fields[1:5]
        # SPICE nets are the same in any case
        self.nets = tuple(net.lower() for net in fields[1:5])
        self.model = fields[5]
        self.params = {}
        for word in fields[6:]:
            key, sep, text = word.partition("=")
            if not sep or not key or not text:
                raise FingerError(f"{where}: {word!r} is no key=value")
            if key.lower() in self.params:
                raise FingerError(f"{where}: {key} given twice")
            self.params[key.lower()] = text
        for key in ("w", "l"):
            if key not in self.params:
                raise FingerError(f"{where}: {self.name} has no {key}")
        self.values = {key: number(self.params[key], where) for key in ("w", "l", "ng") + JUNCTION
                       if key in self.params}
        if self.values["w"] <= 0 or self.values["l"] <= 0:
            raise FingerError(f"{where}: {self.name} has no positive w and l")
        if "ng" in self.values and (self.values["ng"] < 1 or self.values["ng"] != self.values["ng"].to_integral()):
            raise FingerError(f"{where}: {self.name} has ng={self.params['ng']}, no whole number of fingers")

    def key(self):
        """What parallel fingers share: the channel's two nets in either order, and all but the sizes."""
        others = tuple(sorted((k, v) for k, v in self.params.items() if k not in ("w", "ng", "l") + JUNCTION))
        d, g, s, b = self.nets
        return (self.model.lower(), self.values["l"], g, b, frozenset((d, s)), others)

    def shorted(self):
        """Drain, gate and source on one net."""
        return len(set(self.nets[:3])) == 1

    def tied(self):
        """Its bulk on that net too."""
        return len(set(self.nets)) == 1


def merge_group(fingers):
    """One line for parallel fingers: summed w, ng and junctions, oriented as the first finger."""
    first = fingers[0]
    given = [set(JUNCTION) & set(finger.values) for finger in fingers]
    if any(keys not in (set(), set(JUNCTION)) for keys in given) or len({frozenset(k) for k in given}) > 1:
        raise FingerError(f"{first.where}: fingers of {first.name} give ad, as, pd and ps for some ends only")
    values = {"w": sum(f.values["w"] for f in fingers), "ng": sum(f.values.get("ng", 1) for f in fingers)}
    d, s = first.d, first.s
    if given[0]:
        for key in JUNCTION:
            values[key] = decimal.Decimal(0)
        for finger in fingers:
            same = finger.nets[0] == first.nets[0]
            values["ad"] += finger.values["ad" if same else "as"]
            values["as"] += finger.values["as" if same else "ad"]
            values["pd"] += finger.values["pd" if same else "ps"]
            values["ps"] += finger.values["ps" if same else "pd"]
        if not values["as"] and values["ad"]:
            d, s = s, d
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        elif not values["as"]:
            values["as"] = AREA_FLOOR
    params = {}
    for key, text in first.params.items():
        params[key] = written(key, values[key]) if key in values and key != "ng" else text
        if key == "l" and "ng" not in first.params and values["ng"] > 1:
            params["ng"] = None
    if "ng" in params:
        params["ng"] = str(int(values["ng"]))
    for key in JUNCTION:
        if key in values and key not in params:
            params[key] = written(key, values[key])
    text = " ".join(f"{k}={v}" for k, v in params.items())
    return f"{first.name} {d} {first.g} {s} {first.b} {first.model} {text}"


def fringe_farads(fingers):
    """Outer fringe capacitance at each end that the fingers had and their merged device has not."""
    per_um = FRINGE[fingers[0].model.lower()]
    ng = sum(f.values.get("ng", 1) for f in fingers)
    kept = sum(f.values["w"] for f in fingers) / ng
    return per_um * float(sum(f.values["w"] / f.values.get("ng", 1) for f in fingers) - kept) * 1e6


def dummy_farads(device):
    """Zero-bias junction capacitance of a shorted dummy whose bulk is on another net."""
    cj_area, cj_edge = DUMMY_CAP[device.model.lower()]
    if "as" in device.values:
        area = float(device.values["as"] + device.values["ad"])
        edge = float(device.values["ps"] + device.values["pd"])
    else:
        # the kit's one-finger areas for each finger, an upper bound where fingers share a diffusion
        w, fingers = float(device.values["w"]), float(device.values.get("ng", 1))
        area = 2 * w * Z1
        edge = 4 * (w / fingers + Z1) * fingers
    return cj_area * area + cj_edge * edge


def joined(lines, source):
    """Continuation lines onto the line they continue."""
    out = []
    for number_, line in enumerate(lines, 1):
        if line.startswith("+"):
            if not out:
                raise FingerError(f"{source}:{number_}: a continuation with nothing before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
        else:
            out.append((number_, line))
    return out


def merge(lines, source="netlist"):
    """Merged lines of a netlist, and a count: devices before, after, fingers merged, dummies dropped."""
    entries = joined(lines, source)
    if not any(line.strip().lower().startswith(".ends") for _, line in entries):
        raise FingerError(f"{source} has no .ends: not a whole subcircuit")
    names = {line.split()[0].lower() for _, line in entries if line.split()}

    def capacitor(a, b, farads):
        """A capacitor line, named when the count of added ones is known."""
        def line(count):
            name = f"Cfingers{count['capacitors']}"
            if name.lower() in names:
                raise FingerError(f"{source}: {name} is taken")
            count["capacitors"] += 1
            return f"{name} {a} {b} {farads:.4g}"
        return line

    scope = 0
    groups, out = {}, []
    count = {"before": 0, "after": 0, "merged": 0, "dropped": 0, "capacitors": 0}
    for number_, line in entries:
        fields = line.split()
        where = f"{source}:{number_}"
        head = fields[0].lower() if fields else ""
        if head in (".subckt", ".ends"):
            scope += 1
        mos = [k for k, word in enumerate(fields) if word.lower() in MOS]
        if not head.startswith("x") or not mos:
            out.append(line)
            continue
        if mos != [5]:
            raise FingerError(f"{where}: a device needs drain, gate, source and bulk before its model: {line.strip()}")
        device = Device(fields, where)
        count["before"] += 1
        # Drop a dummy with drain, gate and source on one net. With its bulk there too it carries no
        # current and no charge; with its bulk elsewhere its junctions come back as one capacitor.
        if device.shorted() and (device.tied() or device.model.lower() in DUMMY_CAP):
            count["dropped"] += 1
            if not device.tied():
                out.append(capacitor(device.d, device.b, dummy_farads(device)))
            continue
        # Group fingers by nets, never by Magic's names (X0, X1 ...), and draw no m= copies, so that
        # the merged device draws the mismatch of the whole area once
        key = (scope, device.key())
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    if not count["before"]:
        raise FingerError(f"{source} has no {' or '.join(sorted(MOS))} device")
    lines_out = []
    for item in out:
        if isinstance(item, tuple):
            fingers = groups[item]
            lines_out.append(merge_group(fingers))
            count["after"] += 1
            count["merged"] += len(fingers) - 1
            farads = fringe_farads(fingers) if fingers[0].model.lower() in FRINGE else 0
            if farads > 0:
                first = fingers[0]
                lines_out += [capacitor(first.g, first.d, farads), capacitor(first.g, first.s, farads)]
        else:
            lines_out.append(item)
    return [line(count) if callable(line) else line for line in lines_out], count


def summary(count):
    return (f"{count['before']} devices, {count['after']} after merging {count['merged']} parallel fingers "
            f"and dropping {count['dropped']} shorted dummies; {count['capacitors']} capacitors keep the fingers' "
            f"fringe and the dummies' junctions")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: fingers.py EXTRACTED.spice MERGED.spice")
    source, target = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])
    try:
        lines, count = merge(source.read_text().splitlines(), str(source))
    except OSError as error:
        raise SystemExit(f"fingers.py: can't read {source}: {error.strerror}")
    except FingerError as error:
        raise SystemExit(f"fingers.py: {error}")
    target.write_text("\n".join(lines) + "\n")
    print(f"{target}: {summary(count)}")


if __name__ == "__main__":
    main()
