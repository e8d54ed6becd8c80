// Comparator layout

pub mod geometry;
pub mod mos;
pub mod rules;
pub mod writers;

use std::collections::BTreeMap;

use crate::comparator::{Comparator, Kind, Row};
use crate::Error;
use geometry::{Drawing, Label, Rect};
use mos::{draw_unit, MosDrawing, Terminal};
use rules::*;

pub const ROW_ORDER: [Row; 4] = [Row::Nbias, Row::Pair, Row::Load, Row::Pbias];

// Short Metal2 to Metal4 pieces are stretched to this run, so each meets Mn.d (0.144 um2) at its width.
pub const MIN_METAL2_RUN: i32 = 650;

#[derive(Debug, Clone)]
pub struct Slot {
    pub name: String,
    pub unit: String,
    pub drain: String,
    pub gate: String,
    pub source: String,
}

#[derive(Debug, Clone)]
struct Stub {
    net: String,
    x: i32,
    y: i32,
    up: bool,
}

struct Channel {
    base: i32,
    nets: Vec<String>,
    stubs: Vec<Stub>,
}

#[derive(Debug, Clone)]
pub struct Layout {
    pub cell: String,
    pub drawing: Drawing,
    pub width: i32,
    pub height: i32,
    pub rows: Vec<(Row, Vec<Slot>)>,
    // Metal1 names of the internal nets, which are neither ports nor LEF pins
    pub net_labels: Vec<Label>,
}

// Interleave the two groups of a matched row as ABBA and put a dummy at each end.
pub fn slots(design: &Comparator, row: Row) -> Vec<Slot> {
    let members: Vec<_> = design.groups.iter().filter(|group| group.row == row).collect();
    let slot = |group: &crate::comparator::Group, index: u32| Slot {
        name: format!("{}_{}", group.name, index),
        unit: group.unit.clone(),
        drain: group.drain.clone(),
        gate: group.gate.clone(),
        source: group.source.clone(),
    };
    if !row.matched() {
        return members.iter().flat_map(|group| (1..=group.count).map(move |index| slot(group, index))).collect();
    }

    let (first, second) = (members[0], members[1]);
    let dummy = |side: &str| {
        let rail = design.unit_of(first).kind.bulk().to_string();
        Slot {
            name: format!("dummy_{}_{side}", first.unit),
            unit: first.unit.clone(),
            drain: rail.clone(),
            gate: rail.clone(),
            source: rail,
        }
    };
    let mut placed = vec![dummy("left")];
    let (mut next_first, mut next_second) = (1, 1);
    for _ in 0..first.count / 2 {
        for take_first in [true, false, false, true] {
            if take_first {
                placed.push(slot(first, next_first));
                next_first += 1;
            } else {
                placed.push(slot(second, next_second));
                next_second += 1;
            }
        }
    }
    placed.push(dummy("right"));
    placed
}

pub fn annulus(layer: Layer, outer: Rect, inner: Rect) -> [Rect; 4] {
    [
        Rect::new(layer, outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(layer, outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(layer, outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(layer, inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

fn ring(drawing: &mut Drawing, inner: Rect, kind: Kind) -> (i32, i32) {
    let outer = inner.grown(Layer::Activ, RING_WIDTH);
    let sides = annulus(Layer::Activ, outer, inner);
    let metal_inset = (RING_WIDTH - CONT_SIZE - 2 * METAL1_OVER_CONT_END) / 2;
    let metal_outer = outer.grown(Layer::Metal1, -metal_inset);
    let metal_inner = inner.grown(Layer::Metal1, metal_inset);
    for side in sides {
        drawing.push(side);
        if kind == Kind::Nmos {
            drawing.push(side.grown(Layer::PSd, PSD_OVER_TAP + 70));
        }
    }
    for side in annulus(Layer::Metal1, metal_outer, metal_inner) {
        drawing.push(side);
    }

    // contact the ring all round
    let half = RING_WIDTH / 2;
    let (left, right) = (outer.x0 + half, outer.x1 - half);
    let (bottom, top) = (outer.y0 + half, outer.y1 - half);
    let steps = |from: i32, to: i32| {
        let count = ((to - from) / RING_CONT_PITCH).max(1);
        let step = ((to - from) / count) / GRID * GRID;
        (0..=count).map(move |index| if index == count { to } else { from + index * step })
    };
    for x in steps(left, right) {
        for y in [bottom, top] {
            drawing.push(Rect::centred(Layer::Cont, x, y, CONT_SIZE, CONT_SIZE));
        }
    }
    for y in steps(bottom, top).skip(1) {
        if y == top {
            continue;
        }
        for x in [left, right] {
            drawing.push(Rect::centred(Layer::Cont, x, y, CONT_SIZE, CONT_SIZE));
        }
    }

    // Land the ring tie on the top side, clear of the corner, where Via1 would need an end enclosure on two sides.
    let tie = left + RING_CONT_PITCH / 2;
    drawing.push(Rect::centred(Layer::Via1, tie, top, VIA_SIZE, VIA_SIZE));
    (tie, top)
}

struct RowDrawing {
    drawing: Drawing,
    stubs: Vec<Stub>,
    bottom: i32,
    top: i32,
}

fn draw_row(design: &Comparator, row: Row, slots: &[Slot], units: &BTreeMap<String, MosDrawing>) -> RowDrawing {
    let mut drawing = Drawing::default();
    let mut stubs = Vec::new();
    let kind = match row {
        Row::Pair | Row::Nbias => Kind::Nmos,
        Row::Load | Row::Pbias => Kind::Pmos,
    };

    // place units left to right
    let ring_inner_left = RING_WIDTH;
    let mut cursor = ring_inner_left + RING_CLEARANCE;
    let mut devices = Drawing::default();
    for slot in slots {
        let unit = &units[&slot.unit];
        devices.extend(&unit.drawing, cursor, 0);
        for landing in &unit.landings {
            let (net, up) = match landing.terminal {
                Terminal::Drain => (&slot.drain, true),
                Terminal::Source => (&slot.source, true),
                Terminal::Gate => (&slot.gate, false),
            };
            stubs.push(Stub { net: net.clone(), x: landing.x + cursor, y: landing.y, up });
        }
        cursor += unit.width + UNIT_GAP;
    }
    let device_box = devices.bounds(&[]).expect("a row holds at least one unit");
    if kind == Kind::Pmos {
        drawing.push(device_box.grown(Layer::PSd, PSD_OVER_DEVICE));
    }
    drawing.extend(&devices, 0, 0);

    // surround the row with its tap ring
    let inner = device_box.grown(Layer::Activ, RING_CLEARANCE);
    let (tie_x, tie_y) = ring(&mut drawing, inner, kind);
    stubs.push(Stub { net: kind.bulk().to_string(), x: tie_x, y: tie_y, up: true });
    let outer = inner.grown(Layer::Activ, RING_WIDTH);
    if kind == Kind::Pmos {
        drawing.push(outer.grown(Layer::NWell, NWELL_OVER_ACTIV));
    }
    let _ = design;
    let margin = if kind == Kind::Pmos { NWELL_OVER_ACTIV } else { 0 };
    RowDrawing { drawing, stubs, bottom: outer.y0 - margin, top: outer.y1 + margin }
}

fn nets_in(stubs: &[Stub], up: bool, order: &[String]) -> Vec<String> {
    order.iter().filter(|net| stubs.iter().any(|stub| stub.up == up && &stub.net == *net)).cloned().collect()
}

fn row_width(slots: &[Slot], units: &BTreeMap<String, MosDrawing>) -> i32 {
    slots.iter().map(|slot| units[&slot.unit].width + UNIT_GAP).sum()
}

// Fold a bias row that is wider than the widest matched row into several rows, each in its own ring.
pub fn fold_rows(design: &Comparator, units: &BTreeMap<String, MosDrawing>) -> Vec<(Row, Vec<Slot>)> {
    let limit = [Row::Pair, Row::Load]
        .iter()
        .map(|row| row_width(&slots(design, *row), units))
        .max()
        .unwrap_or(0);
    let mut rows = Vec::new();
    for row in ROW_ORDER {
        let all = slots(design, row);
        if all.is_empty() {
            continue;
        }
        if row.matched() || row_width(&all, units) <= limit {
            rows.push((row, all));
            continue;
        }
        let pieces = (row_width(&all, units) + limit - 1) / limit.max(1);
        let target = row_width(&all, units) / pieces;
        let mut current: Vec<Slot> = Vec::new();
        for slot in all {
            let width = units[&slot.unit].width + UNIT_GAP;
            if !current.is_empty() && row_width(&current, units) + width > target + width / 2 {
                rows.push((row, std::mem::take(&mut current)));
            }
            current.push(slot);
        }
        rows.push((row, current));
    }
    rows
}

pub fn draw(design: &Comparator) -> Result<Layout, Error> {
    // draw each unit once
    let mut units = BTreeMap::new();
    for (name, unit) in &design.units {
        let finger = um_to_nm(unit.w_um / unit.ng as f64);
        let drawn = draw_unit(unit.kind, finger, um_to_nm(unit.l_um), unit.ng)
            .map_err(|error| Error(format!("unit {name}: {error}")))?;
        units.insert(name.clone(), drawn);
    }

    let nets = design.nets();
    let via_reach = VIA_SIZE / 2 + METAL_OVER_VIA_END;

    // stack rows with a routing channel below and above each
    let mut drawing = Drawing::default();
    let mut channels: Vec<Channel> = Vec::new();
    let mut rows = Vec::new();
    let mut cursor = 0;
    for (row, row_slots) in fold_rows(design, &units) {
        let drawn = draw_row(design, row, &row_slots, &units);
        let below = nets_in(&drawn.stubs, false, &nets);
        let shift = cursor + below.len() as i32 * TRACK_PITCH + CHANNEL_GAP - drawn.bottom;
        let placed: Vec<Stub> = drawn.stubs.iter().map(|stub| Stub { y: stub.y + shift, ..stub.clone() }).collect();
        channels.push(Channel { base: cursor, nets: below, stubs: placed.iter().filter(|stub| !stub.up).cloned().collect() });
        drawing.extend(&drawn.drawing, 0, shift);
        cursor = drawn.top + shift + CHANNEL_GAP;
        let above = nets_in(&drawn.stubs, true, &nets);
        let height = above.len() as i32 * TRACK_PITCH;
        channels.push(Channel { base: cursor, nets: above, stubs: placed.into_iter().filter(|stub| stub.up).collect() });
        cursor += height + CHANNEL_GAP;
        rows.push((row, row_slots));
    }

    // Give a spine only to a port or a net that joins channels, near the middle of its stubs to keep it short.
    let mut wanted: Vec<(i32, String)> = Vec::new();
    for net in &nets {
        let reached = channels.iter().filter(|channel| channel.nets.contains(net)).count();
        if reached == 0 {
            return Err(Error(format!("net {net} reaches no routing channel")));
        }
        if reached > 1 || design.ports.contains(net) {
            let xs: Vec<i64> = channels.iter().flat_map(|channel| channel.stubs.iter()).filter(|stub| &stub.net == net).map(|stub| stub.x as i64).collect();
            let middle = (xs.iter().sum::<i64>() / xs.len() as i64) as i32;
            wanted.push((middle - middle.rem_euclid(GRID), net.clone()));
        }
    }
    wanted.sort();
    let mut spines: BTreeMap<String, i32> = BTreeMap::new();
    let mut last = i32::MIN / 2;
    for (x, net) in wanted {
        let x = x.max(last + SPINE_PITCH);
        spines.insert(net, x);
        last = x;
    }

    // draw stubs and tracks
    let mut reached: BTreeMap<String, (i32, i32)> = BTreeMap::new();
    for channel in &channels {
        for (index, net) in channel.nets.iter().enumerate() {
            let y = channel.base + index as i32 * TRACK_PITCH + TRACK_WIDTH / 2;
            let mut span = (i32::MAX, i32::MIN);
            for stub in channel.stubs.iter().filter(|stub| &stub.net == net) {
                let low = stub.y.min(y) - via_reach;
                let high = (stub.y.max(y) + via_reach).max(low + MIN_METAL2_RUN);
                drawing.push(Rect::new(Layer::Metal2, stub.x - STUB_WIDTH / 2, low, stub.x - STUB_WIDTH / 2 + STUB_WIDTH, high));
                drawing.push(Rect::centred(Layer::Via2, stub.x, y, VIA_SIZE, VIA_SIZE));
                span = (span.0.min(stub.x), span.1.max(stub.x));
            }
            if let Some(x) = spines.get(net) {
                drawing.push(Rect::centred(Layer::Via3, *x, y, VIA_SIZE, VIA_SIZE));
                span = (span.0.min(*x), span.1.max(*x));
                let ends = reached.entry(net.clone()).or_insert((y, y));
                *ends = (ends.0.min(y), ends.1.max(y));
            }
            let left = span.0 - via_reach;
            let right = (span.1 + via_reach).max(left + MIN_METAL2_RUN);
            drawing.push(Rect::new(Layer::Metal3, left, y - TRACK_WIDTH / 2, right, y - TRACK_WIDTH / 2 + TRACK_WIDTH));
        }
    }

    // draw the spines and pin the ports
    for (net, x) in &spines {
        let (low, high) = reached[net];
        let bottom = low - via_reach;
        let top = (high + via_reach).max(bottom + MIN_METAL2_RUN);
        let spine = Rect::new(Layer::Metal4, x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, top);
        drawing.push(spine);
        if design.ports.contains(net) {
            drawing.labels.push(Label { text: net.clone(), x: *x, y: (spine.y0 + spine.y1) / 2 / GRID * GRID, pin: spine });
        }
    }

    // Name every internal net on the Metal1 under one of its landings, so the extracted netlist keeps its name.
    let mut net_labels = Vec::new();
    for net in nets.iter().filter(|net| !design.ports.contains(net)) {
        let Some(stub) = channels.iter().flat_map(|channel| channel.stubs.iter()).find(|stub| &stub.net == net) else {
            return Err(Error(format!("net {net} has no landing to label")));
        };
        let point = Rect::new(Layer::Metal1, stub.x, stub.y, stub.x, stub.y);
        let under = |rect: &&Rect| rect.layer == Layer::Metal1 && rect.contains(&point);
        let Some(metal) = drawing.rects.iter().find(under) else {
            return Err(Error(format!("net {net} has no Metal1 under its landing at ({}, {})", stub.x, stub.y)));
        };
        net_labels.push(Label { text: net.clone(), x: stub.x, y: stub.y, pin: *metal });
    }

    // cover every hv device with one thick oxide region
    let everything = drawing.bounds(&[]).expect("the layout has shapes");
    let oxide = everything.grown(Layer::ThickGateOx, 500);
    drawing.push(oxide);

    // move the lower left corner to the origin
    let mut placed = Drawing::default();
    placed.extend(&drawing, -oxide.x0, -oxide.y0);
    let net_labels = net_labels
        .into_iter()
        .map(|label| {
            let pin = label.pin.moved(-oxide.x0, -oxide.y0);
            Label { x: label.x - oxide.x0, y: label.y - oxide.y0, pin, ..label }
        })
        .collect();
    Ok(Layout {
        cell: design.cell.clone(),
        drawing: placed,
        width: oxide.x1 - oxide.x0,
        height: oxide.y1 - oxide.y0,
        rows,
        net_labels,
    })
}
