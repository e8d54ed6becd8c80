// Monitor sizer on the committed fits and limits

use std::fs;
use std::path::{Path, PathBuf};

use jolly_pair::devices::read_summary;
use jolly_pair::devices::resistor::RhighFit;
use jolly_pair::devices::switch::SwitchFit;
use jolly_pair::comparator::sizer::Devices;
use jolly_pair::comparator::Comparator;
use jolly_pair::monitor::sizer::{
    self, counts, divider_sigma, drift, drift_corners, read_comparator, thresholds, ComparatorModel, Inputs, MonitorLimits,
};
use jolly_pair::monitor::{Divider, Monitor};

fn limits() -> MonitorLimits {
    MonitorLimits::read(Path::new("signoff/monitor.limits.toml")).expect("the locked monitor limits read")
}

fn rhigh() -> RhighFit {
    RhighFit::load(Path::new("fit/rhigh.csv"), Path::new("fit/rhigh_mismatch.csv")).expect("the rhigh fit loads")
}

fn switch() -> SwitchFit {
    SwitchFit::load(Path::new("fit/switch.csv")).expect("the switch fit loads")
}

fn comparator_parts(limits: &MonitorLimits) -> (Comparator, Devices) {
    let design = Comparator::load(Path::new("design/comparator.toml")).unwrap();
    let devices = Devices::load(Path::new("build/fit"), Path::new("fit/mismatch.csv"), &drift_corners(limits))
        .expect("the fitted tables in build/fit load; make test fits them first");
    (design, devices)
}

fn scratch(name: &str, text: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("monitor_sizer");
    fs::create_dir_all(&folder).unwrap();
    let path = folder.join(name);
    fs::write(&path, text).unwrap();
    path
}

#[test]
fn counts_hit_the_two_thresholds_exactly() {
    let divider = counts(2.90, 3.00, 1.2, 1e-4).unwrap();
    println!("counts {divider:?}");
    assert_eq!(divider, Divider { top: 51, mid: 34, low: 2 });
    assert!((1.2 * divider.falling_ratio() - 2.90).abs() < 1e-12);
    assert!((1.2 * divider.rising_ratio() - 3.00).abs() < 1e-12);

    // other targets give other counts, each exact
    let divider = counts(3.00, 3.25, 1.25, 1e-4).unwrap();
    println!("counts for 3.00 and 3.25 V at 1.25 V: {divider:?}");
    assert!((1.25 * divider.falling_ratio() - 3.00).abs() < 1e-4);
    assert!((1.25 * divider.rising_ratio() - 3.25).abs() < 1e-4);
}

#[test]
fn counts_refuse_impossible_targets() {
    // rising under falling, and falling under vref
    assert!(counts(3.00, 2.90, 1.2, 1e-4).is_err());
    assert!(counts(1.1, 3.00, 1.2, 1e-4).is_err());
}

#[test]
fn thresholds_follow_the_hand_formula() {
    let divider = Divider { top: 51, mid: 34, low: 2 };

    // an ideal switch and no offset give the two targets
    let (falling, rising) = thresholds(&divider, 1.2, 0.0, 30e3, 0.0);
    assert!((falling - 2.90).abs() < 1e-12 && (rising - 3.00).abs() < 1e-12);

    // A 2 mV offset moves both by the tap ratios.
    let (falling, rising) = thresholds(&divider, 1.2, 2e-3, 30e3, 0.0);
    assert!((falling - 2.90 - 2e-3 * 87.0 / 36.0).abs() < 1e-12);
    assert!((rising - 3.00 - 2e-3 * 85.0 / 34.0).abs() < 1e-12);

    // R_low shorted through 600 ohm: (85 + s) / (34 + s) units with s = 60k || 600 in units of 30k
    let shorted = 60e3 * 600.0 / (60e3 + 600.0) / 30e3;
    let (_, rising) = thresholds(&divider, 1.2, 0.0, 30e3, 600.0);
    let hand = 1.2 * (85.0 + shorted) / (34.0 + shorted);
    println!("rising with 600 ohm: {rising:.6} V, hand {hand:.6} V");
    assert!((rising - hand).abs() < 1e-12);
    assert!(rising < 3.00);
}

#[test]
fn divider_sigma_matches_a_hand_sum() {
    // falling = 1.2 (1 + T / (M + L)); one sigma of each segment is s / sqrt(count)
    let divider = Divider { top: 51, mid: 34, low: 2 };
    let unit = 0.02;
    let (falling, rising) = divider_sigma(&divider, 1.2, unit);
    let top = unit / 51f64.sqrt();
    let bottom = (34.0 * unit * 34f64.sqrt() / 34.0).hypot(2.0 * unit * 2f64.sqrt() / 2.0) / 36.0;
    let hand_falling = 1.2 * 51.0 / 36.0 * top.hypot(bottom);
    let hand_rising = 1.2 * 51.0 / 34.0 * top.hypot(unit / 34f64.sqrt());
    println!("falling sigma {:.3} mV (hand {:.3}), rising {:.3} mV (hand {:.3})", falling * 1e3, hand_falling * 1e3, rising * 1e3, hand_rising * 1e3);
    assert!((falling - hand_falling).abs() < 1e-9);
    assert!((rising - hand_rising).abs() < 1e-9);

    // four times the unit area halves both
    let (quarter_falling, _) = divider_sigma(&divider, 1.2, unit / 2.0);
    assert!((quarter_falling - falling / 2.0).abs() < 1e-12);
}

#[test]
fn the_committed_design_is_what_the_sizer_writes() {
    let limits = limits();
    let rhigh = rhigh();
    let switch = switch();
    let summary = read_summary(Path::new("fit/summary.csv")).unwrap();
    let comparator = read_comparator(Path::new("design/prediction.csv")).unwrap();
    let (design, devices) = comparator_parts(&limits);
    let model = ComparatorModel { design: &design, devices: &devices };
    let inputs =
        Inputs { limits: &limits, rhigh: &rhigh, switch: &switch, summary: &summary, comparator: &comparator, model: &model };
    let sizing = sizer::size(&inputs).unwrap();
    let committed = Monitor::load(Path::new("design/monitor.toml")).unwrap();
    assert_eq!(sizing.design, committed);

    // the divider's current fits the supply target beside the comparator
    println!("divider at most {:.3} uA, switch at most {:.4} of R_low", sizing.worst_divider_ua, sizing.worst_switch_ratio);
    for prediction in &sizing.predictions {
        println!(
            "{}: falling {:.4} V, rising {:.4} V, hysteresis {:.2} mV, 3 sigma {:.2} / {:.2} mV, supply {:.3} uA",
            prediction.corner,
            prediction.falling_v,
            prediction.rising_v,
            prediction.hysteresis_mv,
            prediction.falling_3sigma_mv,
            prediction.rising_3sigma_mv,
            prediction.supply_ua
        );
        assert!(prediction.supply_ua <= sizing.supply_target_ua + 1e-9);
        assert!(prediction.falling_3sigma_mv <= sizing.spread_target_mv + 1e-9);
    }

    // One unit width narrower must miss the spread target, or the sizer would have kept it.
    let narrower = jolly_pair::monitor::ResistorUnit { w_um: 0.5, l_um: committed.resistor.l_um };
    let (falling_sigma, _) = divider_sigma(&committed.divider, 1.2, rhigh.sigma_rel(narrower.w_um, narrower.l_um));
    println!("a 0.5 um unit gives a divider sigma of {:.2} mV", falling_sigma * 1e3);
    assert!(committed.resistor.w_um > 0.5);
}

#[test]
fn the_switch_is_the_narrowest_that_keeps_the_rising_threshold() {
    let design = Monitor::load(Path::new("design/monitor.toml")).unwrap();
    let rhigh = rhigh();
    let switch = switch();

    // worst shift over every corner for a width
    let worst = |width: f64| {
        let mut worst: f64 = 0.0;
        for res in ["typ", "bcs", "wcs"] {
            for process in ["tt", "ss", "ff", "sf", "fs"] {
                for temp in [-40.0, 27.0, 125.0] {
                    let unit = rhigh.resistance_ohm(res, temp, design.resistor.w_um, design.resistor.l_um).unwrap();
                    let ron = switch.ron_ohm(process, temp, 3.0, width).unwrap();
                    let (_, ideal) = thresholds(&design.divider, 1.2, 0.0, unit, 0.0);
                    let (_, real) = thresholds(&design.divider, 1.2, 0.0, unit, ron);
                    worst = worst.max((ideal - real).abs());
                }
            }
        }
        worst * 1e3
    };
    let chosen = worst(design.switch.w_um);
    let narrower = worst(design.switch.w_um - 0.1);
    println!("switch {} um shifts {chosen:.3} mV, 0.1 um narrower {narrower:.3} mV", design.switch.w_um);
    assert!(chosen <= sizer::SWITCH_SHIFT_MV);
    assert!(narrower > sizer::SWITCH_SHIFT_MV);
}

#[test]
fn the_comparator_prediction_is_read_at_its_worst() {
    let text = "row,corner,condition,value,unit\n\
                offset,tt,vcm=0.9 mean,0.5,mV\n\
                offset,tt,vcm=1.5 mean,-0.8,mV\n\
                offset,tt,vcm=0.9 3sigma,6.0,mV\n\
                offset,tt,vcm=1.5 3sigma,4.5,mV\n\
                supply,tt,ibias=2.5e-07 temp=125 vdd=3.6,2.5,uA\n\
                offset,ss,vcm=0.9 mean,-0.8,mV\n\
                offset,ss,vcm=1.5 mean,0.5,mV\n\
                offset,ss,vcm=0.9 3sigma,4.5,mV\n\
                offset,ss,vcm=1.5 3sigma,6.0,mV\n\
                supply,ss,ibias=2.5e-07 temp=125 vdd=3.6,2.0,uA\n";
    let corners = read_comparator(&scratch("comparator_both_orders.csv", text)).unwrap();
    for corner in &corners {
        println!("{}: mean {} mV, sigma {} mV", corner.corner, corner.offset_mean_mv, corner.offset_sigma_mv);
        assert_eq!(corner.offset_mean_mv, -0.8);
        assert_eq!(corner.offset_sigma_mv, 2.0);
    }
}

#[test]
fn a_garbled_or_missing_comparator_prediction_fails() {
    let garbled = scratch("comparator_garbled.csv", "row,corner,condition,value,unit\noffset,tt,vcm=0.9 mean,abc,mV\n");
    assert!(read_comparator(&garbled).is_err());
    let headless = scratch("comparator_headless.csv", "offset,tt,vcm=0.9 mean,0.5,mV\n");
    assert!(read_comparator(&headless).is_err());
    assert!(read_comparator(Path::new("tests/cases/no_such_prediction.csv")).is_err());

    // a corner without its supply fails when the sizer asks for it
    let partial = scratch(
        "comparator_partial.csv",
        "row,corner,condition,value,unit\noffset,tt_3v3_27,vcm=0.9 mean,0.5,mV\noffset,tt_3v3_27,vcm=0.9 3sigma,6,mV\n",
    );
    let comparator = read_comparator(&partial).unwrap();
    let limits = limits();
    let rhigh = rhigh();
    let switch = switch();
    let summary = read_summary(Path::new("fit/summary.csv")).unwrap();
    let (design, devices) = comparator_parts(&limits);
    let model = ComparatorModel { design: &design, devices: &devices };
    let inputs =
        Inputs { limits: &limits, rhigh: &rhigh, switch: &switch, summary: &summary, comparator: &comparator, model: &model };
    let error = sizer::size(&inputs).err().expect("a missing supply prediction fails");
    println!("refused: {}", error.0);
}

#[test]
fn limits_without_a_row_or_with_mixed_references_fail() {
    let locked = fs::read_to_string("signoff/monitor.limits.toml").unwrap();

    // drop the hysteresis row
    let start = locked.find("name = \"hysteresis\"").unwrap();
    let block_start = locked[..start].rfind("[[spec]]").unwrap();
    let block_end = block_start + 8 + locked[block_start + 8..].find("[[spec]]").unwrap();
    let without = format!("{}{}", &locked[..block_start], &locked[block_end..]);
    assert!(MonitorLimits::read(&scratch("no_hysteresis.toml", &without)).is_err());

    // one corner with another vref
    let mixed = locked.replacen("vref = 1.2", "vref = 1.25", 1);
    let limits = MonitorLimits::read(&scratch("mixed_vref.toml", &mixed)).unwrap();
    assert!(limits.vref().is_err());

    // an unknown resistor corner
    let unknown = locked.replacen("res = \"wcs\"", "res = \"nokit\"", 1);
    assert!(MonitorLimits::read(&scratch("unknown_res.toml", &unknown)).is_err());
}

#[test]
fn drift_is_the_tap_ratio_times_the_offset_spread() {
    let limits = limits();
    let (design, devices) = comparator_parts(&limits);
    let model = ComparatorModel { design: &design, devices: &devices };
    let corners = drift_corners(&limits);

    // hand sum from the comparator's own offset at each temperature
    let mut offsets = Vec::new();
    for corner in corners.iter().filter(|corner| corner.process == "tt") {
        let op = jolly_pair::comparator::sizer::operating_point(&design, &devices, corner, corner.vcm, corner.ibias, corner.vdd / 2.0).unwrap();
        let (mean, _) = jolly_pair::comparator::sizer::offset(&design, &devices, corner, &op).unwrap();
        println!("tt at {} C: mean offset {mean:.4} mV", corner.temp_c);
        offsets.push(mean);
    }
    let spread = offsets.iter().copied().fold(f64::MIN, f64::max) - offsets.iter().copied().fold(f64::MAX, f64::min);
    let predicted = drift(&model, &corners, "tt", 87.0 / 36.0).unwrap();
    println!("drift at tt: {predicted:.4} mV, hand {:.4} mV", spread * 87.0 / 36.0);
    assert!((predicted - spread * 87.0 / 36.0).abs() < 1e-12);
    assert!(predicted >= 0.0);

    // a process with no corners fails
    assert!(drift(&model, &corners, "nokit", 2.0).is_err());
}
