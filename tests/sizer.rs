// Sizer

use std::fs;
use std::path::Path;

use jolly_pair::comparator::Comparator;
use jolly_pair::comparator::sizer::{self, better, pair_common_mode, pick, window_holds, Corner, DelayCalibration, Devices, Kept, Limits, WORST_OF_30};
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

// The tail's node voltages against an ngspice operating point of the same netlist at ss, 2.7 V, -40 C. The inputs
// sit 2 mV apart and the solver starts from the sizer's nodes, because the open-loop operating point of the lean
// design does not converge within the runner's step bound otherwise. 2 mV moves the common source by well under
// a millivolt, and a nodeset only sets where the solver starts.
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
         vsupply vdd 0 2.7\niref vdd ibias dc 200n\nvinp inp 0 0.901\nvinn inn 0 0.899\n\
         .nodeset v(ibias)={:.4} v(xdut.tail)={:.4} v(xdut.tm)={:.4} v(xdut.vcasc)={:.4}\nxdut vdd 0 inp inn ibias out comparator\n\
         .control\nop\nlet tail = v(xdut.tail)\nlet tm = v(xdut.tm)\nlet vcasc = v(xdut.vcasc)\nprint tail tm vcasc\n.endc\n.end\n",
        spice::netlist(&design, "design/comparator.toml"),
        model.bias_gate,
        model.tail,
        model.tm,
        model.vcasc
    );
    let runner = Runner::new(&Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizer")).unwrap();
    let outcome = runner.run(&Deck::new("operating_point", &deck, &["tail", "tm", "vcasc"])).unwrap();
    let mut apart = Vec::new();
    for (name, predicted) in [("tail", model.tail), ("tm", model.tm), ("vcasc", model.vcasc)] {
        let simulated = outcome.value(name).unwrap();
        println!("{name}: sizer {predicted:.4} V, ngspice {simulated:.4} V");
        if (predicted - simulated).abs() >= 0.005 {
            apart.push(name);
        }
    }
    // Listed miss: the pair's 2.5 um fingers lie between the 0.5 um and 5 um sweeps, and the blend of the two
    // reads the pair's VGS 7 mV high, so the common source comes out 7 mV low.
    assert_eq!(apart, ["tail"], "the nodes outside 5 mV changed");
}

// 120 ppm um2 at L = 0.6 um is 333.3 ppm for a pair of single fingers; 16 fingers a side take a
// quarter of that, 0.8 of the source step reaches the pair, and the worst of 30 is 2.4 times it.
#[test]
fn pair_common_mode_term_matches_worked_figure() {
    let term = pair_common_mode(120.0, 0.6, 16, 0.8);
    println!("120 ppm um2, L 0.6 um, 16 fingers, follow 0.8: {:.4e} a volt", term);
    assert_eq!(WORST_OF_30, 2.4);
    assert!((term - 1.6e-4).abs() < 1e-12);

    // a quarter of the fingers doubles the term, and half the length makes it four times
    assert!((pair_common_mode(120.0, 0.6, 4, 0.8) - 3.2e-4).abs() < 1e-12);
    assert!((pair_common_mode(120.0, 0.3, 16, 0.8) - 6.4e-4).abs() < 1e-12);
}

// Copy the fitted table with the NMOS common-mode figure replaced.
fn table_with_common_mode(folder: &Path, a_cm: f64) -> std::path::PathBuf {
    let text = fs::read_to_string("fit/mismatch.csv").expect("run make fit first: fit/mismatch.csv is missing");
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let row = lines.iter_mut().find(|line| line.starts_with("sg13_hv_nmos,")).expect("the table has an NMOS row");
    let mut fields: Vec<String> = row.split(',').map(str::to_string).collect();
    assert_eq!(fields.len(), 6, "the table has the common-mode column");
    fields[3] = format!("{a_cm}");
    *row = fields.join(",");
    let path = folder.join(format!("mismatch_{a_cm}.csv"));
    fs::write(&path, lines.join("\n") + "\n").unwrap();
    path
}

// Each step of the NMOS figure must add the same amount to 1/CMRR and lower the CMRR, never raise
// it. The worst end of the range can change between steps, and the follow differs by well under 1 %
// between the ends. With the design's 16 fingers a side the amount is the term with a follow
// between 0.7 and 0.9; counting 4 instances a side instead would double it and fall outside.
#[test]
fn cmrr_falls_by_the_pair_term_as_the_common_mode_figure_rises() {
    let limits = Limits::read(Path::new(LIMITS)).unwrap();
    let corner = limits.corners.iter().find(|corner| corner.process == "tt").unwrap().clone();
    let hot = Corner { temp_c: limits.supply_at.1, ..corner.clone() };
    let design = Comparator::load(Path::new("design/comparator.toml")).unwrap();
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("sizer_common_mode");
    fs::create_dir_all(&folder).unwrap();

    // predict at three figures
    let mut reciprocals = Vec::new();
    for a_cm in [100.0, 200.0, 300.0] {
        let table = table_with_common_mode(&folder, a_cm);
        let mut devices = Devices::load(Path::new("build/fit"), &table, &[corner.clone(), hot.clone()])
            .expect("run make fit first: the sizer's tables are in build/fit");
        devices.calibration = Some(DelayCalibration::read(Path::new("fit/delay_calibration.csv")).unwrap());
        let prediction = sizer::predict(&design, &devices, &limits, &corner).unwrap();
        println!("A_cm,pair {a_cm} ppm um2: worst-of-30 CMRR {:.3} dB at tt", prediction.cmrr_db);
        reciprocals.push(10f64.powf(-prediction.cmrr_db / 20.0));
    }
    let (first, second) = (reciprocals[1] - reciprocals[0], reciprocals[2] - reciprocals[1]);
    let bare = pair_common_mode(100.0, 0.6, 16, 1.0);
    println!("1/CMRR rises by {first:.4e} and {second:.4e}, {:.3} of the term without follow", first / bare);
    assert!(first > 0.0 && second > 0.0, "a larger figure must lower the CMRR");
    assert!((first - second).abs() < 1e-2 * first, "the term adds in proportion");
    assert!(first / bare > 0.7 && first / bare < 0.9);
}
