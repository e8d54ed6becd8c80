#!/usr/bin/env python3
# Guard ring check

import sys

import klayout.db as db

from layout_input import (
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, VIA1, VIA2, VIA3, VIA4,
    InputError, region, run, say, um, where,
)

TOOL = "guard_ring"
MISSING = "guard ring missing around"
OPEN = "guard ring open around"
UNCONTACTED = "guard ring not contacted around"
PAIR_INPUTS = ("inp", "inn")
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
# Labels count on the drawing, pin and text datatypes of every metal.
LABEL_DATATYPES = (0, 2, 25)


def trace_nets(layout, cell):
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(layer, name):
        index = layout.find_layer(layer[0], layer[1])
        return extractor.make_layer(index, name) if index is not None else extractor.make_layer(name)

    # Split Activ at the gates, so source and drain pieces become nets of their own.
    activ = make(ACTIV, "activ")
    poly = make(GATPOLY, "poly")
    cont = make(CONT, "cont")
    diffusion = activ - poly
    extractor.register(diffusion, "diffusion")
    metals = [make(layer, f"metal{number}") for number, layer in enumerate(METALS, 1)]
    vias = [make(layer, f"via{number}") for number, layer in enumerate(VIAS, 1)]

    # connect the stack
    for layer in [diffusion, poly, cont] + metals + vias:
        extractor.connect(layer)
    extractor.connect(diffusion, cont)
    extractor.connect(poly, cont)
    extractor.connect(cont, metals[0])
    for number, via in enumerate(vias):
        extractor.connect(metals[number], via)
        extractor.connect(via, metals[number + 1])

    # attach the labels
    for number, layer in enumerate(METALS):
        for datatype in LABEL_DATATYPES:
            index = layout.find_layer(layer[0], datatype)
            if index is not None:
                texts = extractor.make_text_layer(index, f"label{layer[0]}_{datatype}")
                extractor.connect(metals[number], texts)

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(cell.name)
    nets = list(circuit.each_net()) if circuit is not None else []
    return extractor, nets, poly, diffusion


def find_devices(layout, cell):
    activ = region(layout, cell, ACTIV)
    poly = region(layout, cell, GATPOLY)
    nwell = region(layout, cell, NWELL)
    nmos_gates = (poly & activ) - nwell
    pmos_gates = poly & activ & nwell
    say(TOOL, f"found {nmos_gates.count()} NMOS and {pmos_gates.count()} PMOS gate fingers")

    # find the pair gates through the input labels
    extractor, nets, poly_layer, diffusion_layer = trace_nets(layout, cell)
    pair_gates = {}
    for name in PAIR_INPUTS:
        net = next((each for each in nets if each.name == name), None)
        if net is None:
            raise InputError(f"no label {name} in cell {cell.name}, so the input pair cannot be traced")
        gates = nmos_gates.interacting(extractor.shapes_of_net(net, poly_layer, True))
        if gates.is_empty():
            raise InputError(f"net {name} reaches no NMOS gate")
        pair_gates[name] = gates
        say(TOOL, f"net {name} drives {gates.count()} NMOS gate fingers")

    # tell the shared source from the drains
    touched = {name: [] for name in PAIR_INPUTS}
    for net in nets:
        pieces = extractor.shapes_of_net(net, diffusion_layer, True)
        for name in PAIR_INPUTS:
            if not pieces.interacting(pair_gates[name]).is_empty():
                touched[name].append(net)
    shared = [net for net in touched["inp"] if net in touched["inn"]]
    drains = [net for name in PAIR_INPUTS for net in touched[name] if net not in shared]
    say(TOOL, f"pair source on {len(shared)} net(s), drains on {len(drains)} net(s)")

    # take as load every PMOS whose diffusion sits on a pair drain
    load_gates = db.Region()
    for net in drains:
        pieces = extractor.shapes_of_net(net, diffusion_layer, True)
        load_gates += pmos_gates.interacting(pieces)
    if load_gates.is_empty():
        raise InputError("no PMOS sits on a pair drain, so the load cannot be traced")
    say(TOOL, f"load drives {load_gates.merged().count()} PMOS gate fingers on the pair drains")

    # group gate fingers into devices by their Activ
    devices = []
    for piece in activ.interacting(pair_gates["inp"] + pair_gates["inn"]).each():
        shape = db.Region(piece)
        nets = [name for name in PAIR_INPUTS if not shape.interacting(pair_gates[name]).is_empty()]
        devices.append({"role": "pair", "nets": nets, "shape": shape})
    for piece in activ.interacting(load_gates).each():
        devices.append({"role": "load", "nets": [], "shape": db.Region(piece)})

    # list the pair first, each group left to right
    def order(device):
        box = device["shape"].bbox()
        return device["role"] == "load", box.left, box.bottom

    devices.sort(key=order)
    return devices, activ


def find_rings(layout, cell):
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    cont = region(layout, cell, CONT)
    metal1 = region(layout, cell, METAL1)
    taps = {"p+": (activ & psd) - nwell, "n+": (activ - psd) & nwell}
    rings = []
    for kind, tap in taps.items():
        for polygon in tap.each():
            contacts = cont.inside(db.Region(polygon))
            holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
            rings.append({
                "kind": kind,
                "box": polygon.bbox(),
                "holes": db.Region(holes),
                "contacts": contacts.count(),
                "contacted": contacts.inside(metal1).count(),
            })
    return rings


def describe(layout, device):
    if device["role"] == "pair":
        label = f"pair device on {' and '.join(device['nets'])}"
    else:
        label = "load device"
    return f"{label} at {where(layout, device['shape'].bbox())}"


def check(layout, cell):
    devices, activ = find_devices(layout, cell)
    rings = find_rings(layout, cell)
    closed = [ring for ring in rings if not ring["holes"].is_empty()]
    say(TOOL, f"found {len(closed)} closed tap rings and {len(rings) - len(closed)} other tap shapes")

    # report every closed ring
    for number, ring in enumerate(closed, 1):
        inside = [device for device in devices if not device["shape"].inside(ring["holes"]).is_empty()]
        pair = sum(1 for device in inside if device["role"] == "pair")
        load = len(inside) - pair
        others = activ.inside(ring["holes"]).count() - len(inside)
        box = ring["box"]
        say(
            TOOL,
            f"{ring['kind']} ring {number}: {um(layout, box.width())} x {um(layout, box.height())} um"
            f" at {where(layout, box)}, {ring['contacts']} contacts ({ring['contacted']} under Metal1),"
            f" encloses {pair} pair and {load} load devices and {others} other Activ shapes",
        )

    # judge each device
    failures = []
    for device in devices:
        kind = "p+" if device["role"] == "pair" else "n+"
        shape = device["shape"]
        enclosing = [
            ring for ring in closed if ring["kind"] == kind and not shape.inside(ring["holes"]).is_empty()
        ]
        # One contact under Metal1 makes a ring contacted. Contact spacing along it (LU.d1) is left to the kit deck.
        if any(ring["contacted"] > 0 for ring in enclosing):
            continue
        if enclosing:
            failures.append(f"{UNCONTACTED} {describe(layout, device)}: its {kind} ring has no contact under Metal1")
            continue
        around = [
            ring for ring in rings
            if ring["kind"] == kind and ring["holes"].is_empty() and shape.bbox().inside(ring["box"])
        ]
        if around:
            failures.append(
                f"{OPEN} {describe(layout, device)}: the {kind} tap at {where(layout, around[0]['box'])} has a gap"
            )
        else:
            failures.append(f"{MISSING} {describe(layout, device)}: no closed {kind} tap ring encloses it")

    pair = sum(1 for device in devices if device["role"] == "pair")
    say(TOOL, f"checked {len(devices)} devices ({pair} pair, {len(devices) - pair} load)")
    for failure in failures:
        say(TOOL, failure)
    return not failures


if __name__ == "__main__":
    sys.exit(run(TOOL, check, sys.argv[1:]))
