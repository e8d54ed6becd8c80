// Delay model, its calibration and the fault catches

use std::path::Path;

use jolly_pair::comparator::Comparator;
use jolly_pair::comparator::sizer::{self, faults_caught, halve_sink, CornerPrediction, DelayCalibration, Devices, Limits};

const LIMITS: &str = "signoff/comparator.limits.toml";

fn devices(limits: &Limits) -> Devices {
    let mut devices = Devices::load(Path::new("build/fit"), Path::new("fit/mismatch.csv"), &limits.corners).expect("make test fits the devices first");
    devices.calibration = Some(DelayCalibration::read(Path::new("fit/delay_calibration.csv")).unwrap());
    devices
}

#[test]
fn committed_calibration_is_read() {
    let calibration = DelayCalibration::read(Path::new("fit/delay_calibration.csv")).unwrap();
    println!("{calibration:?}");
    assert!(calibration.wiring_o1 > 1e-15 && calibration.wiring_o1 < 1e-12);
    assert_eq!(calibration.fall.len(), 2);
    assert_eq!(calibration.rise.len(), 2);
}

#[test]
fn missing_or_garbled_calibration_is_refused() {
    for name in [
        "tests/cases/delay_calibration_absent.csv",
        "tests/cases/delay_calibration_no_scale.csv",
        "tests/cases/delay_calibration_negative_scale.csv",
        "tests/cases/delay_calibration_one_edge.csv",
        "tests/cases/garbled_limits.toml",
    ] {
        let error = DelayCalibration::read(Path::new(name)).unwrap_err();
        println!("{name}: {error}");
        assert!(error.0.contains(name));
    }
}

#[test]
fn levels_lie_between_the_calibrated_common_modes_in_either_order() {
    let calibration = DelayCalibration::read(Path::new("tests/cases/delay_calibration_reversed.csv")).unwrap();
    let middle = DelayCalibration::levels(&calibration.fall, 1.2);
    println!("fall at 1.2 V: {middle:?}");
    assert!((middle.start - 0.007).abs() < 1e-12 && (middle.end - 0.35).abs() < 1e-12 && (middle.scale - 0.75).abs() < 1e-12);
    let below = DelayCalibration::levels(&calibration.rise, 0.5);
    let above = DelayCalibration::levels(&calibration.rise, 2.0);
    println!("rise at 0.5 V: {below:?}, at 2.0 V: {above:?}");
    assert_eq!((below.start, below.end, below.scale), (0.01, 0.09, 0.4));
    assert_eq!((above.start, above.end, above.scale), (0.02, 0.1, 0.5));
}

#[test]
fn delay_without_a_calibration_fails() {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    let mut devices = devices(&limits);
    devices.calibration = None;
    let design = Comparator::load(Path::new("design/comparator.toml")).unwrap();
    let corner = &limits.corners[0];
    let op = sizer::operating_point(&design, &devices, corner, 0.9, limits.delay_ibias, corner.vdd / 2.0).unwrap();
    let error = sizer::delay_parts(&design, &devices, corner, &op, 0.9, corner.cload).unwrap_err();
    println!("{error}");
    assert!(error.0.contains("no calibration"));
}

#[test]
fn sink_term_is_the_load_slewed_by_the_sink() {
    // Hand figure: 1 pF over half the supply at the sink current that the operating point gives.
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    let devices = devices(&limits);
    let design = Comparator::load(Path::new("design/comparator.toml")).unwrap();
    for corner in &limits.corners {
        let op = sizer::operating_point(&design, &devices, corner, 0.9, limits.delay_ibias, corner.vdd / 2.0).unwrap();
        let (rise, fall) = sizer::delay_parts(&design, &devices, corner, &op, 0.9, 1e-12).unwrap();
        let hand = 1e-12 * corner.vdd / 2.0 / op.sink * 1e6;
        println!("{}: sink {:.1} nA, fall's second stage {:.3} us, hand {hand:.3} us, rise's {:.3} us", corner.name, op.sink * 1e9, fall.second_us, rise.second_us);
        assert!((fall.second_us - hand).abs() < 1e-9);
        assert!((rise.second_us - hand / sizer::RISING_DRIVE_OVER_SINK).abs() < 1e-9);
        assert!(fall.first_us > 0.0 && rise.first_us > 0.0);
    }
}

#[test]
fn calibration_reproduces_from_its_levels() {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    let mut devices = devices(&limits);
    let design = Comparator::load(Path::new("fit/delay_calibration_design.toml")).unwrap();
    let (wiring, levels) = sizer::read_levels(Path::new("fit/delay_levels.csv")).unwrap();
    let calibration = sizer::calibrate(&design, &mut devices, &limits, wiring, &levels).unwrap();
    let committed = std::fs::read_to_string("fit/delay_calibration.csv").unwrap();
    let written = sizer::calibration_csv(&calibration, "fit/delay_levels.csv (o1 levels) and fit/delay_calibration_design.toml (the extracted design)");
    println!("{written}");
    assert_eq!(written, committed);

    // Each level's own corner is fitted only through the average, so the errors are small but not zero.
    for (level, predicted, error) in sizer::delay_errors(&design, &devices, &limits, &levels).unwrap() {
        println!("{} vcm {} {}: {:.3} us against {:.3} us, {error:+.1}%", level.corner, level.vcm, level.edge, predicted.total_us(), level.delay_us);
        assert!(error.abs() < 15.0);
    }
}

#[test]
fn garbled_or_missing_levels_are_refused() {
    for name in ["tests/cases/delay_levels_garbled.csv", "tests/cases/delay_levels_absent.csv", "tests/cases/delay_calibration_reversed.csv"] {
        let error = sizer::read_levels(Path::new(name)).unwrap_err();
        println!("{name}: {error}");
        assert!(error.0.contains(name));
    }
}

fn predictions(plain_tail: f64, load_narrow: f64, sink_halved: f64) -> Vec<CornerPrediction> {
    vec![
        CornerPrediction {
            corner: "a".into(),
            cmrr_plain_tail_db: 70.0,
            offset_load_narrow: vec![(0.9, 1.0)],
            delay_bias_halved_us: vec![(0.9, 1.0)],
            ..Default::default()
        },
        CornerPrediction {
            corner: "b".into(),
            cmrr_plain_tail_db: plain_tail,
            offset_load_narrow: vec![(0.9, load_narrow), (1.5, 2.0)],
            delay_bias_halved_us: vec![(0.9, 2.0), (1.5, sink_halved)],
            ..Default::default()
        },
    ]
}

#[test]
fn each_fault_must_be_caught_by_its_row_margin() {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    // CMRR 3 dB under 60, offset at 10 / 0.8 mV and delay at 5 / 0.9 us are caught with margin
    assert!(faults_caught(&predictions(57.0, 12.5, 5.0 / 0.9), &limits));
    assert!(!faults_caught(&predictions(57.01, 12.5, 5.6), &limits), "CMRR just inside its margin");
    assert!(!faults_caught(&predictions(57.0, 12.49, 5.6), &limits), "offset just inside its margin");
    assert!(!faults_caught(&predictions(57.0, 12.5, 5.55), &limits), "delay just inside its margin");

    // the worst corner decides, whichever comes first
    let mut reversed = predictions(50.0, 20.0, 9.0);
    reversed.reverse();
    assert!(faults_caught(&reversed, &limits));
}

#[test]
fn halved_sink_is_exactly_half() {
    let design = Comparator::load(Path::new("design/comparator.toml")).unwrap();
    for count in [2, 3, 7, 14] {
        let mut trial = design.clone();
        trial.groups.iter_mut().find(|group| group.name == "M6").unwrap().count = count;
        let halved = halve_sink(&trial).unwrap();
        let width = |value: &Comparator| {
            let group = value.group("M6").unwrap();
            group.count as f64 * value.unit_of(group).w_um
        };
        println!("M6 of {count} units: {} um, halved {} um", width(&trial), width(&halved));
        assert!((width(&halved) * 2.0 - width(&trial)).abs() < 1e-9);
    }
}

// Worst predicted and measured delay at each corner, over both edges and both common modes.
fn worst_by_corner(design: &Comparator, levels_path: &str) -> Vec<(String, f64, f64, f64)> {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    let devices = devices(&limits);
    let (_, levels) = sizer::read_levels(Path::new(levels_path)).unwrap();
    let errors = sizer::delay_errors(design, &devices, &limits, &levels).unwrap();
    let mut worst = Vec::new();
    for corner in &limits.corners {
        let at: Vec<_> = errors.iter().filter(|(level, _, _)| level.corner == corner.name).collect();
        assert!(!at.is_empty(), "{levels_path} has no level at {}", corner.name);
        let predicted = at.iter().map(|(_, parts, _)| parts.total_us()).fold(f64::NEG_INFINITY, f64::max);
        let measured = at.iter().map(|(level, _, _)| level.delay_us).fold(f64::NEG_INFINITY, f64::max);
        worst.push((corner.name.clone(), predicted, measured, (predicted / measured - 1.0) * 100.0));
    }
    worst
}

// Compare the worst delays of one extracted design, and hold its misses to the listed corners
fn misses_are_the_listed_ones(design: &str, levels: &str, listed: &[&str]) {
    let design = Comparator::load(Path::new(design)).unwrap();
    let mut misses = Vec::new();
    for (corner, predicted, measured, error) in worst_by_corner(&design, levels) {
        println!("{corner}: predicted {predicted:.3} us, measured {measured:.3} us, {error:+.1}%");
        if error.abs() > 5.0 {
            misses.push(corner);
        }
    }
    assert_eq!(misses, listed, "the corners outside 5% changed");
}

#[test]
fn second_sizing_agrees_within_five_percent_but_at_its_listed_misses() {
    // The hot corner reads 5.9% pessimistic on this design, a known miss of the delay model.
    misses_are_the_listed_ones("tests/cases/delay_second_design.toml", "tests/cases/delay_second_levels.csv", &["ff_3v6_125"]);
}

#[test]
fn lean_sizing_agrees_within_five_percent_but_at_its_listed_misses() {
    // The cold corner reads 6.7% optimistic on this design, a known miss of the delay model.
    misses_are_the_listed_ones("tests/cases/delay_lean_design.toml", "tests/cases/delay_lean_levels.csv", &["ss_2v7_m40"]);
}
