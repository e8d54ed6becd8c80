// MOS drawer rules

use jolly_pair::comparator::Kind;
use jolly_pair::layout::geometry::{Drawing, Rect};
use jolly_pair::layout::mos::{check_shapes, draw_unit, MIN_FINGER_WIDTH};
use jolly_pair::layout::rules::*;

fn of(drawing: &Drawing, layer: Layer) -> Vec<Rect> {
    drawing.rects.iter().filter(|rect| rect.layer == layer).copied().collect()
}

fn enclosure(outer: &Rect, inner: &Rect) -> [i32; 4] {
    [inner.x0 - outer.x0, inner.y0 - outer.y0, outer.x1 - inner.x1, outer.y1 - inner.y1]
}

fn separation(a: &Rect, b: &Rect) -> i32 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1);
    dx.max(dy)
}

fn overlaps(a: &Rect, b: &Rect) -> bool {
    a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1
}

fn minimum_unit() -> Drawing {
    draw_unit(Kind::Nmos, MIN_FINGER_WIDTH, HV_GATE_LENGTH, 2).expect("the minimum unit draws").drawing
}

#[test]
fn minimum_unit_meets_widths_and_grid() {
    let drawing = minimum_unit();
    println!("minimum unit: {} shapes", drawing.rects.len());
    check_shapes(&drawing).unwrap();
    for gate in of(&drawing, Layer::GatPoly).iter().filter(|rect| rect.x1 - rect.x0 < rect.y1 - rect.y0) {
        assert_eq!(gate.x1 - gate.x0, HV_GATE_LENGTH, "Gat.a3 at the minimum");
    }
}

#[test]
fn minimum_unit_meets_enclosures_and_spaces() {
    let drawing = minimum_unit();
    let activ = of(&drawing, Layer::Activ)[0];
    let polys = of(&drawing, Layer::GatPoly);
    let fingers: Vec<Rect> = polys.iter().filter(|rect| rect.y1 > activ.y1).copied().collect();
    let contacts = of(&drawing, Layer::Cont);
    let (on_activ, on_poly): (Vec<Rect>, Vec<Rect>) = contacts.iter().partition(|cut| activ.contains(cut));
    assert_eq!(fingers.len(), 2);

    // check source and drain contacts
    let mut tightest_gate = i32::MAX;
    for cut in &on_activ {
        assert!(enclosure(&activ, cut).iter().all(|side| *side >= ACTIV_OVER_CONT), "Cnt.c at {cut:?}");
        for finger in &fingers {
            tightest_gate = tightest_gate.min(separation(cut, finger));
        }
    }
    assert_eq!(tightest_gate, CONT_TO_GATE, "Cnt.f at the minimum");

    // check gate contacts
    for cut in &on_poly {
        assert!(separation(cut, &activ) >= POLY_CONT_TO_ACTIV, "Cnt.e at {cut:?}");
        let bar = polys.iter().find(|poly| poly.contains(cut)).expect("a gate contact sits on poly");
        assert!(enclosure(bar, cut).iter().all(|side| *side >= POLY_OVER_CONT), "Cnt.d at {cut:?}");
    }

    // check gate ends and spaces
    for finger in &fingers {
        assert!(finger.y1 - activ.y1 >= POLY_ENDCAP, "Gat.c");
    }
    assert!(separation(&fingers[0], &fingers[1]) >= POLY_SPACE, "Gat.b");
    let bar = polys.iter().find(|poly| poly.y1 <= activ.y0).unwrap();
    assert!(separation(bar, &activ) >= POLY_TO_ACTIV, "Gat.d");
}

#[test]
fn minimum_unit_meets_metal_rules() {
    let drawing = minimum_unit();
    let metal = of(&drawing, Layer::Metal1);
    for cut in of(&drawing, Layer::Cont) {
        let cover = metal.iter().find(|piece| piece.contains(&cut)).expect("every contact is covered by Metal1");
        let sides = enclosure(cover, &cut);
        assert!(sides[1].min(sides[3]) >= METAL1_OVER_CONT_END || sides[0].min(sides[2]) >= METAL1_OVER_CONT_END, "M1.c1");
    }
    for via in of(&drawing, Layer::Via1) {
        let cover = metal.iter().find(|piece| piece.contains(&via)).expect("every Via1 sits on Metal1");
        let sides = enclosure(cover, &via);
        assert!(sides.iter().all(|side| *side >= METAL1_OVER_VIA), "V1.c");
        assert!(sides[1].min(sides[3]) >= METAL_OVER_VIA_END || sides[0].min(sides[2]) >= METAL_OVER_VIA_END, "V1.c1");
    }
    for (index, first) in metal.iter().enumerate() {
        let area = (first.x1 - first.x0) as i64 * (first.y1 - first.y0) as i64;
        assert!(area >= 90_000, "M1.d: {first:?} is {area} nm2");
        for second in &metal[index + 1..] {
            assert!(overlaps(first, second) || separation(first, second) >= METAL1_SPACE, "M1.b");
        }
    }
}

#[test]
fn one_step_under_a_minimum_is_refused() {
    println!("gate length one grid step short");
    assert!(draw_unit(Kind::Nmos, MIN_FINGER_WIDTH, HV_GATE_LENGTH - GRID, 1).is_err());
    println!("finger width one grid step short");
    assert!(draw_unit(Kind::Pmos, MIN_FINGER_WIDTH - GRID, HV_GATE_LENGTH, 1).is_err());
    assert!(draw_unit(Kind::Nmos, MIN_FINGER_WIDTH, HV_GATE_LENGTH, 0).is_err());
    assert!(draw_unit(Kind::Nmos, MIN_FINGER_WIDTH + 2, HV_GATE_LENGTH, 1).is_err(), "off the grid");

    // shrink one shape of each kind
    for (layer, width) in [
        (Layer::Activ, ACTIV_WIDTH),
        (Layer::Cont, CONT_SIZE),
        (Layer::Metal1, METAL1_WIDTH),
        (Layer::Metal2, METAL_WIDTH),
        (Layer::Via1, VIA_SIZE),
    ] {
        let mut drawing = minimum_unit();
        drawing.push(Rect::new(layer, 0, 0, width, 1000));
        if layer.is_cut() {
            drawing.rects.pop();
            drawing.push(Rect::new(layer, 0, 0, width, width));
        }
        assert!(check_shapes(&drawing).is_ok(), "{layer:?} at {width} nm must pass");
        drawing.rects.pop();
        drawing.push(Rect::new(layer, 0, 0, width - GRID, if layer.is_cut() { width - GRID } else { 1000 }));
        assert!(check_shapes(&drawing).is_err(), "{layer:?} one step under must fail");
    }
}
