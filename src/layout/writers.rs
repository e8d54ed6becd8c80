// GDS and LEF writers

use std::path::Path;

use gds21::{GdsBoundary, GdsDateTime, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem};
use lef21::{
    LefDecimal, LefForeign, LefGeometry, LefLayerGeometries, LefLibrary, LefMacro, LefMacroClass, LefPin,
    LefPinDirection, LefPinUse, LefPoint, LefPort, LefShape,
};

use super::rules::{Layer, PIN_METAL4, TEXT_METAL4};
use super::Layout;
use crate::Error;

pub const TEXT_METAL1: (i16, i16) = (8, 25);

fn boundary(layer: (i16, i16), x0: i32, y0: i32, x1: i32, y1: i32) -> GdsElement {
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: GdsPoint::vec(&[(x0, y0), (x1, y0), (x1, y1), (x0, y1), (x0, y0)]),
        ..Default::default()
    })
}

pub fn gds(layout: &Layout) -> GdsLibrary {
    let mut cell = GdsStruct::new(layout.cell.clone());
    for rect in &layout.drawing.rects {
        cell.elems.push(boundary(rect.layer.gds(), rect.x0, rect.y0, rect.x1, rect.y1));
    }

    // label every port on its pin
    for label in &layout.drawing.labels {
        let pin = label.pin;
        cell.elems.push(boundary(PIN_METAL4, pin.x0, pin.y0, pin.x1, pin.y1));
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: TEXT_METAL4.0,
            texttype: TEXT_METAL4.1,
            xy: GdsPoint::new(label.x, label.y),
            ..Default::default()
        }));
    }

    // Name the internal nets with Metal1 text alone, which marks no pin.
    for label in &layout.net_labels {
        cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: TEXT_METAL1.0,
            texttype: TEXT_METAL1.1,
            xy: GdsPoint::new(label.x, label.y),
            ..Default::default()
        }));
    }

    // Fix every time stamp, so the same design always gives the same bytes.
    let mut library = GdsLibrary::new("jolly_pair");
    library.structs.push(cell);
    let epoch = GdsDateTime { year: 0, month: 1, day: 1, hour: 0, minute: 0, second: 0 };
    library.set_all_dates(epoch);
    library
}

pub fn save_gds(layout: &Layout, path: &Path) -> Result<(), Error> {
    gds(layout).save(path).map_err(|error| Error::file(path, format!("{error:?}")))
}

fn um(nm: i32) -> LefDecimal {
    LefDecimal::new(nm as i64, 3).normalize()
}

fn lef_rect(x0: i32, y0: i32, x1: i32, y1: i32) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(um(x0), um(y0)), LefPoint::new(um(x1), um(y1))))
}

pub fn lef(layout: &Layout) -> LefLibrary {
    let mut cell = LefMacro::new(layout.cell.clone());
    cell.class = Some(LefMacroClass::Block { tp: None });
    cell.foreign = Some(LefForeign { cell_name: layout.cell.clone(), pt: Some(LefPoint::new(um(0), um(0))), orient: None });
    cell.origin = Some(LefPoint::new(um(0), um(0)));
    cell.size = Some((um(layout.width), um(layout.height)));

    // one pin a port, on its spine
    for label in &layout.drawing.labels {
        let pin = label.pin;
        let (direction, use_) = match label.text.as_str() {
            "vdd" => (LefPinDirection::Inout, LefPinUse::Power),
            "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
            "out" => (LefPinDirection::Output { tristate: false }, LefPinUse::Analog),
            _ => (LefPinDirection::Input, LefPinUse::Analog),
        };
        cell.pins.push(LefPin {
            name: label.text.clone(),
            direction: Some(direction),
            use_: Some(use_),
            ports: vec![LefPort {
                class: None,
                layers: vec![LefLayerGeometries {
                    layer_name: "Metal4".into(),
                    geometries: vec![lef_rect(pin.x0, pin.y0, pin.x1, pin.y1)],
                    ..Default::default()
                }],
            }],
            ..Default::default()
        });
    }

    // cover all other metal as obstruction
    for layer in [Layer::Metal1, Layer::Metal2, Layer::Metal3, Layer::Metal4] {
        let name = layer.lef_name().expect("a routing layer has a LEF name");
        let geometries: Vec<LefGeometry> = layout
            .drawing
            .rects
            .iter()
            .filter(|rect| rect.layer == layer)
            .filter(|rect| !layout.drawing.labels.iter().any(|label| label.pin == **rect))
            .map(|rect| lef_rect(rect.x0, rect.y0, rect.x1, rect.y1))
            .collect();
        if !geometries.is_empty() {
            cell.obs.push(LefLayerGeometries { layer_name: name.into(), geometries, ..Default::default() });
        }
    }

    let mut library = LefLibrary::new();
    library.version = Some(LefDecimal::new(58, 1));
    library.macros.push(cell);
    library
}

// Drop the semicolon that lef21 3.0.0-pre.2 writes after the macro's name, because LEF 5.8 readers such as
// OpenROAD refuse `MACRO name ;` and discard the file. Upstream Layout21 removed it in the pull request "LEF parser
// fixes and Lefrw utility", which no release carries yet, so this step goes once one does.
pub fn mend_macro_line(text: &str) -> Result<String, String> {
    let mut macros = 0;
    let mut mended = String::with_capacity(text.len());
    for line in text.split_inclusive('\n') {
        let body = line.trim_end_matches(['\n', '\r']);
        let words: Vec<&str> = body.split_whitespace().collect();
        if words.first() == Some(&"MACRO") {
            macros += 1;
            match words.as_slice() {
                ["MACRO", name] | ["MACRO", name, ";"] => {
                    let indent = &body[..body.len() - body.trim_start().len()];
                    mended.push_str(&format!("{indent}MACRO {name}\n"));
                    continue;
                }
                _ => return Err(format!("cannot read the LEF line '{body}' as MACRO and a name")),
            }
        }
        mended.push_str(line);
    }
    if macros == 0 {
        return Err("the LEF text has no MACRO line, so there is no macro statement to mend".into());
    }
    Ok(mended)
}

pub fn lef_text(layout: &Layout) -> Result<String, String> {
    let text = lef(layout).to_string().map_err(|error| format!("{error:?}"))?;
    mend_macro_line(&text)
}

pub fn save_lef(layout: &Layout, path: &Path, source: &str) -> Result<(), Error> {
    let text = lef_text(layout).map_err(|error| Error::file(path, error))?;
    let notice = format!("# Generated by `jolly-pair views` from {source}; edit the design value, not this file.\n");
    std::fs::write(path, notice + &text).map_err(|error| Error::file(path, error))
}
