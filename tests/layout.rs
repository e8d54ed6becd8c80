// Comparator layout

use std::path::Path;

use gds21::GdsElement;
use jolly_pair::comparator::{Comparator, Row};
use jolly_pair::layout::geometry::Rect;
use jolly_pair::layout::rules::{on_grid, Layer};
use jolly_pair::layout::{draw, slots, writers};

#[test]
fn matched_rows_are_abba_with_end_dummies() {
    let design = Comparator::hand_sized();
    for row in [Row::Pair, Row::Load] {
        let names: Vec<String> = slots(&design, row).iter().map(|slot| slot.name.clone()).collect();
        println!("{row:?} row: {names:?}");
        assert!(names.first().unwrap().starts_with("dummy_") && names.last().unwrap().starts_with("dummy_"));
        let inner: Vec<char> = names[1..names.len() - 1].iter().map(|name| name.chars().nth(1).unwrap()).collect();
        for quad in inner.chunks(4) {
            assert_eq!(quad[0], quad[3], "ABBA ends in {quad:?}");
            assert_eq!(quad[1], quad[2], "ABBA middle in {quad:?}");
            assert_ne!(quad[0], quad[1], "ABBA mixes both devices in {quad:?}");
        }
    }
}

#[test]
fn dummies_sit_on_their_rail() {
    let design = Comparator::hand_sized();
    for (row, rail) in [(Row::Pair, "vss"), (Row::Load, "vdd")] {
        for slot in slots(&design, row).iter().filter(|slot| slot.name.starts_with("dummy_")) {
            assert_eq!([slot.drain.as_str(), slot.gate.as_str(), slot.source.as_str()], [rail, rail, rail]);
        }
    }
}

#[test]
fn every_port_is_labelled_and_every_shape_on_grid() {
    let design = Comparator::hand_sized();
    let layout = draw(&design).unwrap();
    for port in &design.ports {
        let label = layout.drawing.labels.iter().find(|label| &label.text == port);
        let label = label.unwrap_or_else(|| panic!("port {port} has no label"));
        assert!(layout.drawing.rects.contains(&label.pin), "the pin of {port} is drawn metal");
    }
    for rect in &layout.drawing.rects {
        assert!([rect.x0, rect.y0, rect.x1, rect.y1].iter().all(|value| on_grid(*value)), "{rect:?} off the grid");
        assert!(rect.x0 >= 0 && rect.y0 >= 0 && rect.x1 <= layout.width && rect.y1 <= layout.height);
    }
}

#[test]
fn one_thick_oxide_region_covers_every_device() {
    let layout = draw(&Comparator::hand_sized()).unwrap();
    let oxide: Vec<&Rect> = layout.drawing.rects.iter().filter(|rect| rect.layer == Layer::ThickGateOx).collect();
    assert_eq!(oxide.len(), 1, "one merged ThickGateOx region");
    for activ in layout.drawing.rects.iter().filter(|rect| rect.layer == Layer::Activ) {
        assert!(oxide[0].grown(Layer::Activ, -270).contains(activ), "TGO.a around {activ:?}");
    }
}

#[test]
fn internal_nets_are_named_on_metal1_and_are_no_pins() {
    let sized = Comparator::load(Path::new("design/comparator.toml")).unwrap();
    for (name, design) in [("hand", Comparator::hand_sized()), ("sized", sized)] {
        let layout = draw(&design).unwrap();
        let internal: Vec<String> = design.nets().into_iter().filter(|net| !design.ports.contains(net)).collect();
        for net in ["tm", "tail", "vcasc", "o1"] {
            assert!(internal.iter().any(|found| found == net), "{name}: {net} is an internal net");
        }

        // each label sits on drawn Metal1 at a Via1 landing
        let named: Vec<&str> = layout.net_labels.iter().map(|label| label.text.as_str()).collect();
        println!("{name}: internal nets labelled {named:?}");
        assert_eq!(named.len(), internal.len(), "{name}: one label a net");
        for net in &internal {
            let label = layout.net_labels.iter().find(|label| &label.text == net);
            let label = label.unwrap_or_else(|| panic!("{name}: net {net} has no label"));
            let point = Rect::new(Layer::Metal1, label.x, label.y, label.x, label.y);
            assert_eq!(label.pin.layer, Layer::Metal1, "{name}: {net} is named on Metal1");
            let drawn = layout.drawing.rects.contains(&label.pin);
            assert!(drawn && label.pin.contains(&point), "{name}: {net} sits on its drawn shape");
            let landing = layout.drawing.rects.iter().any(|rect| rect.layer == Layer::Via1 && rect.contains(&point));
            assert!(landing, "{name}: the label of {net} sits on a landing");
        }

        // Metal1 text for internal nets, Metal4 text for ports alone
        let library = writers::gds(&layout);
        let mut metal1 = Vec::new();
        let mut metal4 = Vec::new();
        for element in &library.structs[0].elems {
            if let GdsElement::GdsTextElem(text) = element {
                match (text.layer, text.texttype) {
                    (8, 25) => metal1.push(text.string.clone()),
                    (50, 25) => metal4.push(text.string.clone()),
                    other => panic!("{name}: text {} on unexpected layer {other:?}", text.string),
                }
            }
        }
        metal1.sort();
        metal4.sort();
        let mut ports = design.ports.clone();
        ports.sort();
        let mut expected = internal.clone();
        expected.sort();
        assert_eq!(metal1, expected, "{name}: Metal1 text names the internal nets");
        assert_eq!(metal4, ports, "{name}: Metal4 text names the ports");

        // LEF pins are the ports alone
        let lef = writers::lef(&layout);
        let mut pins: Vec<String> = lef.macros[0].pins.iter().map(|pin| pin.name.clone()).collect();
        pins.sort();
        assert_eq!(pins, ports, "{name}: no internal net becomes a LEF pin");
    }
}
