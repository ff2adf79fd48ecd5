from dataclasses import dataclass

from . import devices, floorplan
from .floorplan import (CAP_NETS, LEFT_PASSIVES, PORTS, RES_NETS, RIGHT_PASSIVES, SIGNAL_WIDTH,
                        STANDIN_PORTS, SUPPLY_WIDTH, TRACK_SPACING, WIDE_NETS)
from .geometry import Box, CellPlan, Instance, shorts
from .spiral import Spiral, draw

CHANNEL_GAP = 6.0
PASSIVE_GAP = 6.0
SPIRAL_GAP = 30.0
ROUTE_CLEARANCE = 4.0
STUB_UM = 20.0
TERMINAL_NETS = {net for pair in STANDIN_PORTS.values() for net in pair}


@dataclass
class Pin:
    net: str
    x: float
    y: float
    width: float
    layer: str


@dataclass
class Layout:
    top: CellPlan
    spirals: dict[str, Spiral]
    spiral_cells: dict[str, CellPlan]
    spiral_origins: dict[str, tuple[float, float]]
    guard_ring: Box
    well_ring: Box


def build(design: dict, cells: dict, view: str) -> Layout:
    """Plans the top cell. `view` is "drawn" (spirals drawn) or "standin" (spirals left out,
    their terminals labelled as ports)."""
    top = CellPlan(design["cell"])
    core = floorplan.core(cells["mos"], top)
    spirals = floorplan.spirals_from(design)
    pins = [Pin(e.net, e.x, e.y, e.width, "m4") for e in core.exits]

    # spirals in a row under the core
    spiral_top = core.guard_ring.y1 - SPIRAL_GAP
    half = {name: s.ring_half + s.width + 4.0 for name, s in spirals.items()}
    origins = {"Ls": (0.0, spiral_top - half["Ls"])}
    origins["Lg"] = (-half["Ls"] - SPIRAL_GAP - half["Lg"], spiral_top - half["Lg"])
    origins["Ld"] = (half["Ls"] + SPIRAL_GAP + half["Ld"], spiral_top - half["Ld"])
    spiral_cells = {}
    routes = {}
    for name, spiral in spirals.items():
        ox, oy = origins[name]
        if view != "standin":
            spiral_cells[name] = draw(spiral)
            top.instances.append(Instance(name, spiral.cell, ox, oy))
        for terminal, net in zip(("p1", "p2"), STANDIN_PORTS[name]):
            tx, ty = spiral.terminals[terminal]
            routes[(name, terminal)] = (net, ox + tx, oy + ty, spiral.width)

    # channel pins from the spirals
    for (name, terminal), (net, x, y, width) in routes.items():
        if net == "RFIN":
            continue
        pins.append(Pin(net, x, y - width / 2, width, "m5"))
    blocked = [(x - width / 2 - ROUTE_CLEARANCE, x + width / 2 + ROUTE_CLEARANCE)
               for (net, x, y, width) in routes.values()]
    blocked += [(e.x - e.width / 2 - ROUTE_CLEARANCE, e.x + e.width / 2 + ROUTE_CLEARANCE) for e in core.exits]

    # channel tracks, then the passives above them
    nets = sorted({p.net for p in pins} | {n for pair in CAP_NETS.values() for n in pair}
                  | {n for pair in RES_NETS.values() for n in pair} | {"RFOUT", "IBIAS", "VDD", "VSS"})
    channel_y = core.guard_ring.y2 + CHANNEL_GAP
    track_y = {}
    y = channel_y
    for net in nets:
        width = SUPPLY_WIDTH + 2.0 if net in WIDE_NETS else SIGNAL_WIDTH + 1.0
        track_y[net] = (y, y + width)
        y += width + TRACK_SPACING
    passive_y = y + PASSIVE_GAP

    pins += place_passives(cells, top, passive_y, core.guard_ring, blocked)

    # tracks and drops
    layout = Layout(top, spirals, spiral_cells, origins, core.guard_ring, core.well_ring)
    for net in nets:
        net_pins = [p for p in pins if p.net == net]
        y1, y2 = track_y[net]
        span_left = min((p.x - p.width / 2 for p in net_pins), default=0.0) - 2.0
        span_right = max((p.x + p.width / 2 for p in net_pins), default=0.0) + 2.0
        if net in PORTS:
            span_right = max(span_right, span_left + 30.0)
        track = top.add("m3", Box(span_left, y1, span_right, y2), net)
        for pin in net_pins:
            drop(top, pin, track)
        label = Box(span_right - 8.0, y1, span_right, y2)
        if net in PORTS:
            top.label(net, "m3", label, PORTS.index(net) + 1, use_of(net))
        elif net not in TERMINAL_NETS:
            top.label(net, "m3", label)

    # spiral routes up to their tracks, the input stub and the stand-in ports
    standin_index = len(PORTS) + 1
    for (name, terminal), (net, x, y, width) in routes.items():
        pad = Box.around(x, y, width)
        if net == "RFIN":
            stub = top.add("m5", Box(pad.x1, pad.y1, pad.x2, pad.y2 + STUB_UM), net)
            top.label("RFIN", "m5", stub, PORTS.index("RFIN") + 1)
            continue
        if view == "standin" and net not in PORTS:
            top.label(net, "m5", pad, standin_index)
            standin_index += 1
        else:
            top.label(net, "m5", pad)
    problems = shorts(top)
    if problems:
        raise ValueError("planned shapes of different nets are too close:\n" + "\n".join(problems[:20]))
    return layout


def use_of(net: str) -> str:
    return {"VDD": "power", "VSS": "ground"}.get(net, "signal")


def drop(plan: CellPlan, pin: Pin, track: Box) -> None:
    """Vertical wire from a pin across its track, with the vias down to metal3."""
    if pin.layer == "m5":
        plan.add("m5", Box(pin.x - pin.width / 2, min(pin.y, track.y1), pin.x + pin.width / 2,
                           max(pin.y, track.y2 + 0.3)), pin.net)
        plan.add("m4", Box(pin.x - pin.width / 2 + 0.1, track.y1, pin.x + pin.width / 2 - 0.1, track.y2), pin.net)
        via = Box(pin.x - pin.width / 2 + 0.3, track.y1 + 0.15, pin.x + pin.width / 2 - 0.3, track.y2 - 0.15)
        plan.add("via4", via, pin.net)
        plan.add("via3", via, pin.net)
        return
    width = max(pin.width, 0.8)
    plan.add("m4", Box(pin.x - width / 2, min(pin.y, track.y1), pin.x + width / 2, max(pin.y, track.y2)), pin.net)
    plan.add("via3", Box(pin.x - width / 2 + 0.1, track.y1 + 0.15, pin.x + width / 2 - 0.1, track.y2 - 0.15), pin.net)


def place_passives(cells: dict, top: CellPlan, y: float, core: Box,
                   blocked: list[tuple[float, float]]) -> list[Pin]:
    pins = []
    for names, direction, start in ((LEFT_PASSIVES, -1, core.x1), (RIGHT_PASSIVES, 1, core.x2)):
        cursor = start
        for name in names:
            if name in cells["cap"]:
                cap = cells["cap"][name]
                width = cap.bbox.width
                x = free_spot(cursor, width, direction, blocked)
                cx = x - cap.bbox.x1 if direction > 0 else x - cap.bbox.x2
                cy = y - cap.bbox.y1
                top.instances.append(Instance(name, cap.cell, cx, cy))
                top_net, bottom_net = CAP_NETS[name]
                for stub, net in ((cap.top_stub, top_net), (cap.bottom_stub, bottom_net)):
                    pins.append(Pin(net, cx + stub.center[0], cy + stub.y1, stub.width, "m4"))
                cursor = cx + (cap.bbox.x2 if direction > 0 else cap.bbox.x1)
            else:
                res = cells["res"][name]
                turned = devices.rotate90(res.bbox)
                x = free_spot(cursor, turned.width + 2.0, direction, blocked)
                cx = x - turned.x1 + 1.0 if direction > 0 else x - turned.x2 - 1.0
                cy = y + 2.0 - turned.y1
                top.instances.append(Instance(name, res.cell, cx, cy, "90"))
                for terminal, net in zip(res.terminals, RES_NETS[name]):
                    tx, ty = devices.rotate90(terminal).moved(cx, cy).center
                    top.stack(tx, ty, "m1", "m4", net)
                    pins.append(Pin(net, tx, ty, 0.6, "m4"))
                cursor = cx + (turned.x2 + 1.0 if direction > 0 else turned.x1 - 1.0)
            cursor += direction * PASSIVE_GAP
    return pins


def free_spot(cursor: float, width: float, direction: int, blocked: list[tuple[float, float]]) -> float:
    """Moves the near edge of a part of the given width until it clears every blocked interval."""
    x = cursor
    moved = True
    while moved:
        moved = False
        left, right = (x, x + width) if direction > 0 else (x - width, x)
        for low, high in blocked:
            if left < high and low < right:
                x = high if direction > 0 else low
                moved = True
    return x
