// Monitor fast-ramp bench and its fault patch

use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;

use jolly_pair::spice::runner::{Deck, Outcome, Runner};
use jolly_pair::Error;

// Run one deck at a time from this file, whatever the number of test threads.
static SIMULATOR: Mutex<()> = Mutex::new(());

const DELAYS: [&str; 3] = ["rising_us", "falling_us", "edges"];
const SCRIPT: &str = "tests/faults/make_monitor_fast_patch.py";
const PATCH: &str = "tests/faults/ok_pulldown_long.patch";

fn root() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("monitor_fast")
}

// Put the kit models, the parameters and the cell in front of the bench, as the sign-off run does.
fn run_fast(name: &str, cell: &str, vref: f64, expect: &[&str]) -> Result<Outcome, Error> {
    let text = fs::read_to_string("benches/monitor/fast.sp").unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let header = format!(".lib cornerMOShv.lib mos_tt\n.param vdd=3.3 vref={vref} ibias=200n cload=1p");
    let deck = format!("{title}\n{header}\n{cell}\n{body}");
    let runner = Runner::new(&root()).unwrap();
    let _turn = SIMULATOR.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    println!("running {name}");
    runner.run(&Deck::new(name, &deck, expect))
}

fn log(name: &str) -> String {
    fs::read_to_string(root().join(name).join("output.log")).unwrap()
}

fn near(measured: f64, expected: f64, tolerance: f64) -> bool {
    (measured - expected).abs() <= tolerance
}

// Stand-in whose ok rises after `rising` and falls after `falling`, both in us
fn delayed(rising: f64, falling: f64) -> String {
    let (early, late, combine) = if rising <= falling { (rising, falling, "max") } else { (falling, rising, "min") };
    fs::read_to_string("tests/cases/monitor_fast_delay.spice")
        .unwrap()
        .replace("EARLY", &format!("{early}u"))
        .replace("LATE", &format!("{late}u"))
        .replace("COMBINE", combine)
}

fn glitch(lower: f64, upper: f64) -> String {
    fs::read_to_string("tests/cases/monitor_fast_glitch.spice")
        .unwrap()
        .replace("LOWER", &lower.to_string())
        .replace("UPPER", &upper.to_string())
}

// Hand delays of the stand-in divider of 51, 34 and 2 units on the 1 V/us ramp
fn hand(vref: f64, rising: f64, falling: f64) -> (f64, f64) {
    let rising_threshold = vref * 85.0 / 34.0;
    let falling_threshold = vref * 87.0 / 36.0;
    (rising_threshold - 3.0 + rising, 2.9 - falling_threshold + falling)
}

#[test]
fn fast_bench_reads_known_delays() {
    // Unequal delays in both orders, so a swapped edge reads the other delay.
    for (rising, falling) in [(2.0, 3.5), (4.5, 1.5)] {
        let name = format!("fast_{rising}_{falling}");
        let outcome = run_fast(&name, &delayed(rising, falling), 1.2, &DELAYS).unwrap();
        let rising_us = outcome.value("rising_us").unwrap();
        let falling_us = outcome.value("falling_us").unwrap();
        println!("  delays {rising} us and {falling} us read {rising_us:.5} us and {falling_us:.5} us");
        assert!(near(rising_us, rising, 0.01 * rising), "rising delay within 1%");
        assert!(near(falling_us, falling, 0.01 * falling), "falling delay within 1%");
        assert!(
            !near(rising_us, falling, 0.01 * falling) && !near(falling_us, rising, 0.01 * rising),
            "swapped edges fail"
        );
        assert_eq!(outcome.value("edges").unwrap(), 2.0, "one rising and one falling edge");
    }
}

#[test]
fn fast_bench_reads_delays_either_side_of_the_limits() {
    // The rows allow 10 us rising and 5 us falling; each pair sits 1% inside or outside both.
    for (rising, falling, inside) in [(9.9, 4.95, true), (10.1, 5.05, false)] {
        let name = format!("fast_limit_{rising}_{falling}");
        let outcome = run_fast(&name, &delayed(rising, falling), 1.2, &DELAYS).unwrap();
        let rising_us = outcome.value("rising_us").unwrap();
        let falling_us = outcome.value("falling_us").unwrap();
        println!("  delays {rising} us and {falling} us read {rising_us:.5} us and {falling_us:.5} us");
        assert!(near(rising_us, rising, 0.01), "rising delay within 10 ns");
        assert!(near(falling_us, falling, 0.01), "falling delay within 10 ns");
        assert_eq!(rising_us <= 10.0, inside, "rising delay on the right side of 10 us");
        assert_eq!(falling_us <= 5.0, inside, "falling delay on the right side of 5 us");
        assert_eq!(outcome.value("edges").unwrap(), 2.0);
    }
}

#[test]
fn fast_bench_reads_an_early_edge_as_a_negative_delay() {
    // At 1.16 V ok rises 100 ns before vdd reaches 3.00 V; at 1.24 V it falls 97 ns before vdd reaches 2.90 V.
    for vref in [1.16, 1.24] {
        let (rising, falling) = (0.01, 0.02);
        let (rising_hand, falling_hand) = hand(vref, rising, falling);
        let name = format!("fast_early_{vref}");
        let outcome = run_fast(&name, &delayed(rising, falling), vref, &DELAYS).unwrap();
        let rising_us = outcome.value("rising_us").unwrap();
        let falling_us = outcome.value("falling_us").unwrap();
        println!("  vref {vref} V: rising {rising_us:.5} us against {rising_hand:.5} us, falling {falling_us:.5} us against {falling_hand:.5} us");
        assert!(near(rising_us, rising_hand, 0.002), "rising delay within 2 ns");
        assert!(near(falling_us, falling_hand, 0.002), "falling delay within 2 ns");
        assert_eq!(rising_us < 0.0, vref < 1.2, "only an early rise reads negative");
        assert_eq!(falling_us < 0.0, vref > 1.2, "only an early fall reads negative");
        assert_eq!(outcome.value("edges").unwrap(), 2.0);
    }
}

#[test]
fn fast_bench_counts_a_start_up_glitch() {
    // A glitch that ends above 1 V adds its falling edge, and one wholly above 1 V adds both edges.
    for (lower, upper, edges) in [(0.3, 0.6, 2.0), (0.9, 1.1, 3.0), (1.02, 1.1, 4.0)] {
        let name = format!("fast_glitch_{lower}_{upper}");
        let outcome = run_fast(&name, &glitch(lower, upper), 1.2, &DELAYS).unwrap();
        let counted = outcome.value("edges").unwrap();
        let rising_us = outcome.value("rising_us").unwrap();
        let falling_us = outcome.value("falling_us").unwrap();
        println!(
            "  glitch from {lower} V to {upper} V: {counted} edges, delays {rising_us:.5} us and {falling_us:.5} us"
        );
        assert_eq!(counted, edges);
        assert!(near(rising_us, 1.0, 0.01) && near(falling_us, 1.0, 0.01), "the glitch leaves both delays at 1 us");
    }
}

#[test]
fn fast_bench_without_a_fall_prints_no_falling_delay() {
    // At 1.1 V the falling threshold is 2.658 V, under the ramp's 2.70 V floor, and ok rises 50 ns after 3.00 V.
    let (rising_hand, _) = hand(1.1, 0.3, 1.0);
    let outcome = run_fast("fast_no_fall", &delayed(0.3, 1.0), 1.1, &["rising_us", "edges"]).unwrap();
    let rising_us = outcome.value("rising_us").unwrap();
    println!(
        "  no fall prints {:?}, rising {rising_us:.5} us against {rising_hand:.5} us",
        outcome.values.keys().collect::<Vec<_>>()
    );
    assert!(near(rising_us, rising_hand, 0.002));
    assert!(!outcome.values.contains_key("falling_us"), "no falling delay");
    assert_eq!(outcome.value("edges").unwrap(), 1.0);
    assert!(log("fast_no_fall").contains("ok never fell through vdd/2 after vdd passed the falling target"));

    // Tie ok to each rail, so no edge is found at all.
    let template = fs::read_to_string("tests/cases/monitor_fast_stuck.spice").unwrap();
    for (tie, rising_note, falling_note) in [
        ("vdd", "ok was high from below 1 V", "ok never fell through vdd/2"),
        ("vss", "ok never rose through vdd/2", "ok was low at the peak of vdd"),
    ] {
        let name = format!("fast_stuck_{tie}");
        let outcome = run_fast(&name, &template.replace("TIE", tie), 1.2, &["edges"]).unwrap();
        println!("  ok tied to {tie} prints {:?}", outcome.values.keys().collect::<Vec<_>>());
        assert!(!outcome.values.contains_key("rising_us") && !outcome.values.contains_key("falling_us"));
        assert_eq!(outcome.value("edges").unwrap(), 0.0);
        let text = log(&name);
        assert!(text.contains(rising_note) && text.contains(falling_note), "the bench says why");
    }
}

#[test]
fn fast_bench_without_a_good_monitor_fails() {
    let error = run_fast("fast_no_cell", "", 1.2, &["edges"]).expect_err("no monitor cell");
    println!("  no cell: {error}");
    let misnamed = delayed(2.0, 3.5).replace("monitor", "monitor_old");
    let error = run_fast("fast_misnamed", &misnamed, 1.2, &["edges"]).expect_err("misnamed cell");
    println!("  misnamed cell: {error}");
    let garbled = fs::read_to_string("tests/cases/monitor_fast_delay.spice").unwrap();
    let error = run_fast("fast_garbled", &garbled, 1.2, &["edges"]).expect_err("placeholders left in the cell");
    println!("  garbled cell: {error}");
}

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("monitor_fast_patch").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn make_patch(schematic: &Path, out: &Path) -> Output {
    Command::new("python3")
        .arg(SCRIPT)
        .arg("--schematic")
        .arg(schematic)
        .arg("--out")
        .arg(out)
        .output()
        .expect("python3 runs")
}

#[test]
fn the_committed_fast_patch_is_what_the_script_writes() {
    let out = scratch("committed").join("patch");
    let run = make_patch(Path::new("cells/monitor.sch"), &out);
    assert!(run.status.success(), "{}", String::from_utf8_lossy(&run.stderr));
    let written = fs::read_to_string(&out).unwrap();
    let committed = fs::read_to_string(PATCH).unwrap();
    assert_eq!(written, committed, "rerun {SCRIPT}");
    assert!(written.starts_with("Deliberate test bug"));

    // Only the pull-down's line changes, and only its length.
    let removed: Vec<&str> = written.lines().filter(|line| line.starts_with("-C ")).collect();
    let added: Vec<&str> = written.lines().filter(|line| line.starts_with("+C ")).collect();
    assert_eq!((removed.len(), added.len()), (1, 1));
    assert!(removed[0].contains("name=Msecond_nmos l=0.45u ") && added[0].contains("name=Msecond_nmos l=450u "));
    assert_eq!(removed[0][1..].replace("l=0.45u", "l=450u"), added[0][1..]);
    println!("  the patch changes {}", &removed[0][1..]);
}

#[test]
fn the_fast_patch_lengthens_only_the_ok_pulldown() {
    let folder = scratch("applied");
    fs::create_dir_all(folder.join("cells")).unwrap();
    for file in ["monitor.sch", "comparator.sym", "comparator.spice"] {
        fs::copy(Path::new("cells").join(file), folder.join("cells").join(file)).unwrap();
    }
    let patch = fs::canonicalize(PATCH).unwrap();
    let applied =
        Command::new("patch").arg("-p1").arg("-i").arg(&patch).current_dir(&folder).output().expect("patch runs");
    assert!(applied.status.success(), "{}", String::from_utf8_lossy(&applied.stdout));

    // netlist the patched copy
    let out = folder.join("cells/monitor.spice");
    let run = Command::new("scripts/monitor_netlist.sh")
        .arg(folder.join("cells/monitor.sch"))
        .arg(&out)
        .output()
        .expect("the script runs");
    assert!(run.status.success(), "{}{}", String::from_utf8_lossy(&run.stdout), String::from_utf8_lossy(&run.stderr));
    let faulty = fs::read_to_string(&out).unwrap();
    let clean = fs::read_to_string("cells/monitor.spice").unwrap();

    // Only the pull-down's line differs, and only in its length.
    let body = |text: &str| text.lines().filter(|line| !line.starts_with('*')).map(str::to_string).collect::<Vec<_>>();
    let (faulty_lines, clean_lines) = (body(&faulty), body(&clean));
    assert_eq!(faulty_lines.len(), clean_lines.len());
    let changed: Vec<(&String, &String)> =
        clean_lines.iter().zip(&faulty_lines).filter(|(clean, faulty)| clean != faulty).collect();
    println!("  changed lines: {changed:?}");
    assert_eq!(changed.len(), 1);
    assert!(changed[0].0.starts_with("XMsecond_nmos ok okb vss vss "));
    assert_eq!(changed[0].0.replace(" l=0.45u ", " l=450u "), *changed[0].1);
}

#[test]
fn the_fast_patch_script_refuses_a_schematic_it_cannot_read() {
    let folder = scratch("refused");
    let schematic = fs::read_to_string("cells/monitor.sch").unwrap();
    let line = schematic.lines().find(|line| line.contains("{name=Msecond_nmos ")).unwrap().to_string();
    let cases = [
        ("missing", None, "is missing"),
        ("no_pulldown", Some(schematic.replace("name=Msecond_nmos", "name=Mlast_nmos")), "has no NMOS Msecond_nmos"),
        ("twice", Some(schematic.replace(&line, &format!("{line}\n{line}"))), "2 instances named Msecond_nmos"),
        ("no_length", Some(schematic.replace(&line, &line.replace(" l=0.45u", ""))), "expected one l="),
        ("nanometres", Some(schematic.replace(&line, &line.replace("l=0.45u", "l=450n"))), "is not in um"),
        ("zero", Some(schematic.replace(&line, &line.replace("l=0.45u", "l=0u"))), "is not positive"),
    ];
    for (name, text, reason) in cases {
        let path = folder.join(format!("{name}.sch"));
        if let Some(text) = &text {
            assert_ne!(text, &schematic, "case {name} changes the schematic");
            fs::write(&path, text).unwrap();
        }
        let out = folder.join(format!("{name}.patch"));
        let run = make_patch(&path, &out);
        let message = String::from_utf8_lossy(&run.stderr);
        println!("  {name}: {}", message.trim());
        assert!(!run.status.success(), "case {name} must fail");
        assert!(message.contains(reason), "case {name} says {reason:?}");
        assert!(!out.exists(), "case {name} writes no patch");
    }
}
