// Comparator layout

use jolly_pair::comparator::{Comparator, Row};
use jolly_pair::layout::geometry::Rect;
use jolly_pair::layout::rules::{on_grid, Layer};
use jolly_pair::layout::{draw, slots};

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
