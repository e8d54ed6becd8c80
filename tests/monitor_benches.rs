// Monitor bench decks on stand-ins of known figures

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use jolly_pair::spice::runner::{Deck, Outcome, Runner};
use jolly_pair::Error;

// Run one deck at a time from this file, whatever the number of test threads.
static SIMULATOR: Mutex<()> = Mutex::new(());

const THRESHOLDS: [&str; 3] = ["rising_v", "falling_v", "hysteresis_mv"];

fn root() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("monitor_benches")
}

// Put the kit models, the parameters and the cell in front of a bench, as the sign-off run does.
fn run_bench(bench: &str, name: &str, cell: &str, vdd: f64, vref: f64, expect: &[&str]) -> Result<Outcome, Error> {
    let text = fs::read_to_string(format!("benches/monitor/{bench}.sp")).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let header = format!(".lib cornerMOShv.lib mos_tt\n.param vdd={vdd} vref={vref} ibias=200n cload=1p");
    let deck = format!("{title}\n{header}\n{cell}\n{body}");
    let runner = Runner::new(&root()).unwrap();
    let _turn = SIMULATOR.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    runner.run(&Deck::new(name, &deck, expect))
}

fn log(name: &str) -> String {
    fs::read_to_string(root().join(name).join("output.log")).unwrap()
}

fn near(measured: f64, expected: f64, tolerance: f64) -> bool {
    (measured - expected).abs() <= tolerance
}

fn ideal(top: u32, mid: u32, low: u32) -> String {
    fs::read_to_string("tests/cases/monitor_ideal.spice")
        .unwrap()
        .replace("TOP", &top.to_string())
        .replace("MID", &mid.to_string())
        .replace("LOW", &low.to_string())
}

fn glitch(lower: f64, upper: f64) -> String {
    fs::read_to_string("tests/cases/monitor_glitch.spice")
        .unwrap()
        .replace("LOWER", &lower.to_string())
        .replace("UPPER", &upper.to_string())
}

fn load(ohms: &str, sink: &str, level: f64) -> String {
    fs::read_to_string("tests/cases/monitor_load.spice")
        .unwrap()
        .replace("LOAD", ohms)
        .replace("SINK", sink)
        .replace("LEVEL", &level.to_string())
}

// Hand thresholds of a divider: falling with the switch open, rising with the low segment shorted
fn hand(top: u32, mid: u32, low: u32, vref: f64) -> (f64, f64) {
    let (top, mid, low) = (top as f64, mid as f64, low as f64);
    (vref * (top + mid) / mid, vref * (top + mid + low) / (mid + low))
}

fn check_thresholds(outcome: &Outcome, rising_hand: f64, falling_hand: f64) {
    let rising = outcome.value("rising_v").unwrap();
    let falling = outcome.value("falling_v").unwrap();
    let hysteresis = outcome.value("hysteresis_mv").unwrap();
    let hysteresis_hand = (rising_hand - falling_hand) * 1e3;
    println!(
        "  rising {rising:.6} V ({:+.1} uV), falling {falling:.6} V ({:+.1} uV), hysteresis {hysteresis:.4} mV against {hysteresis_hand:.4} mV",
        (rising - rising_hand) * 1e6,
        (falling - falling_hand) * 1e6
    );
    assert!(near(rising, rising_hand, 1e-3), "rising threshold within 1 mV");
    assert!(near(falling, falling_hand, 1e-3), "falling threshold within 1 mV");
    assert!(near(hysteresis, hysteresis_hand, 1.0), "hysteresis within 1 mV");
    assert!(!near(rising, falling_hand, 1e-3) && !near(falling, rising_hand, 1e-3), "swapped thresholds fail");
}

#[test]
fn slow_bench_reads_known_thresholds() {
    for (top, mid, low, vref) in [(51, 34, 2, 1.2), (40, 25, 3, 1.2), (30, 20, 1, 1.25)] {
        let (rising_hand, falling_hand) = hand(top, mid, low, vref);
        println!("counts {top}, {mid}, {low} at vref {vref} V: rising {rising_hand:.6} V, falling {falling_hand:.6} V from the divider formula");
        assert!(2.7 < falling_hand && rising_hand < 3.6, "both thresholds lie on the ramp");

        let name = format!("slow_{top}_{mid}_{low}");
        let outcome = run_bench("slow", &name, &ideal(top, mid, low), 3.3, vref, &THRESHOLDS).unwrap();
        check_thresholds(&outcome, rising_hand, falling_hand);
        assert_eq!(outcome.value("edges").unwrap(), 2.0, "one rising and one falling edge");
    }
}

#[test]
fn slow_bench_without_a_crossing_prints_no_threshold() {
    let template = fs::read_to_string("tests/cases/monitor_stuck.spice").unwrap();
    for tie in ["vss", "vdd"] {
        let name = format!("slow_stuck_{tie}");
        let cell = template.replace("TIE", tie);
        let outcome = run_bench("slow", &name, &cell, 3.3, 1.2, &["edges"]).unwrap();
        let printed: Vec<&String> = outcome.values.keys().collect();
        println!("ok tied to {tie} prints {printed:?}");
        for figure in THRESHOLDS {
            assert!(!outcome.values.contains_key(figure), "no {figure} with ok tied to {tie}");
        }
        assert_eq!(outcome.value("edges").unwrap(), 0.0);
        assert!(log(&name).contains("ok never crossed vdd/2"), "the bench says why");
    }
}

#[test]
fn slow_bench_reads_no_falling_threshold_under_the_ramp() {
    // The falling threshold sits 7 mV above the ramp's 2.7 V floor, then 9 mV under it.
    let (top, mid, low) = (45, 30, 4);
    for vref in [1.165, 1.158] {
        let (rising_hand, falling_hand) = hand(top, mid, low, vref);
        let name = format!("slow_floor_{vref}");
        let outcome = run_bench("slow", &name, &ideal(top, mid, low), 3.3, vref, &["rising_v", "edges"]).unwrap();
        let rising = outcome.value("rising_v").unwrap();
        let edges = outcome.value("edges").unwrap();
        println!("vref {vref} V: falling {falling_hand:.4} V from the divider formula, reads {:?}, rising {rising:.6} V, {edges} edges", outcome.values.get("falling_v"));
        assert!(near(rising, rising_hand, 1e-3));
        if falling_hand > 2.7 {
            check_thresholds(&outcome, rising_hand, falling_hand);
            assert_eq!(edges, 2.0);
        } else {
            assert!(!outcome.values.contains_key("falling_v") && !outcome.values.contains_key("hysteresis_mv"));
            assert_eq!(edges, 1.0);
            assert!(log(&name).contains("ok never crossed vdd/2 after vdd peaked"));
        }
    }
}

#[test]
fn slow_bench_reads_past_the_start_up() {
    let (rising_hand, falling_hand) = hand(51, 34, 2, 1.2);

    // ok sits at 0 V with vdd at the start, as it does on every stand-in
    println!("ok low from the start");
    let outcome = run_bench("slow", "start_low", &ideal(51, 34, 2), 3.3, 1.2, &THRESHOLDS).unwrap();
    check_thresholds(&outcome, rising_hand, falling_hand);
    assert_eq!(outcome.value("edges").unwrap(), 2.0);

    // Crossings while vdd is under 1 V are neither read nor counted.
    for (lower, upper) in [(0.0, 0.6), (0.9, 0.98)] {
        println!("ok follows vdd from {lower} V to {upper} V");
        let name = format!("start_high_{upper}");
        let outcome = run_bench("slow", &name, &glitch(lower, upper), 3.3, 1.2, &THRESHOLDS).unwrap();
        check_thresholds(&outcome, rising_hand, falling_hand);
        assert_eq!(outcome.value("edges").unwrap(), 2.0);
    }
}

#[test]
fn slow_bench_counts_a_glitch_above_1_v() {
    for (lower, upper) in [(1.02, 1.1), (1.3, 1.5)] {
        let name = format!("glitch_{lower}");
        let outcome = run_bench("slow", &name, &glitch(lower, upper), 3.3, 1.2, &THRESHOLDS).unwrap();
        let edges = outcome.value("edges").unwrap();
        let rising = outcome.value("rising_v").unwrap();
        println!("glitch from {lower} V to {upper} V: {edges} edges, rising reads {rising:.4} V");
        assert!(edges > 2.0, "the glitch adds edges");
        assert_eq!(edges, 4.0);
        assert!(near(rising, lower, 1e-3), "the first crossing above 1 V is the glitch");
    }
}

#[test]
fn slow_bench_without_a_monitor_fails() {
    let error = run_bench("slow", "slow_no_cell", "", 3.3, 1.2, &["edges"]).expect_err("no monitor cell");
    println!("no cell: {error}");
    let misnamed = ideal(51, 34, 2).replace("monitor", "monitor_old");
    let error = run_bench("slow", "slow_misnamed", &misnamed, 3.3, 1.2, &["edges"]).expect_err("misnamed cell");
    println!("misnamed cell: {error}");
}

#[test]
fn supply_bench_reads_a_known_load() {
    // The reference branch adds 0.2 uA, so a bench that counts it misses by 5% or more.
    for (vdd, ohms, resistance, sink_na) in [(3.6, "1meg", 1e6, 150.0), (3.3, "2meg", 2e6, 100.0)] {
        let hand_ua = vdd / resistance * 1e6 + sink_na * 1e-3;
        let name = format!("supply_{ohms}_{sink_na}");
        let cell = load(ohms, &format!("{sink_na}n"), 1.0);
        let supply = run_bench("supply", &name, &cell, vdd, 1.2, &["supply_ua"]).unwrap().value("supply_ua").unwrap();
        println!("{ohms} and a {sink_na} nA sink at {vdd} V: {supply:.5} uA against {hand_ua:.5} uA");
        assert!(near(supply, hand_ua, 0.01 * hand_ua), "within 1%");
        assert!(!near(supply, hand_ua + 0.2, 0.01 * hand_ua), "the reference branch is left out");
        assert!(!near(supply, hand_ua - sink_na * 1e-3, 0.01 * hand_ua), "the bias current is counted");
    }
}

#[test]
fn supply_bench_counts_the_mirror_current() {
    // A resistive bias pin takes what the mirror gives, which is ibias up to the mirror's own error.
    let cell = load("1meg", "150n", 1.0).replace("isink ibias vss dc 150n", "rbias ibias vss 1meg");
    assert!(cell.contains("rbias ibias vss 1meg"));
    let hand_ua = 3.6 + 0.2;
    let supply = run_bench("supply", "supply_mirror", &cell, 3.6, 1.2, &["supply_ua"]).unwrap().value("supply_ua").unwrap();
    println!("1 MOhm load and 1 MOhm bias pin: {supply:.5} uA against {hand_ua:.5} uA");
    assert!(near(supply, hand_ua, 0.01 * hand_ua));
}

#[test]
fn supply_bench_with_ok_low_prints_nothing() {
    for level in [0.91, 0.89, 0.0] {
        let name = format!("supply_ok_{level}");
        let result = run_bench("supply", &name, &load("1meg", "150n", level), 3.6, 1.2, &["supply_ua"]);
        match result {
            Ok(outcome) => {
                println!("ok at {level} vdd reads {:.4} uA", outcome.value("supply_ua").unwrap());
                assert!(level > 0.9, "ok at {level} vdd is not high");
            }
            Err(error) => {
                println!("ok at {level} vdd: {error}");
                assert!(level < 0.9, "ok at {level} vdd is high");
                assert!(error.0.contains("printed no value"), "the run itself went through");
                assert!(log(&name).contains("ok is low"), "the bench says why");
            }
        }
    }
}

#[test]
fn supply_bench_without_a_monitor_fails() {
    let error = run_bench("supply", "supply_no_cell", "", 3.6, 1.2, &["supply_ua"]).expect_err("no monitor cell");
    println!("no cell: {error}");
}
