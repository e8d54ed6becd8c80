// MOS unit drawer

use super::geometry::{Drawing, Rect};
use super::rules::*;
use crate::comparator::Kind;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Terminal {
    Drain,
    Gate,
    Source,
}

// A Via1 landing where the routing takes a terminal up (drain, source) or down (gate).
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Landing {
    pub terminal: Terminal,
    pub x: i32,
    pub y: i32,
}

#[derive(Debug, Clone)]
pub struct MosDrawing {
    pub drawing: Drawing,
    pub landings: Vec<Landing>,
    pub width: i32,
    pub finger_width: i32,
}

pub const SOURCE_DRAIN_END: i32 = CONT_TO_GATE + CONT_SIZE + ACTIV_OVER_CONT;
pub const SOURCE_DRAIN_INNER: i32 = 2 * CONT_TO_GATE + CONT_SIZE;
pub const GATE_BAR_GAP: i32 = 200;
pub const GATE_BAR_HEIGHT: i32 = CONT_SIZE + 2 * POLY_OVER_CONT;
pub const GATE_METAL_OVER_CONT: i32 = 60;
// Short Metal1 pieces are stretched to this run, so each meets M1.d (0.09 um2) at its width.
pub const MIN_METAL1_RUN: i32 = 400;
pub const MIN_FINGER_WIDTH: i32 = CONT_SIZE + 2 * ACTIV_OVER_CONT;

pub fn draw_unit(kind: Kind, finger_width: i32, length: i32, fingers: u32) -> Result<MosDrawing, String> {
    // refuse what the rules forbid
    if fingers == 0 {
        return Err("a MOS unit needs at least one finger".into());
    }
    if !on_grid(finger_width) || !on_grid(length) {
        return Err(format!("finger width {finger_width} nm and length {length} nm must lie on the 5 nm grid"));
    }
    if length < HV_GATE_LENGTH {
        return Err(format!("gate length {length} nm is under the hv minimum of {HV_GATE_LENGTH} nm (Gat.a3)"));
    }
    if finger_width < MIN_FINGER_WIDTH {
        return Err(format!(
            "finger width {finger_width} nm leaves no room for a contact (needs {MIN_FINGER_WIDTH} nm, Cnt.a and Cnt.c)"
        ));
    }
    let _ = kind;

    let mut drawing = Drawing::default();
    let mut landings = Vec::new();
    let count = fingers as i32;
    let pitch = length + SOURCE_DRAIN_INNER;
    let width = 2 * SOURCE_DRAIN_END + count * length + (count - 1) * SOURCE_DRAIN_INNER;

    // draw the active area
    drawing.push(Rect::new(Layer::Activ, 0, 0, width, finger_width));

    // draw gate fingers and the gate bar
    let bar_top = -GATE_BAR_GAP;
    let bar_bottom = bar_top - GATE_BAR_HEIGHT;
    for finger in 0..count {
        let x0 = SOURCE_DRAIN_END + finger * pitch;
        drawing.push(Rect::new(Layer::GatPoly, x0, bar_bottom, x0 + length, finger_width + POLY_ENDCAP));
    }
    let first = SOURCE_DRAIN_END;
    let last = SOURCE_DRAIN_END + (count - 1) * pitch + length;
    drawing.push(Rect::new(Layer::GatPoly, first, bar_bottom, last, bar_top));

    // contact the gate bar once a finger
    let bar_middle = (bar_top + bar_bottom) / 2;
    let mut gate_x = Vec::new();
    for finger in 0..count {
        let centre = SOURCE_DRAIN_END + finger * pitch + length / 2;
        let centre = centre - centre.rem_euclid(GRID);
        drawing.push(Rect::centred(Layer::Cont, centre, bar_middle, CONT_SIZE, CONT_SIZE));
        gate_x.push(centre);
    }
    let via_half = VIA_SIZE / 2 + METAL_OVER_VIA_END;
    let middle = {
        let centre = width / 2;
        centre - centre.rem_euclid(GRID)
    };
    let metal_left = (gate_x[0] - CONT_SIZE / 2 - GATE_METAL_OVER_CONT).min(middle - MIN_METAL1_RUN / 2);
    let metal_right = (gate_x[gate_x.len() - 1] + CONT_SIZE / 2 + GATE_METAL_OVER_CONT).max(middle + MIN_METAL1_RUN / 2);
    drawing.push(Rect::new(
        Layer::Metal1,
        metal_left,
        bar_middle - CONT_SIZE / 2 - GATE_METAL_OVER_CONT,
        metal_right,
        bar_middle + CONT_SIZE / 2 + GATE_METAL_OVER_CONT,
    ));
    drawing.push(Rect::centred(Layer::Via1, middle, bar_middle, VIA_SIZE, VIA_SIZE));
    landings.push(Landing { terminal: Terminal::Gate, x: middle, y: bar_middle });

    // contact each source and drain column
    let rows = (finger_width - 2 * ACTIV_OVER_CONT - CONT_SIZE) / CONT_PITCH + 1;
    let span = (rows - 1) * CONT_PITCH + CONT_SIZE;
    let first_y = {
        let offset = (finger_width - span) / 2;
        offset - offset.rem_euclid(GRID)
    };
    for column in 0..=count {
        let centre = SOURCE_DRAIN_END - CONT_TO_GATE - CONT_SIZE / 2 + column * pitch;
        for row in 0..rows {
            let y0 = first_y + row * CONT_PITCH;
            drawing.push(Rect::new(Layer::Cont, centre - CONT_SIZE / 2, y0, centre + CONT_SIZE / 2, y0 + CONT_SIZE));
        }
        let top_contact = first_y + (rows - 1) * CONT_PITCH + CONT_SIZE / 2;
        let strip_bottom = (first_y - METAL1_OVER_CONT_END).min(top_contact - via_half);
        let strip_top = (top_contact + CONT_SIZE / 2 + METAL1_OVER_CONT_END)
            .max(top_contact + via_half)
            .max(strip_bottom + MIN_METAL1_RUN);
        drawing.push(Rect::new(
            Layer::Metal1,
            centre - STRIP_WIDTH / 2,
            strip_bottom,
            centre - STRIP_WIDTH / 2 + STRIP_WIDTH,
            strip_top,
        ));
        drawing.push(Rect::centred(Layer::Via1, centre, top_contact, VIA_SIZE, VIA_SIZE));
        let terminal = if column % 2 == 0 { Terminal::Source } else { Terminal::Drain };
        landings.push(Landing { terminal, x: centre, y: top_contact });
    }

    Ok(MosDrawing { drawing, landings, width, finger_width })
}

// Every shape is on the grid, at least its layer's width, and a cut is exactly its size.
pub fn check_shapes(drawing: &Drawing) -> Result<(), String> {
    for rect in &drawing.rects {
        for value in [rect.x0, rect.y0, rect.x1, rect.y1] {
            if !on_grid(value) {
                return Err(format!("{:?} shape {:?} is off the 5 nm grid", rect.layer, rect));
            }
        }
        let minimum = rect.layer.min_width();
        if rect.width() < minimum {
            return Err(format!("{:?} shape {:?} is {} nm wide, under {} nm", rect.layer, rect, rect.width(), minimum));
        }
        if rect.layer.is_cut() && (rect.x1 - rect.x0 != minimum || rect.y1 - rect.y0 != minimum) {
            return Err(format!("{:?} cut {:?} is not {} nm square", rect.layer, rect, minimum));
        }
    }
    Ok(())
}
