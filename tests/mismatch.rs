// Device-pair mismatch fit

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;

use std::collections::BTreeMap;

use jolly_pair::devices::mismatch::{
    common_mode_deck, farthest_area, farthest_length, fit_plan, largest_offset, pair_deck, read_common_mode,
    read_pairs, standard_deviation, through_origin, AreaSpread, Device, DeviceFit, Geometry, LengthSpread,
    MismatchFit, MismatchTable, PairSample, Plan, Transistor,
};
use jolly_pair::spice::runner::{Deck, Outcome, Runner};

// per-device threshold figures of the kit, mV um
const KIT_A_VT: [(Device, f64); 2] = [(Device::HvNmos, 7.0), (Device::HvPmos, 4.5)];

// the kit's length spread of one instance, nm, which does not scale with area
const KIT_SIGMA_L_NM: f64 = 3.0;

// n UT in weak inversion at 27 C, with n about 1.4
const WEAK_SLOPE_VOLTS: f64 = 0.036;

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("mismatch").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

// Cap the workers at three to leave cores for the tests that run beside this one.
fn runner(name: &str) -> Runner {
    let mut runner = Runner::new(&scratch(name)).expect("the kit's start-up file is installed");
    runner.workers = runner.workers.min(3);
    runner
}

fn small() -> Geometry {
    Geometry { w_um: 2.0, l_um: 2.0 }
}

// run the reduced fit once
fn reduced_fit() -> &'static (Vec<DeviceFit>, PathBuf) {
    static FIT: OnceLock<(Vec<DeviceFit>, PathBuf)> = OnceLock::new();
    FIT.get_or_init(|| {
        let runner = runner("reduced");
        let plan = Plan { decks_per_area: 3, ..Plan::standard() };
        let out = scratch("reduced_table").join("mismatch.csv");
        println!("reduced fit: {} pairs an area", plan.samples_per_area());
        let fits = fit_plan(&runner, &plan, &out).expect("the reduced fit runs");
        (fits, out)
    })
}

fn assert_names(error: &jolly_pair::Error, path: &Path) {
    println!("refused: {error}");
    assert!(error.0.contains(&path.display().to_string()), "the error must name {}", path.display());
}

// 30 pairs an area give each sigma to about 13 % (one standard error). The fit through the origin
// leans on the smallest area, so the coefficient carries about 11 %. A bound of 20 % is about two
// standard errors and still rejects the per-device figure (29 % low) and twice it (41 % high).
#[test]
fn pair_threshold_coefficient_is_root_two_times_the_kit_figure() {
    let (fits, out) = reduced_fit();
    for (device, kit) in KIT_A_VT {
        let fit = fits.iter().find(|fit| fit.fit.device == device).unwrap();
        let expected = 2f64.sqrt() * kit;
        let ratio = fit.fit.a_vt_pair_mv_um / expected;
        println!(
            "{}: A_VT,pair {:.3} mV um against {:.3} mV um ({:+.1} %), A_beta,pair {:.4} % um",
            device.name(),
            fit.fit.a_vt_pair_mv_um,
            expected,
            100.0 * (ratio - 1.0),
            fit.fit.a_beta_pair_pct_um
        );
        assert!((ratio - 1.0).abs() < 0.20, "{} is {:.1} % away", device.name(), 100.0 * (ratio - 1.0));
        assert_eq!(fit.fit.samples, 30);
        assert_eq!(fit.fit.areas, 3);
    }

    // read the written table back
    let table = MismatchTable::read(out).unwrap();
    for device in Device::ALL {
        let written = table.get(device).unwrap();
        let fitted = fits.iter().find(|fit| fit.fit.device == device).unwrap().fit;
        assert!((written.a_vt_pair_mv_um - fitted.a_vt_pair_mv_um).abs() < 1e-3);
        assert!((written.a_beta_pair_pct_um - fitted.a_beta_pair_pct_um).abs() < 1e-4);
        assert!((written.a_cm_pair_ppm_um2 - fitted.a_cm_pair_ppm_um2).abs() < 1e-2);
        println!("{}: A_cm,pair {:.2} ppm um2 written and read back", device.name(), written.a_cm_pair_ppm_um2);
    }
}

// The common-mode spread of 100 single-finger pairs at L = 0.6 um against a second simulation
// without mismatch, in which one side of a pair is 3 nm longer. With the kit's 3 nm a finger, the
// pair difference spreads by root two times that, times the offset change a nanometre. 100 pairs
// give the spread to about 7 % (one standard error), so a bound of 20 % still rejects the
// single-finger figure (29 % low) and twice the spread.
#[test]
fn common_mode_spread_agrees_with_a_longer_side_at_one_length() {
    let runner = runner("common_mode");
    let plan = Plan::standard();
    let (device, l_um) = (Device::HvNmos, 0.6);
    let decks: Vec<Deck> =
        (0..10).map(|deck| common_mode_deck(device, l_um, plan.common_mode_seed(0, 0, deck), 10)).collect();
    let mut changes = Vec::new();
    for outcome in runner.run_all(&decks) {
        changes.extend(read_common_mode(&outcome.unwrap(), device, 10).unwrap());
    }
    let spread = LengthSpread::new(l_um, changes);

    // lengthen one side of the first pair on the typical models
    let deck = common_mode_deck(device, l_um, 1, 2);
    let text = deck
        .text
        .replace("mos_tt_mismatch", "mos_tt")
        .replace("xb1 db1 g s 0 sg13_hv_nmos w=5u l=0.6u", "xb1 db1 g s 0 sg13_hv_nmos w=5u l=0.603u");
    assert_ne!(text, deck.text, "the deck must hold the side to lengthen");
    let longer = runner.run(&Deck { name: "common_mode_longer".into(), text, ..deck }).unwrap();
    let moved = read_common_mode(&longer, device, 2).unwrap();
    let (per_nm, even) = (moved[0] / 3.0, moved[1]);
    let expected = 2f64.sqrt() * KIT_SIGMA_L_NM * per_nm.abs();
    let ratio = spread.sigma_ppm / expected;
    println!(
        "{} {} um: sigma {:.1} ppm from {} pairs, a 3 nm longer side {:.2} ppm a nm, so {:.1} ppm expected ({:+.1} %); equal sides {:.3} ppm",
        device.name(),
        l_um,
        spread.sigma_ppm,
        spread.changes_ppm.len(),
        per_nm,
        expected,
        100.0 * (ratio - 1.0),
        even
    );
    assert_eq!(spread.changes_ppm.len(), 100);
    assert!(even.abs() < 0.1, "two equal sides must not move");
    assert!((ratio - 1.0).abs() < 0.20, "{:.1} % away", 100.0 * (ratio - 1.0));
}

// The weak-inversion VGS moves by nUT dbeta/beta with the current factor, which the square-law
// threshold leaves out, so that term is added back. What remains must be within 5 % of dVT (the
// square law's own error on a pure shift) plus 0.05 mV.
#[test]
fn weak_inversion_gate_voltage_agrees_at_one_sample() {
    let (fits, _) = reduced_fit();
    for fit in fits {
        let spread = &fit.spreads[0];
        let sample = largest_offset(&spread.samples).unwrap();
        let corrected = sample.delta_vgs_weak() + WEAK_SLOPE_VOLTS * sample.delta_beta();
        let tolerance = 0.05 * sample.delta_vt().abs() + 0.05e-3;
        println!(
            "{} {} seed {} pair {}: dVT {:.4} mV, weak dVGS {:.4} mV, dbeta/beta {:.3} %, corrected {:.4} mV",
            fit.fit.device.name(),
            spread.geometry.label(),
            sample.seed,
            sample.pair,
            1e3 * sample.delta_vt(),
            1e3 * sample.delta_vgs_weak(),
            1e2 * sample.delta_beta(),
            1e3 * corrected
        );
        assert!(sample.delta_vt().abs() > 3e-3, "the check needs a large offset");
        assert!((corrected - sample.delta_vt()).abs() < tolerance);
    }
}

#[test]
fn same_seed_repeats_and_instances_differ() {
    let first = runner("repeat_first");
    let second = runner("repeat_second");
    for device in Device::ALL {
        let deck = pair_deck(device, small(), 7, 2);
        let one = first.run(&deck).unwrap();
        let again = second.run(&deck).unwrap();
        let other = first.run(&pair_deck(device, small(), 8, 2)).unwrap();
        println!("{}: seed 7 twice and seed 8 ran", device.name());
        assert_eq!(one.values, again.values, "the same seed must repeat exactly");
        assert_ne!(one.values, other.values, "another seed must draw again");

        // compare the instances of one run
        let pairs = read_pairs(&one, device, 7, 2).unwrap();
        for pair in &pairs {
            println!("  pair {}: dVT {:.4} mV, dbeta/beta {:.4} %", pair.pair, 1e3 * pair.delta_vt(), 1e2 * pair.delta_beta());
            assert_ne!(pair.a, pair.b);
            assert!(pair.delta_vt().abs() > 1e-6);
        }
        assert_ne!(pairs[0].a, pairs[1].a);
    }
}

// Move one gate by 5 mV on the typical models (no mismatch), so the true threshold difference is known.
fn shifted(device: Device, geometry: Geometry) -> Deck {
    let deck = pair_deck(device, geometry, 1, 1);
    let offset = match device {
        Device::HvNmos => -0.005,
        Device::HvPmos => 0.005,
    };
    let text = deck
        .text
        .replace("mos_tt_mismatch", "mos_tt")
        .replace("* device pairs\n", &format!("* device pairs\nvshift gshift g dc {offset}\n"))
        .replace("xb1 db1 g ", "xb1 db1 gshift ");
    Deck { name: format!("shift_{}", deck.name), text, ..deck }
}

#[test]
fn pure_gate_shift_reads_back_as_threshold() {
    let runner = runner("shift");
    for device in Device::ALL {
        for side in [2.0, 5.0, 10.0] {
            let geometry = Geometry { w_um: side, l_um: side };
            let outcome = runner.run(&shifted(device, geometry)).unwrap();
            let sample = read_pairs(&outcome, device, 1, 1).unwrap()[0];
            let gain = -sample.delta_vt() / 0.005;
            println!(
                "{} {}: 5 mV shift reads dVT {:.4} mV (gain {gain:.3}), dbeta/beta {:.4} %, weak dVGS {:.4} mV",
                device.name(),
                geometry.label(),
                1e3 * sample.delta_vt(),
                1e2 * sample.delta_beta(),
                1e3 * sample.delta_vgs_weak()
            );
            assert!((gain - 1.0).abs() < 0.05);
            assert!(sample.delta_beta().abs() < 1e-3);
            assert!((sample.delta_vgs_weak() + 0.005).abs() < 2e-5);
        }
    }
}

fn gates(values: &[(&str, f64)]) -> Outcome {
    let values: BTreeMap<String, Vec<f64>> = values.iter().map(|(name, value)| (name.to_string(), vec![*value])).collect();
    Outcome { name: "gates".into(), folder: PathBuf::from("build/gates_case"), values }
}

// The b side needs 0.1 mV more gate at the low source and 0.05 mV less at the high one, so
// |VGS| of a less that of b rises by 0.15 mV over the 0.5 V step: +300 ppm for NMOS. A PMOS
// gate sits below its source, so the same gate voltages read as -300 ppm.
#[test]
fn common_mode_change_matches_worked_figure_and_missing_gate_refused() {
    let full = [("low_a1", 0.9), ("low_b1", 0.9001), ("high_a1", 1.4), ("high_b1", 1.39995)];
    let nmos = read_common_mode(&gates(&full), Device::HvNmos, 1).unwrap()[0];
    let pmos = read_common_mode(&gates(&full), Device::HvPmos, 1).unwrap()[0];
    println!("worked figure +300 / -300 ppm, read: NMOS {nmos:.3} ppm, PMOS {pmos:.3} ppm");
    assert!((nmos - 300.0).abs() < 1e-6 && (pmos + 300.0).abs() < 1e-6);

    // leave out each gate in turn
    for missing in 0..full.len() {
        let values: Vec<(&str, f64)> =
            full.iter().enumerate().filter(|(index, _)| *index != missing).map(|(_, value)| *value).collect();
        let error = read_common_mode(&gates(&values), Device::HvNmos, 1).unwrap_err();
        println!("{} missing, refused: {error}", full[missing].0);
        assert!(error.0.contains("build/gates_case") && error.0.contains(full[missing].0));
    }
}

#[test]
fn missing_or_garbled_table_is_refused() {
    let missing = scratch("missing").join("mismatch.csv");
    assert_names(&MismatchTable::read(&missing).unwrap_err(), &missing);

    let garbled = Path::new("tests/cases/mismatch_garbled.csv");
    assert_names(&MismatchTable::read(garbled).unwrap_err(), garbled);

    // write each broken form
    let notice = "# Generated by `jolly-pair fit` (src/devices/mismatch.rs)\n";
    let header = "device,a_vt_pair_mv_um,a_beta_pair_pct_um,a_cm_pair_ppm_um2,samples,areas\n";
    let good = "sg13_hv_nmos,10.4,0.90,120.0,200,3\n";
    let cases = [
        ("no_notice", format!("{header}{good}")),
        ("wrong_header", format!("{notice}device,a_vt,a_beta,a_cm,samples,areas\n{good}")),
        (
            "without_common_mode",
            format!("{notice}device,a_vt_pair_mv_um,a_beta_pair_pct_um,samples,areas\nsg13_hv_nmos,10.4,0.90,200,3\n"),
        ),
        ("no_rows", format!("{notice}{header}")),
        ("short_row", format!("{notice}{header}sg13_hv_nmos,10.4,0.90,120.0,200\n")),
        ("unit_in_field", format!("{notice}{header}sg13_hv_nmos,10.4 mV,0.90,120.0,200,3\n")),
        ("negative", format!("{notice}{header}sg13_hv_nmos,-10.4,0.90,120.0,200,3\n")),
        ("common_mode_negative", format!("{notice}{header}sg13_hv_nmos,10.4,0.90,-120.0,200,3\n")),
        ("common_mode_zero", format!("{notice}{header}sg13_hv_nmos,10.4,0.90,0,200,3\n")),
        ("not_finite", format!("{notice}{header}sg13_hv_nmos,nan,0.90,120.0,200,3\n")),
        ("zero_samples", format!("{notice}{header}sg13_hv_nmos,10.4,0.90,120.0,0,3\n")),
        ("unknown_device", format!("{notice}{header}sg13_lv_nmos,10.4,0.90,120.0,200,3\n")),
        ("twice", format!("{notice}{header}{good}{good}")),
    ];
    let folder = scratch("garbled");
    for (name, text) in cases {
        let path = folder.join(format!("{name}.csv"));
        fs::write(&path, text).unwrap();
        assert_names(&MismatchTable::read(&path).unwrap_err(), &path);
    }

    // ask for a device the table lacks
    let path = folder.join("nmos_only.csv");
    fs::write(&path, format!("{notice}{header}{good}")).unwrap();
    let table = MismatchTable::read(&path).unwrap();
    assert_eq!(table.get(Device::HvNmos).unwrap().samples, 200);
    assert_names(&table.get(Device::HvPmos).unwrap_err(), &path);
}

fn spread(side: f64, sigma_vt_mv: f64) -> AreaSpread {
    AreaSpread { geometry: Geometry { w_um: side, l_um: side }, samples: Vec::new(), sigma_vt_mv, sigma_beta_pct: 0.1 }
}

fn sample(pair: usize, delta_vt: f64) -> PairSample {
    let device = |vt: f64| Transistor { vt, beta: 1e-4, vgs_weak: vt };
    PairSample { seed: 1, pair, a: device(0.6 + delta_vt), b: device(0.6) }
}

#[test]
fn picks_do_not_depend_on_order() {
    // A_VT of 10.0, 9.5 and 10.8 mV um against a fit of 10.0, so 10/10 lies farthest
    let mut spreads = vec![spread(2.0, 5.0), spread(5.0, 1.9), spread(10.0, 1.08)];
    for order in ["forward", "reversed"] {
        let farthest = farthest_area(&spreads, 10.0).unwrap();
        println!("{order}: farthest area {}", farthest.geometry.label());
        assert_eq!(farthest.geometry.w_um, 10.0);
        spreads.reverse();
    }

    // the same with the farthest below the fit
    let mut spreads = vec![spread(2.0, 4.6), spread(5.0, 2.04), spread(10.0, 1.0)];
    for order in ["forward", "reversed"] {
        let farthest = farthest_area(&spreads, 10.0).unwrap();
        println!("{order}: farthest area {}", farthest.geometry.label());
        assert_eq!(farthest.geometry.w_um, 2.0);
        spreads.reverse();
    }

    // largest offset of either sign
    let mut samples = vec![sample(1, 3e-3), sample(2, -5e-3), sample(3, 4e-3)];
    for order in ["forward", "reversed"] {
        let largest = largest_offset(&samples).unwrap();
        println!("{order}: largest offset in pair {}", largest.pair);
        assert_eq!(largest.pair, 2);
        samples.reverse();
    }
    // common-mode lengths at 114, 122 and 112 ppm um2 against a fit of 116, so 0.85 um lies farthest
    let mut lengths = vec![length(0.6, 114.0), length(0.85, 122.0), length(1.0, 112.0)];
    for order in ["forward", "reversed"] {
        let farthest = farthest_length(&lengths, 116.0).unwrap();
        println!("{order}: farthest common-mode length {} um", farthest.l_um);
        assert_eq!(farthest.l_um, 0.85);
        lengths.reverse();
    }

    // the same with the farthest below the fit
    let mut lengths = vec![length(0.6, 104.0), length(0.85, 118.0), length(1.0, 115.0)];
    for order in ["forward", "reversed"] {
        let farthest = farthest_length(&lengths, 116.0).unwrap();
        println!("{order}: farthest common-mode length {} um", farthest.l_um);
        assert_eq!(farthest.l_um, 0.6);
        lengths.reverse();
    }
    assert!(farthest_area(&[], 10.0).is_none());
    assert!(farthest_length(&[], 116.0).is_none());
    assert!(largest_offset(&[]).is_none());
}

// a length whose spread gives the coefficient asked for
fn length(l_um: f64, a_cm: f64) -> LengthSpread {
    LengthSpread { l_um, changes_ppm: Vec::new(), sigma_ppm: a_cm / (l_um * l_um) }
}

#[test]
fn fit_through_the_origin_and_spread() {
    let points: Vec<(f64, f64)> = [2.0f64, 5.0, 10.0].iter().map(|side| (1.0 / side, 9.9 / side)).collect();
    assert!((through_origin(&points) - 9.9).abs() < 1e-12);
    assert!((standard_deviation(&[1.0, 2.0, 3.0, 4.0]) - (5.0f64 / 3.0).sqrt()).abs() < 1e-12);

    // fit three areas that follow the area law exactly
    let spreads = vec![spread(2.0, 4.95), spread(5.0, 1.98), spread(10.0, 0.99)];
    let lengths = vec![length(0.6, 116.0), length(0.85, 116.0), length(1.0, 116.0)];
    let fit = MismatchFit::from_spreads(Device::HvNmos, &spreads, &lengths);
    println!("exact areas fit to {:.4} mV um, exact lengths to {:.4} ppm um2", fit.a_vt_pair_mv_um, fit.a_cm_pair_ppm_um2);
    assert!((fit.a_vt_pair_mv_um - 9.9).abs() < 1e-9);
    assert!((fit.sigma_vt_mv(Geometry { w_um: 40.0, l_um: 0.85 }) - 9.9 / 34f64.sqrt()).abs() < 1e-9);
    assert!((fit.a_cm_pair_ppm_um2 - 116.0).abs() < 1e-9);
    assert!((fit.sigma_cm_ppm(0.5) - 464.0).abs() < 1e-9, "half the length, four times the spread");
}

#[test]
fn every_deck_has_its_own_seed() {
    let plan = Plan::standard();
    let mut seeds = Vec::new();
    for device in 0..plan.devices.len() {
        for geometry in 0..plan.geometries.len() {
            seeds.extend((0..plan.decks_per_area).map(|deck| plan.seed(device, geometry, deck)));
        }
        for length in 0..plan.lengths_um.len() {
            seeds.extend((0..plan.decks_per_area).map(|deck| plan.common_mode_seed(device, length, deck)));
        }
    }
    let count = seeds.len();
    seeds.sort_unstable();
    seeds.dedup();
    println!("{count} decks, {} seeds", seeds.len());
    assert_eq!(seeds.len(), count);
}
