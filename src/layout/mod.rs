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
pub const SPINE_GAP: i32 = 1200;

// Short Metal2 pieces are stretched to this run, so each meets Mn.d (0.144 um2) at its width.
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

#[derive(Debug, Clone)]
pub struct Layout {
    pub cell: String,
    pub drawing: Drawing,
    pub width: i32,
    pub height: i32,
    pub rows: Vec<(Row, Vec<Slot>)>,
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
    let spine_x = |net: &str| {
        let index = nets.iter().position(|candidate| candidate == net).expect("every net is listed") as i32;
        -SPINE_GAP - index * SPINE_PITCH
    };

    // stack rows with a routing channel below and above each
    let mut drawing = Drawing::default();
    let mut tracks: Vec<(String, i32, i32)> = Vec::new();
    let mut rows = Vec::new();
    let mut cursor = 0;
    for row in ROW_ORDER {
        let row_slots = slots(design, row);
        if row_slots.is_empty() {
            continue;
        }
        let drawn = draw_row(design, row, &row_slots, &units);
        let mut channel = |cursor: &mut i32, up: bool, stubs: &[Stub], shift: i32, drawing: &mut Drawing| {
            for (index, net) in nets_in(stubs, up, &nets).iter().enumerate() {
                let y = *cursor + index as i32 * TRACK_PITCH + TRACK_WIDTH / 2;
                let mut reach = spine_x(net);
                for stub in stubs.iter().filter(|stub| stub.up == up && &stub.net == net) {
                    let from = stub.y + shift;
                    let low = from.min(y) - via_reach;
                    let high = (from.max(y) + via_reach).max(low + MIN_METAL2_RUN);
                    drawing.push(Rect::new(Layer::Metal2, stub.x - STUB_WIDTH / 2, low, stub.x - STUB_WIDTH / 2 + STUB_WIDTH, high));
                    drawing.push(Rect::centred(Layer::Via2, stub.x, y, VIA_SIZE, VIA_SIZE));
                    reach = reach.max(stub.x);
                }
                drawing.push(Rect::new(
                    Layer::Metal3,
                    spine_x(net) - via_reach,
                    y - TRACK_WIDTH / 2,
                    reach + via_reach,
                    y - TRACK_WIDTH / 2 + TRACK_WIDTH,
                ));
                drawing.push(Rect::centred(Layer::Via2, spine_x(net), y, VIA_SIZE, VIA_SIZE));
                tracks.push((net.clone(), y, reach));
            }
        };

        let below = nets_in(&drawn.stubs, false, &nets).len() as i32;
        let shift = cursor + below * TRACK_PITCH + CHANNEL_GAP - drawn.bottom;
        let mut bottom_cursor = cursor;
        channel(&mut bottom_cursor, false, &drawn.stubs, shift, &mut drawing);
        drawing.extend(&drawn.drawing, 0, shift);
        cursor = drawn.top + shift + CHANNEL_GAP;
        let above = nets_in(&drawn.stubs, true, &nets).len() as i32;
        let mut top_cursor = cursor;
        channel(&mut top_cursor, true, &drawn.stubs, shift, &mut drawing);
        cursor += above * TRACK_PITCH + CHANNEL_GAP;
        rows.push((row, row_slots));
    }

    // run a spine for every net and pin the ports
    for net in &nets {
        let ys: Vec<i32> = tracks.iter().filter(|(name, _, _)| name == net).map(|(_, y, _)| *y).collect();
        let (Some(low), Some(high)) = (ys.iter().min(), ys.iter().max()) else {
            return Err(Error(format!("net {net} reaches no routing channel")));
        };
        let x = spine_x(net);
        let bottom = low - via_reach;
        let top = (high + via_reach).max(bottom + MIN_METAL2_RUN);
        let spine = Rect::new(Layer::Metal2, x - SPINE_WIDTH / 2, bottom, x + SPINE_WIDTH / 2, top);
        drawing.push(spine);
        if design.ports.contains(net) {
            drawing.labels.push(Label { text: net.clone(), x, y: (spine.y0 + spine.y1) / 2 / GRID * GRID, pin: spine });
        }
    }

    // cover every hv device with one thick oxide region
    let everything = drawing.bounds(&[]).expect("the layout has shapes");
    let oxide = everything.grown(Layer::ThickGateOx, 500);
    drawing.push(oxide);

    // move the lower left corner to the origin
    let mut placed = Drawing::default();
    placed.extend(&drawing, -oxide.x0, -oxide.y0);
    Ok(Layout {
        cell: design.cell.clone(),
        drawing: placed,
        width: oxide.x1 - oxide.x0,
        height: oxide.y1 - oxide.y0,
        rows,
    })
}
