// Device fitting

use std::fs;
use std::path::{Path, PathBuf};

use jolly_pair::comparator::Kind;
use jolly_pair::devices::square_law::{self, lambda, square_law, SquareLaw};
use jolly_pair::devices::sweep::Case;
use jolly_pair::devices::table::greatest_index;
use jolly_pair::devices::{fit_with, SummaryRow, SweepPlan, Table};
use jolly_pair::spice::runner::{Deck, Runner};

const WIDTH_UM: f64 = 5.0;

fn folder(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("fit").join(name);
    let _ = fs::remove_dir_all(&folder);
    folder
}

fn small_plan() -> SweepPlan {
    SweepPlan {
        corners: vec!["tt".into()],
        temps_c: vec![27],
        lengths_um: vec![0.85, 1.0, 1.5],
        vsb: vec![0.0, 0.4, 0.8],
        ..SweepPlan::default()
    }
}

// Build a reduced table set through the same path as `jolly-pair fit`.
fn build(name: &str, plan: &SweepPlan) -> (PathBuf, Vec<SummaryRow>) {
    let root = folder(name);
    let runner = Runner::new(&root.join("runs")).expect("the kit's start-up file is installed");
    let tables = root.join("tables");
    let rows = fit_with(&runner, plan, &tables, &root.join("summary.csv")).unwrap();
    println!("{name}: built {} tables and {} summary rows in {}", plan.cases().len(), rows.len(), tables.display());
    (root, rows)
}

fn table(root: &Path, device: Kind) -> Table {
    Table::open(&root.join("tables"), device, "tt", 27).unwrap()
}

fn within(name: &str, value: f64, reference: f64, tolerance: f64) {
    let error = (value - reference).abs() / reference.abs();
    println!("  {name}: {value:.6e} against {reference:.6e} ({:+.3}%)", 100.0 * (value - reference) / reference);
    assert!(error <= tolerance, "{name}: {value} differs from {reference} by more than {}%", 100.0 * tolerance);
}

// One operating point of one device, by magnitudes, in a deck of its own.
fn operating_point(root: &Path, device: Kind, l_um: f64, vgs: f64, vds: f64, vsb: f64) -> (f64, f64, f64) {
    let model = device.model();
    let (top, gate, drain, body) = match device {
        Kind::Nmos => (0.0, "g top", "d top", "top b"),
        Kind::Pmos => (3.3, "top g", "top d", "b top"),
    };
    let output = |name: &str| format!("@n.x1.n{model}[{name}]");
    let text = format!(
        "* {model} operating point check\n\n\
         * models\n.lib cornerMOShv.lib mos_tt\n.temp 27\n\n\
         * bias\nvtop top 0 dc {top}\nvgate {gate} dc {vgs}\nvdrain {drain} dc {vds}\nvbody {body} dc {vsb}\n\n\
         * device\nx1 d g top b {model} w={WIDTH_UM}u l={l_um}u ng=1\n\n\
         .control\nsave {} {} {}\nop\n\
         let id = abs({})\nlet gm_id = abs({}) / id\nlet gds_id = {} / id\nlet id_per_w = id / {WIDTH_UM}\n\
         print gm_id\nprint gds_id\nprint id_per_w\n.endc\n.end\n",
        output("ids"),
        output("gm"),
        output("gds"),
        output("ids"),
        output("gm"),
        output("gds"),
    );
    let runner = Runner::new(&root.join("checks")).unwrap();
    let outcome = runner.run(&Deck::new(&format!("op_{model}"), &text, &["gm_id", "gds_id", "id_per_w"])).unwrap();
    (outcome.value("gm_id").unwrap(), outcome.value("gds_id").unwrap(), outcome.value("id_per_w").unwrap())
}

#[test]
fn table_agrees_with_a_second_simulation() {
    let (root, _) = build("second_simulation", &small_plan());

    // Every coordinate but L lies between grid nodes, and both points sit in moderate inversion.
    for (device, vgs) in [(Kind::Nmos, 0.725), (Kind::Pmos, 0.875)] {
        let (l_um, vds, vsb) = (1.0, 1.1, 0.2);
        let point = table(&root, device).at(l_um, vgs, vds, vsb).unwrap();
        let (gm_id, gds_id, id_per_w) = operating_point(&root, device, l_um, vgs, vds, vsb);
        println!(
            "{} at L {l_um} um, VGS {vgs} V, VDS {vds} V, VSB {vsb} V (table against operating point):",
            device.model()
        );
        within("gm/ID", point.gm_id, gm_id, 0.02);
        within("gds/ID", point.gds_id, gds_id, 0.02);
        within("ID/W", point.id_per_w, id_per_w, 0.02);
    }
}

#[test]
fn kn_agrees_with_a_two_point_hand_calculation() {
    let (root, rows) = build("hand_calculation", &small_plan());
    for device in [Kind::Nmos, Kind::Pmos] {
        let row = rows.iter().find(|row| row.device == device && row.l_um == 1.0).unwrap();
        let table = table(&root, device);

        // take two swept points near the ends of the fit window
        let index = |axis: &[f64], value: f64| axis.iter().position(|node| (node - value).abs() < 1e-9).unwrap();
        let nearest = |vgs: f64| {
            (0..table.vgs.len())
                .min_by(|a, b| (table.vgs[*a] - vgs).abs().total_cmp(&(table.vgs[*b] - vgs).abs()))
                .unwrap()
        };
        let (length, drain, body) = (index(&table.lengths_um, 1.0), index(&table.vds, 3.3), index(&table.vsb, 0.0));
        let swept = |gate: usize| table.node(length, body, drain, gate);
        let (low, high) = (swept(nearest(row.vt_v + 0.35)), swept(nearest(row.vt_v + 0.75)));
        let (id_low, id_high, low, high) = (low.id_per_w * WIDTH_UM, high.id_per_w * WIDTH_UM, low.vgs, high.vgs);

        // solve the square law through both
        let root_factor = (id_high.sqrt() - id_low.sqrt()) / (high - low);
        let kn = 2.0 * root_factor * root_factor;
        let vt = low - id_low.sqrt() / root_factor;
        println!(
            "{}: ID {id_low:.4e} A at {low:.3} V and {id_high:.4e} A at {high:.3} V give VT {vt:.4} V, against the fit's {:.4} V",
            device.model(),
            row.vt_v
        );
        within("Kn for W/L of the table", row.kn_table_wl_ua_per_v2 * 1e-6, kn, 0.05);
        within("Kn for W/L = 1", row.kn_wl1_ua_per_v2 * 1e-6, kn * row.l_um / WIDTH_UM, 0.05);
        assert!((vt - row.vt_v).abs() < 0.03, "VT {vt} from two points is far from the fit's {}", row.vt_v);
        assert!(row.lambda_per_v > 0.0 && row.lambda_per_v < 1.0, "lambda {} is implausible", row.lambda_per_v);
    }

    // read the summary back
    let read = square_law::read_summary(&root.join("summary.csv")).unwrap();
    assert_eq!(read.len(), rows.len());
    let first_line = fs::read_to_string(root.join("summary.csv")).unwrap().lines().next().unwrap().to_string();
    println!("summary opens with: {first_line}");
    assert!(
        first_line.starts_with('#') && first_line.contains("jolly-pair fit") && first_line.contains("src/devices/")
    );
}

#[test]
fn bad_tables_and_points_are_refused() {
    let plan = SweepPlan { devices: vec![Kind::Nmos], lengths_um: vec![1.0, 2.0], ..small_plan() };
    let (root, _) = build("refusals", &plan);
    let tables = root.join("tables");
    let table = table(&root, Kind::Nmos);

    // a corner that was not built
    let error = Table::open(&tables, Kind::Nmos, "ff", 27).unwrap_err();
    println!("missing corner: {error}");
    assert!(error.0.contains("ff") && error.0.contains("sg13_hv_nmos_ff_27c.csv"));

    // missing and garbled files
    for name in ["tests/cases/fit_absent.csv", "tests/cases/fit_garbled.csv"] {
        let error = Table::load(Path::new(name)).unwrap_err();
        println!("{name}: {error}");
        assert!(error.0.contains(name));
    }
    for name in ["tests/cases/fit_absent.csv", "tests/cases/fit_garbled.csv"] {
        let error = square_law::read_summary(Path::new(name)).unwrap_err();
        println!("{name} as a summary: {error}");
        assert!(error.0.contains(name));
    }
    let garbled = Path::new("tests/cases/fit_garbled_sweep.txt");
    let tiny = SweepPlan {
        lengths_um: vec![1.0],
        vgs_step: 0.5,
        vgs_max: 1.0,
        vds: vec![3.3],
        vsb: vec![0.0],
        ..plan.clone()
    };
    let case = Case { device: Kind::Nmos, corner: "tt".into(), temp_c: 27 };
    let error = tiny.read_sweep(&case, garbled, &root.join("garbled.csv")).unwrap_err();
    println!("garbled sweep: {error}");
    assert!(error.0.contains("fit_garbled_sweep.txt") && error.0.contains("line 3"));

    // points just outside every edge
    for (l_um, vgs, vds, vsb, axis) in [
        (0.99, 1.0, 1.0, 0.0, "L must be within 1 to 2 um"),
        (2.01, 1.0, 1.0, 0.0, "L must be within 1 to 2 um"),
        (1.0, -0.01, 1.0, 0.0, "VGS must be within 0 to 3.3 V"),
        (1.0, 3.31, 1.0, 0.0, "VGS must be within 0 to 3.3 V"),
        (1.0, 1.0, 0.04, 0.0, "VDS must be within 0.05 to 3.3 V"),
        (1.0, 1.0, 3.31, 0.0, "VDS must be within 0.05 to 3.3 V"),
        (1.0, 1.0, 1.0, -0.01, "VSB must be within 0 to 0.8 V"),
        (1.0, 1.0, 1.0, 0.81, "VSB must be within 0 to 0.8 V"),
        (1.0, f64::NAN, 1.0, 0.0, "VGS must be within"),
    ] {
        let error = table.at(l_um, vgs, vds, vsb).unwrap_err();
        println!("outside: {error}");
        assert!(error.0.contains(axis) && error.0.contains(&format!("L {l_um} um, VGS {vgs} V")), "{error}");
    }

    // points just inside the edges
    for (l_um, vgs, vds, vsb) in
        [(1.0, 0.0, 0.05, 0.0), (2.0, 3.3, 3.3, 0.8), (1.0 + 1e-12, 3.3 - 1e-12, 0.05 + 1e-12, 0.8 - 1e-12)]
    {
        let point = table.at(l_um, vgs, vds, vsb).unwrap();
        println!("inside: L {l_um} um, VGS {vgs} V, VDS {vds} V, VSB {vsb} V gives gm/ID {:.4} /V", point.gm_id);
        assert!(point.gm_id.is_finite() && point.id_per_w > 0.0);
    }

    // gm/ID requests beyond the curve
    for gm_id in [60.0, 0.01] {
        let error = table.at_gm_id(1.0, gm_id, 1.2, 0.0).unwrap_err();
        println!("gm/ID {gm_id}: {error}");
        assert!(error.0.contains(&format!("gm/ID {gm_id} /V")) && error.0.contains("sg13_hv_nmos_tt_27c.csv"));
    }
}

#[test]
fn gm_id_lookup_returns_the_bias() {
    let plan = SweepPlan { devices: vec![Kind::Pmos], lengths_um: vec![1.0, 2.0, 4.0], ..small_plan() };
    let (root, _) = build("lookup", &plan);
    let table = table(&root, Kind::Pmos);
    for (l_um, vgs) in [(1.0, 0.9), (3.0, 1.3), (2.0, 1.9)] {
        let point = table.at(l_um, vgs, 1.0, 0.2).unwrap();
        let found = table.at_gm_id(l_um, point.gm_id, 1.0, 0.2).unwrap();
        println!("L {l_um} um: gm/ID {:.4} /V found at VGS {:.6} V, set at {vgs} V", point.gm_id, found.vgs);
        assert!((found.vgs - vgs).abs() < 1e-6);
        assert!((found.id_per_w / point.id_per_w - 1.0).abs() < 1e-6);
    }
}

#[test]
fn nodes_in_any_order_give_the_same_table() {
    let plan = SweepPlan { devices: vec![Kind::Nmos], lengths_um: vec![1.0, 2.0], ..small_plan() };
    let (root, _) = build("order", &plan);
    let path = root.join("tables/sg13_hv_nmos_tt_27c.csv");

    // reverse the data rows
    let text = fs::read_to_string(&path).unwrap();
    let (head, data): (Vec<&str>, Vec<&str>) =
        text.lines().partition(|line| line.starts_with('#') || line.starts_with("l_um"));
    let reversed = format!("{}\n{}\n", head.join("\n"), data.iter().rev().copied().collect::<Vec<_>>().join("\n"));
    let copy = root.join("reversed.csv");
    fs::write(&copy, reversed).unwrap();

    let (forward, backward) = (Table::load(&path).unwrap(), Table::load(&copy).unwrap());
    assert_eq!(
        (&forward.lengths_um, &forward.vgs, &forward.vds, &forward.vsb),
        (&backward.lengths_um, &backward.vgs, &backward.vds, &backward.vsb)
    );
    for (l_um, vgs, vds, vsb) in [(1.3, 0.71, 0.9, 0.1), (2.0, 3.3, 3.3, 0.8)] {
        assert_eq!(forward.at(l_um, vgs, vds, vsb).unwrap(), backward.at(l_um, vgs, vds, vsb).unwrap());
    }
    println!("{} nodes read forward and reversed give the same axes and values", forward.points());
}

#[test]
fn picks_do_not_depend_on_order() {
    // greatest value
    for values in [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0]] {
        assert_eq!(values[greatest_index(&values).unwrap()], 3.0);
    }
    assert_eq!(greatest_index(&[f64::NAN, 1.0]), Some(1));

    // A known square law with a soft start and mobility loss gives back its VT and Kn in either order.
    let (vt, kn, theta) = (0.7, 200e-6, 0.05);
    let points: Vec<(f64, f64)> = (0..=132)
        .map(|step| {
            let vgs = step as f64 * 0.025;
            let overdrive = 0.05 * (1.0 + ((vgs - vt) / 0.05).exp()).ln();
            (vgs, kn / 2.0 * overdrive * overdrive / (1.0 + theta * overdrive))
        })
        .collect();
    let reversed: Vec<(f64, f64)> = points.iter().rev().copied().collect();
    let (forward, backward): (SquareLaw, SquareLaw) = (square_law(&points).unwrap(), square_law(&reversed).unwrap());
    println!(
        "synthetic square law: VT {:.4} V, Kn {:.2} uA/V2 over {:.3} to {:.3} V ({} points)",
        forward.vt,
        forward.kn * 1e6,
        forward.window.0,
        forward.window.1,
        forward.points
    );
    assert_eq!(forward, backward);
    assert!((forward.vt - vt).abs() < 0.03 && (forward.kn / kn - 1.0).abs() < 0.08);

    // lambda in either order
    let saturation: Vec<(f64, f64)> =
        [0.5, 1.2, 1.8, 2.5, 3.3].iter().map(|vds| (*vds, 1e-6 * (1.0 + 0.05 * vds))).collect();
    let reversed: Vec<(f64, f64)> = saturation.iter().rev().copied().collect();
    assert_eq!(lambda(&saturation).unwrap(), lambda(&reversed).unwrap());
    assert!((lambda(&saturation).unwrap() - 0.05).abs() < 1e-9);
    println!("lambda of a known line: {}", lambda(&saturation).unwrap());
}
