// Monitor temperature bench

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::Mutex;

use jolly_pair::spice::runner::{Deck, Outcome, Runner};
use jolly_pair::Error;

// Run one deck at a time from this file, whatever the number of test threads.
static SIMULATOR: Mutex<()> = Mutex::new(());

const TEMPERATURES: [(&str, f64); 4] = [("m40", -40.0), ("27", 27.0), ("85", 85.0), ("125", 125.0)];
const VREF: f64 = 1.2;

// ideal stand-in: 51, 34 and 2 units of 100 kOhm with tc1 = 2e-3
const DIVIDER_RATIO: f64 = 87.0 / 36.0;
const DIVIDER_OHMS: f64 = 8.7e6;
const DIVIDER_TC1: f64 = 2e-3;
const HOLD_VDD: f64 = 3.6;

// agreement of the two benches on the real monitor
const AGREEMENT_MV: f64 = 2.0;

fn root() -> PathBuf {
    Path::new(env!("CARGO_TARGET_TMPDIR")).join("monitor_temperature")
}

fn threshold_name(label: &str) -> String {
    format!("falling_{label}_v")
}

fn current_name(label: &str) -> String {
    format!("vdd_{label}_ua")
}

// Put the models, the parameters and the cell in front of a bench, as the sign-off run does.
fn run_bench(bench: &str, name: &str, header: &str, cell: &str, files: &[(&str, &str)], expect: &[&str]) -> Result<Outcome, Error> {
    let text = fs::read_to_string(format!("benches/monitor/{bench}.sp")).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let parameters = format!(".param vdd=3.3 vref={VREF} ibias=200n cload=1p");
    let deck = format!("{title}\n{header}\n{parameters}\n{cell}\n{body}");
    let mut deck = Deck::new(name, &deck, expect);
    for (file, contents) in files {
        deck = deck.with_file(file, contents);
    }
    let runner = Runner::new(&root()).unwrap();
    let _turn = SIMULATOR.lock().unwrap_or_else(|poisoned| poisoned.into_inner());
    runner.run(&deck)
}

fn run_stand_in(name: &str, cell: &str, expect: &[&str]) -> Result<Outcome, Error> {
    run_bench("temperature", name, ".lib cornerMOShv.lib mos_tt\n.temp 27", cell, &[], expect)
}

fn log(name: &str) -> String {
    fs::read_to_string(root().join(name).join("output.log")).unwrap()
}

fn near(measured: f64, expected: f64, tolerance: f64) -> bool {
    (measured - expected).abs() <= tolerance
}

fn ideal(shift: &str) -> String {
    let text = fs::read_to_string("tests/cases/monitor_temperature_ideal.spice").unwrap();
    assert!(text.contains("SHIFT"), "the stand-in has a SHIFT to replace");
    text.replace("SHIFT", shift)
}

// Hand figures of the ideal stand-in
fn falling_by_hand(shift_v: f64) -> f64 {
    (VREF + shift_v) * DIVIDER_RATIO
}

fn current_by_hand(celsius: f64) -> f64 {
    HOLD_VDD / (DIVIDER_OHMS * (1.0 + DIVIDER_TC1 * (celsius - 27.0))) * 1e6
}

fn all_figures() -> Vec<String> {
    let mut figures: Vec<String> = TEMPERATURES.iter().map(|(label, _)| threshold_name(label)).collect();
    figures.push("drift_mv".to_string());
    figures
}

/// Check every printed threshold and the drift against a known law, and return the drift read.
fn check_law(case: &str, outcome: &Outcome, law: &dyn Fn(f64) -> f64) -> f64 {
    let mut hands = Vec::new();
    for (label, celsius) in TEMPERATURES {
        let name = threshold_name(label);
        assert_eq!(outcome.values[&name].len(), 1, "{name} is printed once");
        let measured = outcome.value(&name).unwrap();
        let hand = falling_by_hand(law(celsius));
        println!("  {case}, {celsius} C: falling {measured:.6} V against {hand:.6} V from the stand-in's law ({:+.1} uV)", (measured - hand) * 1e6);
        assert!(near(measured, hand, 1e-3), "{name} within 1 mV");
        hands.push(hand);

        // the divider current shows the pass's temperature
        let current = outcome.value(&current_name(label)).unwrap();
        let current_hand = current_by_hand(celsius);
        println!("  {case}, {celsius} C: vdd pin {current:.5} uA against {current_hand:.5} uA");
        assert!(near(current, current_hand, 0.005 * current_hand), "vdd pin current within 0.5%");
    }

    let greatest = hands.iter().cloned().fold(f64::MIN, f64::max);
    let least = hands.iter().cloned().fold(f64::MAX, f64::min);
    let drift_hand = (greatest - least) * 1e3;
    let drift = outcome.value("drift_mv").unwrap();
    println!("  {case}: drift {drift:.4} mV against {drift_hand:.4} mV from the stand-in's law");
    assert_eq!(outcome.values["drift_mv"].len(), 1, "one drift figure");
    assert!(near(drift, drift_hand, 1.0), "drift within 1 mV");

    // Reading the ends alone misses a threshold that peaks or dips inside the range.
    let ends = (hands[3] - hands[0]).abs() * 1e3;
    if !near(ends, drift_hand, 2.0) {
        assert!(!near(drift, ends, 1.0), "the drift is not the change from end to end");
    }
    drift
}

#[test]
fn thresholds_that_rise_and_fall_with_temperature() {
    // The rising law drifts 18.98 mV and the falling one 21.01 mV, either side of the locked 20 mV.
    let cases: [(&str, &str, &dyn Fn(f64) -> f64); 2] = [
        ("rising", "4.76e-5 * (temper - 27)", &|celsius| 4.76e-5 * (celsius - 27.0)),
        ("falling", "-5.27e-5 * (temper - 27)", &|celsius| -5.27e-5 * (celsius - 27.0)),
    ];
    let mut drifts = Vec::new();
    for (name, expression, law) in cases {
        println!("{name} threshold, shift = {expression}");
        let all = all_figures();
        let expect: Vec<&str> = all.iter().map(String::as_str).collect();
        let outcome = run_stand_in(&format!("law_{name}"), &ideal(expression), &expect).unwrap();
        drifts.push(check_law(name, &outcome, law));
    }
    assert!(drifts[0] < 20.0 && drifts[1] > 20.0, "the two drifts read either side of 20 mV");
}

#[test]
fn thresholds_with_an_extreme_inside_the_range() {
    // The least value sits at 85 C in the first case and the greatest at 27 C in the second.
    let cases: [(&str, &str, &dyn Fn(f64) -> f64); 2] = [
        ("dip", "1e-6 * (temper - 85) * (temper - 85)", &|celsius| 1e-6 * (celsius - 85.0) * (celsius - 85.0)),
        ("peak", "-1e-6 * (temper - 27) * (temper - 27)", &|celsius| -1e-6 * (celsius - 27.0) * (celsius - 27.0)),
    ];
    for (name, expression, law) in cases {
        println!("threshold with a {name}, shift = {expression}");
        let all = all_figures();
        let expect: Vec<&str> = all.iter().map(String::as_str).collect();
        let outcome = run_stand_in(&format!("law_{name}"), &ideal(expression), &expect).unwrap();
        check_law(name, &outcome, law);
    }
}

#[test]
fn a_missing_threshold_prints_no_drift() {
    // ok never falls at 125 C in the first case and never rises at -40 C in the second.
    let cases = [("hot", "temper > 100 ? -0.2 : 0", "125"), ("cold", "temper < 0 ? 0.3 : 0", "m40")];
    for (name, expression, missing) in cases {
        let run = format!("missing_{name}");
        let present: Vec<String> =
            TEMPERATURES.iter().filter(|(label, _)| *label != missing).map(|(label, _)| threshold_name(label)).collect();
        let expect: Vec<&str> = present.iter().map(String::as_str).collect();
        let outcome = run_stand_in(&run, &ideal(expression), &expect).unwrap();
        let printed: Vec<&String> = outcome.values.keys().collect();
        println!("shift = {expression} prints {printed:?}");

        for figure in &present {
            let measured = outcome.value(figure).unwrap();
            assert!(near(measured, falling_by_hand(0.0), 1e-3), "{figure} reads {measured} V");
        }
        assert!(!outcome.values.contains_key(&threshold_name(missing)), "no threshold at {missing}");
        assert!(!outcome.values.contains_key("drift_mv"), "no drift with a threshold missing");
        let celsius = if missing == "m40" { "-40" } else { missing };
        let text = log(&run);
        assert!(text.contains(&format!("ok never crossed vdd/2 after vdd peaked at {celsius} C")), "the bench says where");
        assert!(text.contains("so the drift is not read"), "the bench says why");
    }
}

#[test]
fn a_bench_without_a_monitor_fails() {
    let error = run_stand_in("no_cell", "", &["drift_mv"]).expect_err("no monitor cell");
    println!("no cell: {error}");
    let misnamed = ideal("0").replace("monitor", "monitor_old");
    let error = run_stand_in("misnamed", &misnamed, &["drift_mv"]).expect_err("misnamed cell");
    println!("misnamed cell: {error}");
}

/// Turn xschem's commented top form into a subcircuit that a testbench can call.
fn as_subcircuit(text: &str) -> String {
    text.lines()
        .filter(|line| line.trim() != ".end")
        .map(|line| if line.starts_with("**.subckt ") || line == "**.ends" { &line[2..] } else { line })
        .collect::<Vec<_>>()
        .join("\n")
        + "\n"
}

/// The 27 C pass against the slow ramp, or why they differ.
fn agree(temperature_v: f64, slow_v: f64) -> Result<(), String> {
    let difference_mv = (temperature_v - slow_v) * 1e3;
    if difference_mv.abs() > AGREEMENT_MV {
        return Err(format!("the 27 C pass reads {difference_mv:+.3} mV from the slow ramp, beyond {AGREEMENT_MV} mV"));
    }
    Ok(())
}

#[test]
fn agreement_limit() {
    let slow = 2.9;
    for offset_mv in [1.99, -1.99] {
        assert!(agree(slow + offset_mv * 1e-3, slow).is_ok());
        assert!(agree(slow, slow + offset_mv * 1e-3).is_ok());
    }
    for offset_mv in [2.01, -2.01] {
        println!("limit: {}", agree(slow + offset_mv * 1e-3, slow).unwrap_err());
        println!("limit: {}", agree(slow, slow + offset_mv * 1e-3).unwrap_err());
    }
}

#[test]
fn the_real_monitor_reads_the_slow_threshold_at_27_c() {
    // restore the subcircuit of xschem's netlist
    let netlist = fs::read_to_string("cells/monitor.spice").expect("cells/monitor.spice is built");
    let monitor = as_subcircuit(&netlist);
    assert!(monitor.lines().any(|line| line == ".subckt monitor vdd vss vref ibias ok"), "the netlist has the monitor's top form");
    assert!(monitor.lines().any(|line| line == ".ends"), "the netlist closes the monitor");
    assert!(monitor.contains(".include comparator.spice"), "the netlist includes the comparator");
    let comparator = fs::read_to_string("cells/comparator.spice").expect("cells/comparator.spice is built");
    let files = [("monitor.spice", monitor.as_str()), ("comparator.spice", comparator.as_str())];
    let header = ".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.temp 27";
    let cell = ".include monitor.spice";

    // run the slow ramp
    println!("slow ramp on the monitor at tt, 27 C");
    let slow = run_bench("slow", "real_slow", header, cell, &files, &["falling_v"]).unwrap();
    let slow_v = slow.value("falling_v").unwrap();
    println!("  falling {slow_v:.6} V");

    // run the temperature passes
    println!("temperature passes on the monitor at tt");
    let all = all_figures();
    let expect: Vec<&str> = all.iter().map(String::as_str).collect();
    let passes = run_bench("temperature", "real_temperature", header, cell, &files, &expect).unwrap();
    for (label, celsius) in TEMPERATURES {
        let threshold = passes.value(&threshold_name(label)).unwrap();
        let current = passes.value(&current_name(label)).unwrap();
        println!("  {celsius} C: falling {threshold:.6} V, vdd pin {current:.4} uA");
    }
    println!("  drift {:.4} mV", passes.value("drift_mv").unwrap());

    // The rhigh divider's current moves with temperature, so every pass ran at its own.
    let currents: Vec<f64> = TEMPERATURES.iter().map(|(label, _)| passes.value(&current_name(label)).unwrap()).collect();
    assert!(currents.windows(2).all(|pair| (pair[1] - pair[0]).abs() > 0.05), "the vdd pin current moves from pass to pass");

    let temperature_v = passes.value(&threshold_name("27")).unwrap();
    println!("27 C pass {temperature_v:.6} V against the slow ramp {slow_v:.6} V");
    agree(temperature_v, slow_v).unwrap();
}
