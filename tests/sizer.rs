// Sizer

use std::fs;
use std::path::Path;

use jolly_pair::comparator::Comparator;
use jolly_pair::sizer::{self, better, pick, window_holds, Devices, Kept, Limits};
use jolly_pair::spice;
use jolly_pair::spice::runner::{Deck, Runner};

const LIMITS: &str = "signoff/comparator.limits.toml";

fn kept(supply_ua: f64, area_um2: f64) -> Kept {
    let choice = sizer::grid()[0];
    Kept { choice, design: Comparator::hand_sized(), supply_ua, area_um2, predictions: Vec::new(), crossings: Vec::new() }
}

#[test]
fn limits_are_read_from_the_locked_file() {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    println!("{} corners, gain {} dB, delay {} us", limits.corners.len(), limits.gain_min_db, limits.delay_max_us);
    assert_eq!(limits.corners.len(), 3);
    assert_eq!((limits.gain_min_db, limits.cmrr_min_db, limits.offset_max_mv), (60.0, 60.0, 10.0));
    assert_eq!((limits.supply_max_ua, limits.delay_max_us, limits.area_max_um2), (10.0, 5.0, 20000.0));
    assert_eq!(limits.gain_vcm, vec![0.9, 1.2, 1.5]);
    assert_eq!(limits.delay_ibias, 1.5e-7);
    assert_eq!(limits.supply_at, (3.6, 125, 2.5e-7));
}

#[test]
fn garbled_or_missing_limits_are_refused() {
    for name in ["tests/cases/garbled_limits.toml", "tests/cases/absent_limits.toml", "tests/cases/garbled_design.toml"] {
        let error = Limits::read(Path::new(name)).unwrap_err();
        println!("{name}: {error}");
        assert!(error.0.contains(name));
    }
}

#[test]
fn missing_fitted_table_is_refused() {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    let empty = Path::new(env!("CARGO_TARGET_TMPDIR")).join("no_tables");
    fs::create_dir_all(&empty).unwrap();
    let error = Devices::load(&empty, Path::new("fit/mismatch.csv"), &limits.corners).err().expect("no table, no sizer");
    println!("{error}");
    assert!(error.0.contains("no usable gm/ID table") && error.0.contains(&empty.display().to_string()));
}

#[test]
fn window_at_the_margin_is_kept_and_one_under_it_rejected() {
    assert!(window_holds(&[(0.9, 25.0, 25.0)]), "25 mV each, 50 mV in all");
    assert!(!window_holds(&[(0.9, 24.5, 24.5)]), "49 mV in all");
    assert!(!window_holds(&[(0.9, 24.0, 40.0)]), "MT 1 mV under its own margin");
    assert!(!window_holds(&[(0.9, 40.0, 24.0)]), "MTC 1 mV under its own margin");
    assert!(!window_holds(&[(0.9, 30.0, 30.0), (1.5, 24.0, 500.0)]), "every end of the range counts");
}

#[test]
fn lowest_current_then_smallest_area_in_both_orders() {
    let (low, high) = (kept(4.0, 9000.0), kept(4.3, 8000.0));
    assert!(better(&low, &high) && !better(&high, &low));
    assert_eq!(pick(vec![Some(low.clone()), Some(high.clone())]).unwrap().supply_ua, 4.0);
    assert_eq!(pick(vec![Some(high.clone()), Some(low.clone())]).unwrap().supply_ua, 4.0);

    // within one supply step the smaller area wins
    let (small, large) = (kept(4.181, 8000.0), kept(4.187, 9000.0));
    assert_eq!(pick(vec![Some(small.clone()), Some(large.clone())]).unwrap().area_um2, 8000.0);
    assert_eq!(pick(vec![Some(large), None, Some(small)]).unwrap().area_um2, 8000.0);
}

// The tail's node voltages against an ngspice operating point of the same netlist at ss, 2.7 V, -40 C.
#[test]
fn operating_point_agrees_with_ngspice() {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    let corner = limits.corners.iter().find(|corner| corner.process == "ss").unwrap().clone();
    let devices = Devices::load(Path::new("build/fit"), Path::new("fit/mismatch.csv"), &[corner.clone()])
        .expect("run make fit first: the sizer's tables are in build/fit");
    let design = Comparator::load(Path::new("design/comparator.toml")).unwrap();
    let model = sizer::operating_point(&design, &devices, &corner, 0.9, corner.ibias, corner.vdd / 2.0).unwrap();

    // simulate the same point
    let deck = format!(
        "comparator operating point\n.lib cornerMOShv.lib mos_ss\n.temp -40\n{}\n\
         vsupply vdd 0 2.7\niref vdd ibias dc 200n\nvinp inp 0 0.9\nvinn inn 0 0.9\nxdut vdd 0 inp inn ibias out comparator\n\
         .control\nop\nlet tail = v(xdut.tail)\nlet tm = v(xdut.tm)\nlet vcasc = v(xdut.vcasc)\nprint tail tm vcasc\n.endc\n.end\n",
        spice::netlist(&design, "design/comparator.toml")
    );
    let runner = Runner::new(&Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizer")).unwrap();
    let outcome = runner.run(&Deck::new("operating_point", &deck, &["tail", "tm", "vcasc"])).unwrap();
    for (name, predicted) in [("tail", model.tail), ("tm", model.tm), ("vcasc", model.vcasc)] {
        let simulated = outcome.value(name).unwrap();
        println!("{name}: sizer {predicted:.4} V, ngspice {simulated:.4} V");
        assert!((predicted - simulated).abs() < 0.005, "{name} within 5 mV");
    }
}
