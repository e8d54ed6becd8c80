// Example 7-7 in ngspice against the theory module

use std::fs;
use std::path::Path;

use jolly_pair::spice::runner::{Deck, Runner};
use jolly_pair::comparator::theory;

const KN: f64 = 0.5e-3;
const ISS: f64 = 0.5e-3;
const RD: f64 = 15e3;
const RO: f64 = 150e3;

fn within(measured: f64, expected: f64, fraction: f64) -> bool {
    (measured - expected).abs() <= fraction * expected.abs()
}

#[test]
fn ngspice_agrees_with_theory() {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("example_7_7");
    let runner = Runner::new(&root).unwrap();
    let text = fs::read_to_string("tests/cases/example_7_7.sp").unwrap();
    let outcome = runner.run(&Deck::new("example_7_7", &text, &["ad_se", "acm", "cmrr_db"])).unwrap();

    // compute the theory's figures
    let gm = theory::transconductance(KN, ISS).unwrap();
    let gain = theory::single_ended_gain(gm, RD).unwrap();
    let common = theory::common_mode_gain(gm, RD, RO).unwrap();
    let cmrr = theory::decibels(theory::cmrr_single_ended(gm, RO).unwrap()).unwrap();

    // compare within 1%, signs included
    for (name, expected) in [("ad_se", gain), ("acm", common), ("cmrr_db", cmrr)] {
        let measured = outcome.value(name).unwrap();
        println!("{name}: ngspice {measured:.6}, theory {expected:.6}");
        assert!(within(measured, expected, 0.01), "{name}: ngspice {measured} against theory {expected}");
    }
}

#[test]
fn one_percent_catches_a_factor_of_two_and_a_sign() {
    let gm = theory::transconductance(KN, ISS).unwrap();
    let gain = theory::single_ended_gain(gm, RD).unwrap();
    assert!(!within(2.0 * gain, gain, 0.01));
    assert!(!within(-gain, gain, 0.01));
    assert!(!within(gain / 2.0, gain, 0.01));
}
