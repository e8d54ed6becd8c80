// Source-coupled pair equations against the references

use jolly_pair::comparator::theory::*;

// Half a percent catches a factor of 2 or a flipped sign with room to spare.
const TOLERANCE: f64 = 0.005;

fn close(what: &str, got: f64, expected: f64) {
    println!("{what}: got {got:.6e}, expected {expected:.6e}");
    let error = (got - expected).abs() / expected.abs();
    assert!(error <= TOLERANCE, "{what}: {got} is {:.3}% away from {expected}", error * 100.0);
}

fn refused<T: std::fmt::Debug>(what: &str, result: Result<T, TheoryError>, argument: &str) {
    match result {
        Err(error) => {
            println!("{what}: refused ({error})");
            assert_eq!(error.argument, argument, "{what}: wrong argument named");
        }
        Ok(value) => panic!("{what}: expected an error naming {argument}, got {value:?}"),
    }
}

fn accepted(what: &str, result: Result<f64, TheoryError>) {
    match result {
        Ok(value) => {
            println!("{what}: accepted ({value:e})");
            assert!(value.is_finite(), "{what}: {value} is not finite");
        }
        Err(error) => panic!("{what}: expected a number, got {error}"),
    }
}

// Example 7-7 values
const KN: f64 = 0.5e-3;
const ISS: f64 = 0.5e-3;
const RD: f64 = 15e3;
const RO: f64 = 150e3;

#[test]
fn example_7_7_resistive_load() {
    println!("Example 7-7: Kn 0.5 mA/V2, ISS 0.5 mA, RD 15 kohm, RO 150 kohm");
    let gm = transconductance(KN, ISS).unwrap();
    close("gm (A/V)", gm, 0.5e-3);

    let gain = single_ended_gain(gm, RD).unwrap();
    close("single-ended differential gain (V/V)", gain, -3.75);
    close("differential-output gain (V/V)", differential_gain(gm, RD).unwrap(), 7.5);

    let common = common_mode_gain(gm, RD, RO).unwrap();
    close("common-mode gain (V/V)", common, -49.67e-3);

    let cmrr = cmrr_single_ended(gm, RO).unwrap();
    close("single-ended CMRR", cmrr, 75.5);
    close("CMRR from the gains", (gain / common).abs(), 75.5);
    close("single-ended CMRR (dB)", decibels(cmrr).unwrap(), 37.56);
    close("differential-output CMRR", cmrr_differential(gm, RO).unwrap(), 151.0);
}

#[test]
fn example_7_7_tail_for_80_db() {
    println!("Example 7-7 follow-up: RO for 80 dB with Adm = -3.75, book answer 20 Mohm");
    let gm = transconductance(KN, ISS).unwrap();
    let target = ratio_from_decibels(80.0).unwrap();
    close("80 dB as a ratio", target, 1e4);

    let ro = tail_resistance_for_cmrr(gm, target).unwrap();
    close("tail resistance (ohm)", ro, 20e6);

    // return to the target through (7.93b)
    close("CMRR at that resistance", cmrr_single_ended(gm, ro).unwrap(), 1e4);
}

#[test]
fn exercise_7_8_active_load() {
    println!("Exercise 7-8: Kn 0.5 mA/V2, lambda2 0.01 /V, lambda4 0.015 /V, ISS 0.5 mA, answer 80 V/V");
    let (lambda2, lambda4) = (0.01, 0.015);
    close("gain from the bias", active_load_gain_from_bias(KN, ISS, lambda2, lambda4).unwrap(), 80.0);

    // rebuild it from gm and the two output resistances
    let gm = transconductance(KN, ISS).unwrap();
    let ro2 = output_resistance(lambda2, ISS / 2.0).unwrap();
    let ro4 = output_resistance(lambda4, ISS / 2.0).unwrap();
    close("ro2 (ohm)", ro2, 400e3);
    close("ro4 (ohm)", ro4, 266.667e3);
    close("gm (ro2 || ro4)", active_load_gain(gm, ro2, ro4).unwrap(), 80.0);
}

#[test]
fn active_load_gain_grows_with_root_kn() {
    // Four times Kn doubles gm at the same ro, so the gain doubles to 160 V/V. The printed
    // form of (7.100) would halve it instead, which the exercise's numbers cannot show.
    println!("Exercise 7-8 with Kn raised to 2 mA/V2");
    close("gain", active_load_gain_from_bias(2e-3, ISS, 0.01, 0.015).unwrap(), 160.0);
}

#[test]
fn exercise_7_9_simple_source() {
    println!("Exercise 7-9: lambda2 0.01 /V, Io 0.1 mA, answer 1 Mohm");
    close("ro (ohm)", output_resistance(0.01, 0.1e-3).unwrap(), 1e6);
}

#[test]
fn exercise_7_10_cascode_source() {
    println!("Exercise 7-10: lambda2 = lambda4 = 0.01 /V, gm4 0.5 mA/V, Io 0.1 mA, answer 502 Mohm");
    let ro2 = output_resistance(0.01, 0.1e-3).unwrap();
    let ro4 = output_resistance(0.01, 0.1e-3).unwrap();
    close("cascode output resistance (ohm)", cascode_output_resistance(ro2, ro4, 0.5e-3).unwrap(), 502e6);
}

#[test]
fn two_stage_approximation_when_terms_are_small() {
    println!("equations 9 and 10 with k1 = 1e3 and k2 = k3 = k4 = 1e3");
    let full = two_stage_cmrr(7.5, 100.0, 1e3, 1e3, 1e3, 1e3).unwrap();
    let approximate = two_stage_cmrr_approximate(7.5, 100.0, 1e3).unwrap();
    println!("full {full:?}");
    println!("approximate {approximate:?}");

    // check the exact terms
    close("full gain", full.differential_gain, 750.0 * (1.0 + 1e-6));
    close("full common-mode gain", full.common_mode_gain, 750.0 * (1e-3 + 1e-6));

    // The neglected 1/(k3 k4) is a thousandth of 1/k1, so the two differ by about 0.1%.
    let error = approximate.cmrr / full.cmrr - 1.0;
    println!("approximation error {:.4}%", error * 100.0);
    assert!(error > 0.0 && error < 0.0011, "error {error}");
    assert!((approximate.differential_gain / full.differential_gain - 1.0).abs() < 1e-5);
}

#[test]
fn two_stage_approximation_when_terms_are_large() {
    // The first stage here is the Example 7-7 pair, whose common-mode output is rejected only
    // by 1 + 2 gm RO = 151, followed by a second stage with a CMRR of 100.
    println!("equations 9 and 10 with k1 = 1e4, k2 = 1e6, k3 = 151 and k4 = 100");
    let (k1, k2, k3, k4) = (1e4, 1e6, 151.0, 100.0);
    let full = two_stage_cmrr(7.5, 100.0, k1, k2, k3, k4).unwrap();
    let approximate = two_stage_cmrr_approximate(7.5, 100.0, k1).unwrap();
    println!("full {full:?}");
    println!("approximate {approximate:?}");

    // compare with the closed form
    let expected = (1.0 + 1.0 / (k2 * k4)) / (1.0 / k1 + 1.0 / (k3 * k4));
    close("full CMRR", full.cmrr, expected);
    close("full CMRR", full.cmrr, 6015.9);

    // The approximation overstates the CMRR by 1 + k1 / (k3 k4), about 4.4 dB.
    let overstated = decibels(approximate.cmrr).unwrap() - decibels(full.cmrr).unwrap();
    println!("approximation overstates CMRR by {overstated:.2} dB");
    close("overstatement ratio", approximate.cmrr / full.cmrr, 1.0 + k1 / (k3 * k4));
    assert!(overstated > 4.3 && overstated < 4.5, "overstated by {overstated} dB");
}

#[test]
fn two_stage_follows_stage_equations() {
    // Only the common-mode term may carry k3. Swapping k2 and k3, as the printed equation 9
    // does, would move the first stage's poor k3 into the gain and leave the CMRR near k1.
    println!("k3 = 10 alone must pull the CMRR down");
    let full = two_stage_cmrr(1.0, 1.0, 1e6, 1e9, 10.0, 10.0).unwrap();
    close("CMRR", full.cmrr, (1.0 + 1e-10) / (1e-6 + 1e-2));
    close("gain", full.differential_gain, 1.0 + 1e-10);
}

#[test]
fn two_stage_refuses_zero_and_cancellation() {
    refused("k1 zero", two_stage_cmrr(1.0, 1.0, 0.0, 1.0, 1.0, 1.0), "k1");
    refused("k4 infinite", two_stage_cmrr(1.0, 1.0, 1.0, 1.0, 1.0, f64::INFINITY), "k4");
    refused("ad2 NaN", two_stage_cmrr_approximate(1.0, f64::NAN, 1.0), "ad2");
    refused("common-mode terms cancel", two_stage_cmrr(1.0, 1.0, 100.0, 1e3, -10.0, 10.0), "k3");
    refused("gain cancels", two_stage_cmrr(1.0, 1.0, 100.0, -0.1, 1e3, 10.0), "k2");
}

#[test]
fn mismatch_term() {
    // weak-inversion pair device: gm 2 uS, gds 2 nS, 1% mismatch in each
    let (gm, g0) = (2e-6, 2e-9);
    let (delta_gm, delta_g0) = (0.01 * gm, 0.01 * g0);

    println!("equation 11 with a 500 Mohm tail");
    let cascoded = mismatch_reciprocal_cmrr(gm, delta_gm, g0, delta_g0, 500e6).unwrap();
    close("1/k1", cascoded, 0.01 / gm * (g0 + 1e-9) + 1e-5);
    println!("CMRR {:.1} dB", -decibels(cascoded).unwrap());

    println!("equation 11 with a 2 Mohm tail");
    let plain = mismatch_reciprocal_cmrr(gm, delta_gm, g0, delta_g0, 2e6).unwrap();
    close("1/k1", plain, 0.01 / gm * (g0 + 0.25e-6) + 1e-5);
    println!("CMRR {:.1} dB", -decibels(plain).unwrap());
    assert!(plain > 40.0 * cascoded);

    // Mismatch terms of opposite sign subtract.
    let opposed = mismatch_reciprocal_cmrr(gm, -delta_gm, g0, delta_g0, 500e6).unwrap();
    close("1/k1 with opposed mismatch", opposed, -0.01 / gm * (g0 + 1e-9) + 1e-5);

    // A matched pair has no mismatch term.
    assert_eq!(mismatch_reciprocal_cmrr(gm, 0.0, g0, 0.0, 500e6).unwrap(), 0.0);
}

#[test]
fn domain_limits_of_current_and_kn() {
    for value in [0.0, -1e-12, f64::NAN, f64::INFINITY] {
        refused(&format!("iss = {value}"), transconductance(KN, value), "iss");
        refused(&format!("kn = {value}"), transconductance(value, ISS), "kn");
        refused(&format!("id = {value}"), output_resistance(0.01, value), "id");
    }
    accepted("iss = 1e-15", transconductance(KN, 1e-15));
    accepted("kn = 1e-15", transconductance(1e-15, ISS));
    accepted("id = 1e-15", output_resistance(0.01, 1e-15));
    refused("bias iss = 0", active_load_gain_from_bias(KN, 0.0, 0.01, 0.01), "iss");
}

#[test]
fn domain_limits_of_resistance() {
    let gm = 0.5e-3;
    for value in [0.0, -1.0, f64::NAN, f64::INFINITY] {
        refused(&format!("rd = {value}"), single_ended_gain(gm, value), "rd");
        refused(&format!("rd = {value}"), differential_gain(gm, value), "rd");
        refused(&format!("common-mode rd = {value}"), common_mode_gain(gm, value, RO), "rd");
        refused(&format!("ro = {value}"), common_mode_gain(gm, RD, value), "ro");
        refused(&format!("ro = {value}"), cmrr_single_ended(gm, value), "ro");
        refused(&format!("ro = {value}"), cmrr_differential(gm, value), "ro");
        refused(&format!("ro2 = {value}"), active_load_gain(gm, value, 1e6), "ro2");
        refused(&format!("ro4 = {value}"), active_load_gain(gm, 1e6, value), "ro4");
        refused(&format!("cascode ro2 = {value}"), cascode_output_resistance(value, 1e6, gm), "ro2");
        refused(&format!("cascode ro4 = {value}"), cascode_output_resistance(1e6, value, gm), "ro4");
        refused(&format!("r4 = {value}"), mismatch_reciprocal_cmrr(gm, 0.0, 1e-9, 0.0, value), "r4");
    }
    accepted("rd = 1e-3", single_ended_gain(gm, 1e-3));
    accepted("ro = 1e-3", common_mode_gain(gm, RD, 1e-3));
    accepted("ro = 1e-3", cmrr_single_ended(gm, 1e-3));
    accepted("ro2 = 1e-3", active_load_gain(gm, 1e-3, 1e6));
    accepted("cascode ro4 = 1e-3", cascode_output_resistance(1e6, 1e-3, gm));
    accepted("r4 = 1e-3", mismatch_reciprocal_cmrr(gm, 0.0, 1e-9, 0.0, 1e-3));
}

#[test]
fn domain_limits_of_lambda_and_gm() {
    for value in [0.0, -0.01, f64::NAN, f64::NEG_INFINITY] {
        refused(&format!("lambda = {value}"), output_resistance(value, 0.1e-3), "lambda");
        refused(&format!("lambda2 = {value}"), active_load_gain_from_bias(KN, ISS, value, 0.01), "lambda2");
        refused(&format!("lambda4 = {value}"), active_load_gain_from_bias(KN, ISS, 0.01, value), "lambda4");
        refused(&format!("gm = {value}"), single_ended_gain(value, RD), "gm");
        refused(&format!("gm = {value}"), common_mode_gain(value, RD, RO), "gm");
        refused(&format!("gm = {value}"), cmrr_single_ended(value, RO), "gm");
        refused(&format!("gm = {value}"), active_load_gain(value, 1e6, 1e6), "gm");
        refused(&format!("gm4 = {value}"), cascode_output_resistance(1e6, 1e6, value), "gm4");
        refused(&format!("gm = {value}"), tail_resistance_for_cmrr(value, 1e4), "gm");
        refused(&format!("gm = {value}"), mismatch_reciprocal_cmrr(value, 0.0, 1e-9, 0.0, 1e6), "gm");
    }
    accepted("lambda = 1e-9", output_resistance(1e-9, 0.1e-3));
    accepted("lambda2 = 1e-9", active_load_gain_from_bias(KN, ISS, 1e-9, 0.01));
    accepted("gm = 1e-12", single_ended_gain(1e-12, RD));
    accepted("gm4 = 1e-12", cascode_output_resistance(1e6, 1e6, 1e-12));
    accepted("gm = 1e-12", mismatch_reciprocal_cmrr(1e-12, 0.0, 1e-9, 0.0, 1e6));
    refused("g0 = -1e-15", mismatch_reciprocal_cmrr(1e-6, 0.0, -1e-15, 0.0, 1e6), "g0");
    accepted("g0 = 0", mismatch_reciprocal_cmrr(1e-6, 0.0, 0.0, 0.0, 1e6));
    refused("delta_gm NaN", mismatch_reciprocal_cmrr(1e-6, f64::NAN, 0.0, 0.0, 1e6), "delta_gm");
}

#[test]
fn cmrr_target_at_the_reachable_limit() {
    // At RO = 0 the single-ended CMRR is exactly 1/2, so no tail reaches a lower target.
    let gm = 0.5e-3;
    for target in [0.5, 0.5 - 1e-12, 0.1, 0.0, -1.0, f64::NAN, f64::INFINITY] {
        refused(&format!("target {target}"), tail_resistance_for_cmrr(gm, target), "cmrr");
    }
    accepted("target 0.5 + 1e-9", tail_resistance_for_cmrr(gm, 0.5 + 1e-9));
    let db_limit = decibels(0.5).unwrap();
    println!("smallest reachable target is {db_limit:.3} dB");
    refused(
        "target at -6.03 dB",
        tail_resistance_for_cmrr(gm, ratio_from_decibels(-6.03).unwrap()),
        "cmrr",
    );
}

#[test]
fn decibel_helpers() {
    close("20 log10 75.5", decibels(75.5).unwrap(), 37.56);
    close("sign dropped", decibels(-3.75).unwrap(), 11.48);
    close("37.56 dB", ratio_from_decibels(37.56).unwrap(), 75.5);
    refused("zero ratio", decibels(0.0), "ratio");
    refused("infinite ratio", decibels(f64::INFINITY), "ratio");
    refused("NaN dB", ratio_from_decibels(f64::NAN), "decibels");
    refused("overflowing dB", ratio_from_decibels(1e4), "ratio");
}

#[test]
fn no_overflow_escapes() {
    refused("huge cascode", cascode_output_resistance(1e200, 1e200, 1e200), "ro");
    refused("huge gain", differential_gain(1e200, 1e200), "differential gain");
    accepted("tiny gm", transconductance(1e-300, 1e-300));
}
