#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005

# LAYERS (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
LABEL = {layer: (number, 25) for layer, (number, _) in METAL.items()}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}

# RULES USED IN PLACEMENT
VIA_SIZE = 0.19
TRACK = 0.3                  # Metal3 tracks
TRACK_PITCH = 0.8
SLOT_GAP = 0.8               # between devices in the row
WELL_GAP = 2.0               # NW.b1 is 1.8 um between wells of different nets
CAP_GAP = 2.0                # between Metal5 plates
ISOLATED_MARGIN = 0.75       # from the isolated p-well's edge to its active
MIN_TRACK = 0.6              # M3.d asks for 0.144 um2
TRACK_GAP = 1.0              # between tracks that share a row


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# SCHEMATIC

def number(text, scope):
    """A SPICE value or a braced expression of the subcircuit's parameters."""
    text = text.strip("{}'")
    text = re.sub(r"(\d+(?:\.\d*)?)(meg|[fpnumk])\b",
                  lambda match: f"({match[1]}*{ {'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3, 'k': 1e3, 'meg': 1e6}[match[2].lower()]})",
                  text, flags=re.I)
    return float(eval(text, {"max": max, "min": min, "sqrt": math.sqrt}, dict(scope)))


def read_subcircuits(paths):
    parts = {}
    for path in paths:
        inside = None
        for line in Path(path).read_text().splitlines():
            line = line.split(";")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                inside = parts[words[1]] = {"ports": ports, "defaults": defaults, "elements": []}
            elif words[0].lower() == ".ends":
                inside = None
            elif inside is not None:
                nodes = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                inside["elements"].append((words[0], nodes[:-1], nodes[-1], values))
    return parts


def flatten(parts, name, prefix="", nets=None, given=None):
    part = parts[name]
    nets = nets or {port: port for port in part["ports"]}
    scope = {key: number(value, {}) for key, value in part["defaults"].items()}
    scope.update(given or {})
    devices = []
    for element, nodes, model, values in part["elements"]:
        flat = [nets.get(node, prefix + node) for node in nodes]
        if model in parts:
            inner = {key: number(value, scope) for key, value in values.items()}
            devices += flatten(parts, model, prefix + element + "_", dict(zip(parts[model]["ports"], flat)), inner)
        elif model == "cparasitic":
            raise SystemExit(f"{name}: {element} is a wire estimate, which can't be drawn")
        else:
            sizes = {key: number(value, scope) for key, value in values.items()}
            devices.append({"name": prefix + element, "nets": flat, "model": model, "sizes": sizes})
    return devices


# KIT PCELLS

class Kit:
    def __init__(self, folder):
        self.folder, self.wanted, self.cells = folder, {}, {}

    def ask(self, name, **params):
        key = name + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items())).replace(".", "p")
        self.wanted[key] = (name, {k: str(v) for k, v in params.items()})
        return key

    def make(self):
        requests, out = self.folder / "pcells.json", self.folder / "pcells.gds"
        requests.write_text(json.dumps([[key, *value] for key, value in self.wanted.items()]))
        environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/pcells.py"), "-rd", f"requests={requests}", "-rd", f"out={out}"],
                       env=environment, check=True, capture_output=True)
        self.cells = {cell.name: cell for cell in gdstk.read_gds(str(out)).cells}
        missing = set(self.wanted) - set(self.cells)
        if missing:
            raise SystemExit(f"KLayout made no {', '.join(sorted(missing))}")


# DRAWING

class Block:
    def __init__(self, name, kit):
        self.cell = gdstk.Cell(name)
        self.kit = kit
        self.pins = []          # (net, layer, x, y): strap ends that reach the channel; layer 2 from below, 4 from above
        self.top = 0.0          # highest shape of the device row
        self.sizes = {}

    def place(self, key, x, y):
        if key not in self.kit.cells:
            return
        self.cell.add(gdstk.Reference(self.kit.cells[key], (snap(x), snap(y)), ))

    def via1(self, x, y):
        square(self.cell, VIA[1], x, y, VIA_SIZE)
        box(self.cell, METAL[1], x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        box(self.cell, METAL[2], x - 0.1, y - 0.145, x + 0.1, y + 0.145)

    def strap(self, net, x, y):
        """A Metal2 strap from a via1 at (x, y) up to the channel."""
        self.via1(x, y)
        self.pins.append((net, 2, snap(x), snap(y)))

    def tap(self, net, x, y, well):
        """A substrate or well tie: active, contacts and Metal1, 0.78 um square."""
        box(self.cell, ACTIV, x, y, x + 0.78, y + 0.78)
        if not well:
            box(self.cell, PSD, x - 0.03, y - 0.03, x + 0.81, y + 0.81)
        for dx in (0.14, 0.48):
            for dy in (0.14, 0.48):
                box(self.cell, CONT, x + dx, y + dy, x + dx + 0.16, y + dy + 0.16)
        box(self.cell, METAL[1], x + 0.09, y + 0.09, x + 0.69, y + 0.69)
        self.strap(net, x + 0.39, y + 0.39)

    def mos(self, device, x, y=0.0):
        """A transistor with its tie on the left. Returns the right edge of the slot."""
        sizes, (drain, gate, source, body) = device["sizes"], device["nets"]
        pmos = "pmos" in device["model"]
        fingers = max(1, round(sizes.get("ng", 1)))
        length, finger = sizes["l"] * 1e6, snap(sizes["w"] * 1e6 / max(1, round(sizes.get("ng", 1))))
        key = self.kit.ask("pmos" if pmos else "nmos", w=f"{snap(finger * fingers):g}u", l=f"{length:g}u", ng=fingers)
        pitch = length + 0.38
        self.tap(body, x, y, pmos)
        gate_x = x + 0.78 + 0.6
        left = gate_x + 0.7
        self.place(key, left, y)
        stripes = [left + 0.15 + n * pitch for n in range(fingers + 1)]
        polys = [left + 0.34 + length / 2 + n * pitch for n in range(fingers)]
        right = stripes[-1] + 0.08

        # GATE BAR
        bar = y + finger + 0.22
        box(self.cell, GATPOLY, polys[0] - 0.15, bar, polys[-1] + 0.15, bar + 0.32)
        for center in polys:
            box(self.cell, GATPOLY, center - length / 2, y + finger, center + length / 2, bar)
            square(self.cell, CONT, center, bar + 0.16, 0.16)
        box(self.cell, METAL[1], gate_x - 0.145, bar + 0.03, polys[-1] + 0.13, bar + 0.29)
        self.strap(gate, gate_x, bar + 0.16)

        # SOURCE COMB, BELOW
        source_x = right + 0.6
        for stripe in stripes[0::2]:
            box(self.cell, METAL[1], stripe - 0.08, y - 0.55, stripe + 0.08, y)
        box(self.cell, METAL[1], stripes[0] - 0.08, y - 0.55, source_x + 0.145, y - 0.29)
        self.strap(source, source_x, y - 0.42)

        # DRAIN COMB, ABOVE ON METAL2
        drains = stripes[1::2]
        top = y + finger + 0.75
        for stripe in drains:
            self.via1(stripe, y + finger - 0.145)
            box(self.cell, METAL[2], stripe - 0.1, y + finger - 0.29, stripe + 0.1, top + 0.1)
        box(self.cell, METAL[2], drains[0] - 0.1, top - 0.1, drains[-1] + 0.1, top + 0.1)
        middle = drains[len(drains) // 2]
        self.pins.append((drain, 2, snap(middle), snap(top)))

        # The well is drawn over the gate bar. On the follower's input device the well is the output,
        # which moves with the gate, and the bar's stray then takes no charge from the gate node.
        if pmos:
            box(self.cell, NWELL, x - 0.31, y - 0.31, right + 0.31, bar + 0.32 + 0.31)
        self.top = max(self.top, top + 0.2, bar + 0.32)
        return source_x + 0.2 + (WELL_GAP if pmos else SLOT_GAP)

    def isolated(self, device, box_device, x):
        """An nMOS in the kit's isolated p-well, whose size the schematic gives. Returns the slot's right edge and the size."""
        fingers = max(1, round(device["sizes"].get("ng", 1)))
        finger = device["sizes"]["w"] * 1e6 / fingers
        pitch = device["sizes"]["l"] * 1e6 + 0.38
        span = 0.78 + 0.6 + 0.7 + fingers * pitch + 0.38
        length, width = (snap(box_device["sizes"][key] * 1e6) for key in "lw")
        if length < span + 2.1 + 2 * ISOLATED_MARGIN or width < finger + 0.53 + 2.1 + 2 * ISOLATED_MARGIN:
            raise SystemExit(f"{box_device['name']} is too small for {device['name']}")
        key = self.kit.ask("isolbox", w=f"{width:g}u", l=f"{length:g}u", cont_ring="t")
        # The kit's rule nmosi.b keeps every active 1.24 um inside the buried layer, which lies 0.65 um
        # outside the box's interior.
        origin_x, origin_y = x + 1.05, -ISOLATED_MARGIN
        self.place(key, origin_x, origin_y)
        nwell = box_device["nets"][1]
        self.strap(nwell, origin_x - 0.54, origin_y + 1.0)
        end = self.mos(device, origin_x + ISOLATED_MARGIN, 0.0)
        return max(end, origin_x + length - 1.05 + WELL_GAP + 0.31), (length, width)

    def resistor(self, device, x):
        sizes, (plus, minus, _) = device["sizes"], device["nets"]
        width, length = sizes["w"] * 1e6, sizes["l"] * 1e6
        key = self.kit.ask("rppd", w=f"{width:g}u", l=f"{length:g}u", b=0)
        self.place(key, x + 0.2, 0.0)
        center = x + 0.2 + width / 2
        self.strap(plus, center, length + 0.28 - 0.0)
        box(self.cell, METAL[1], center - 0.23, -0.43, center + 1.0, -0.13)
        self.strap(minus, center + 0.85, -0.28)
        self.top = max(self.top, length + 0.6)
        return x + 0.2 + width + 1.5 + SLOT_GAP

    def capacitor(self, top, bottom, width, length, x, y):
        """A MIM unit. Its top plate comes out on a TopMetal1 tongue below the Metal5 plate."""
        key = self.kit.ask("cmim", w=f"{width:g}u", l=f"{length:g}u")
        self.place(key, x, y)
        # bottom plate: via4 in the plate's margin, left of the MIM
        bx, by = x - 0.3, y + 0.3
        square(self.cell, VIA[4], bx, by, VIA_SIZE)
        box(self.cell, METAL[4], bx - 0.1, by - 0.145, bx + 0.1, by + 0.145)
        self.pins.append((bottom, 4, snap(bx), snap(by)))
        # top plate: TopMetal1 tongue, TopVia1 onto a Metal5 island, via4 down
        tx = x + width - 0.15 - 0.82
        tongue = y - 0.6 - 1.0 - 1.64
        box(self.cell, METAL[6], tx - 0.82, tongue, tx + 0.82, y + 2.0)
        ty = tongue + 0.82
        square(self.cell, VIA[5], tx, ty, 0.42)
        box(self.cell, METAL[5], tx - 0.31, ty - 0.31, tx + 0.31, ty + 0.31)
        square(self.cell, VIA[4], tx, ty, VIA_SIZE)
        box(self.cell, METAL[4], tx - 0.1, ty - 0.145, tx + 0.1, ty + 0.145)
        self.pins.append((top, 4, snap(tx), snap(ty)))
        return x + width + 1.2 + CAP_GAP

    def channel(self, groups, labels, base, pins):
        """Metal3 tracks from base up, with straps to the given pins from below (Metal2) and from
        above (Metal4). Within a packed group, nets whose spans do not overlap share a row; a group
        that is not packed gives each net its own row, in the order given. Returns the rows used."""
        pinned = {net for net, *_ in pins}
        listed = [net for _, nets in groups for net in nets]
        groups = [*groups, (True, sorted(pinned - set(listed)))]
        rows, taken, first = {}, [], 0
        for packed, nets in groups:
            for net in (net for net in nets if net in pinned and net not in rows):
                ends = [pin for pin in pins if pin[0] == net]
                low, high = min(pin[2] for pin in ends), max(pin[2] for pin in ends)
                if high - low < MIN_TRACK:
                    low, high = (low + high - MIN_TRACK) / 2, (low + high + MIN_TRACK) / 2
                row = first
                while any(other == row and (not packed or (low - TRACK_GAP < right and left < high + TRACK_GAP))
                          for other, left, right in taken):
                    row += 1
                taken.append((row, low, high))
                rows[net] = (base + row * TRACK_PITCH, low, high)
            first = 1 + max((row for row, *_ in taken), default=-1)
        for net, (track, low, high) in rows.items():
            ends = [pin for pin in pins if pin[0] == net]
            box(self.cell, METAL[3], low - 0.15, track - TRACK / 2, high + 0.15, track + TRACK / 2)
            for _, layer, x, y in ends:
                bottom, top = min(y, track) - 0.145, max(y, track) + 0.145
                if layer == 2:
                    box(self.cell, METAL[2], x - 0.1, bottom, x + 0.1, top)
                    square(self.cell, VIA[2], x, track, VIA_SIZE)
                else:
                    box(self.cell, METAL[4], x - 0.1, bottom, x + 0.1, top)
                    square(self.cell, VIA[3], x, track, VIA_SIZE)
            if net in labels:
                self.cell.add(gdstk.Label(net, ((low + high) / 2, track), layer=LABEL[3][0], texttype=LABEL[3][1]))
        return first


FOLLOWER_ORDER = ["xrc", "xrp", "xm5", "xm6", "xm7", "xm4", "xiso", "xm3", "xm1"]

# Capacitors drawn in more than one unit, and the order of each capacitor row, which is common
# centroid about Cu. A dummy has both plates on vss. The branch capacitors are two half units in
# the schematic, each with its own switches, and those switches are placed beneath their unit.
UNITS = {"xcu": 2}
ROWS = {
    "first_integrator": ["dummy", "xc1l", "xc2al", "xc2bl", "xcu", "xcu", "xc2br", "xc2ar", "xc1r", "dummy", "xc"],
    "second_integrator": ["dummy", "xc3l", "xc1l", "xc2l", "xcu", "xcu", "xc2r", "xc1r", "xc3r", "dummy", "xc"],
    "follower": [],
}

# The lowest tracks of the main channel, one each: the nets that follow the state in the transfer
# phase, which keep the island away from the quiet lines above them. The plate nodes have the upper
# channel to themselves.
TRACKS = {
    "first_integrator": ["x", "y", "out", "tap", "gate"],
    "second_integrator": ["x", "y", "out", "drain", "gate"],
    "follower": ["gate"],
}


def draw(name, parts, kit, plan=None):
    """The block, drawn twice: the first pass finds the heights that place the upper bands of the
    second."""
    if plan is None:
        first = draw(name, parts, kit, plan={"main": 0, "upper": 0, "height": 0.0})
        return draw(name, parts, kit, plan=first.plan)
    devices = flatten(parts, name)
    block = Block(name, kit)
    capacitors = [device for device in devices if device["model"] == "cap_cmim"]
    others = [device for device in devices if device["model"] != "cap_cmim"]
    ports = parts[name]["ports"]
    inside = {}
    for device in others:
        if device["model"] == "isolbox":
            inside[device["name"]] = next(one for one in others if one["model"].endswith("nmos") and one["nets"][3] == device["nets"][0])

    # LOCAL SWITCHES
    # A plate node belongs to one capacitor unit, and the switches on it are drawn beneath it.
    touches = {}
    for device in capacitors:
        for net in device["nets"]:
            touches.setdefault(net, []).append(device["name"])
    plates = {net: owners[0] for net, owners in touches.items()
              if len(owners) == 1 and owners[0] in ROWS[name] and net not in ports and net != "vss"}
    local = {}
    for device in others:
        owner = next((plates[net] for net in device["nets"] if net in plates), None)
        if owner:
            local.setdefault(owner, []).append(device)

    # DEVICE ROW
    # Each follower is drawn in the order below, so that its input device ends up beside the gate
    # switches and the gate node, whose capacitance to ground is leak, stays short. The main
    # follower comes last of the followers for the same reason.
    def group(device):
        prefix = device["name"].split("_")[0] if "_" in device["name"] else ""
        return prefix if prefix.startswith("x") else ""

    def rank(device):
        prefix, own = group(device), device["name"].split("_")[-1]
        if name == "follower" or prefix:
            return (0, prefix == "xfol", prefix, FOLLOWER_ORDER.index(own) if own in FOLLOWER_ORDER else len(FOLLOWER_ORDER))
        return (1,)

    def put(device, x, y=0.0):
        if device["model"] == "isolbox":
            x, size = block.isolated(inside[device["name"]], device, x)
            block.sizes[device["name"]] = size
            return x
        if device["model"] == "rppd":
            return block.resistor(device, x)
        return block.mos(device, x, y)

    placed_locally = [device for group_devices in local.values() for device in group_devices]
    shared = sorted((device for device in others if device not in placed_locally and device not in inside.values()), key=rank)
    starts = {}
    x = 0.0
    for device in shared:
        starts.setdefault(group(device), x)
        x = put(device, x)
    device_x = x

    # SWITCH ROW AND CAPACITOR ROW
    # The switches of the branch units stand in a second row above the main channel, each group
    # beneath its unit, and a short upper channel joins them to the plates. A plate node then has
    # no strap through the main channel, whose wiring would be its stray to ground.
    # A follower's own capacitors sit above its devices, then come the array and C.
    low_top = block.top
    main_base = low_top + 1.5
    switch_row = main_base + plan["main"] * TRACK_PITCH + 1.2
    upper_base = switch_row + plan["height"] + 1.5
    y = upper_base + (plan["upper"] + 1) * TRACK_PITCH + 1.0 + 3.3
    x = 0.0
    own = sorted((one for one in capacitors if name == "follower" or group(one)), key=lambda one: (starts.get(group(one), 0), one["name"]))
    for device in own:
        side, _ = units_of(device)
        x = block.capacitor(device["nets"][0], device["nets"][1], side, side, max(x, starts.get(group(device), 0)), y)
    named = {device["name"]: device for device in capacitors if device not in own}
    block.top = switch_row
    for key in ROWS[name]:
        if key == "dummy":
            side = units_of(named[ROWS[name][1]])[0]
            x = block.capacitor("vss", "vss", side, side, x, y)
            continue
        device = named[key]
        side, count = units_of(device)
        if key in local:
            x = device_x = max(x, device_x)
            for switch in local[key]:
                device_x = put(switch, device_x, switch_row)
        x = block.capacitor(device["nets"][0], device["nets"][1], side, side, x, y)
    height = block.top - switch_row

    # CHANNELS
    for port in ports:
        if port not in {net for net, *_ in block.pins}:
            block.pins.append((port, 2, snap(-2.0 - 0.6 * ports.index(port)), snap(low_top)))
    block.plan = {
        "main": block.channel([(False, TRACKS[name]), (True, ports)], ports, main_base,
                              [pin for pin in block.pins if pin[0] not in plates]),
        "upper": block.channel([(True, sorted(plates))], (), upper_base, [pin for pin in block.pins if pin[0] in plates]),
        "height": height,
    }
    return block


def units_of(device):
    """(side of one unit in um, number of units)"""
    short = device["name"].split("_")[-1]
    count = UNITS.get(short, 1) if "_" not in device["name"] else 1
    area = device["sizes"]["w"] * device["sizes"]["l"] * 1e12 / count
    return math.ceil(math.sqrt(area) / GRID) * GRID, count


def build(kit, parts):
    return {name: draw(name, parts, kit) for name in ("follower", "first_integrator", "second_integrator")}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    parts = read_subcircuits([ROOT / "spice/follower.sp", ROOT / "spice/first_integrator.sp", ROOT / "spice/second_integrator.sp"])
    kit = Kit(out)
    build(kit, parts)   # asks for every PCell
    kit.make()
    for name, block in build(kit, parts).items():
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(block.cell, *block.cell.dependencies(True))
        library.write_gds(str(out / f"{name}.gds"))
        for device, size in block.sizes.items():
            print(f"{name}: {device} drawn {size[0]:g} by {size[1]:g} um")


if __name__ == "__main__":
    main()
