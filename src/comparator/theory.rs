// Source-coupled pair theory

use std::fmt;

// Every quantity is in SI units: A, V, ohm, S and A/V2 for Kn. Kn is the textbook's
// conductance parameter (mobility times Cox times W/L), so that ID = Kn (VGS - VT)^2 / 2.

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Problem {
    NotFinite,
    NotPositive,
    Negative,
    Zero,
    Unreachable { smallest: f64 },
    Cancels,
    Overflow,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TheoryError {
    pub argument: &'static str,
    pub value: f64,
    pub problem: Problem,
}

impl fmt::Display for TheoryError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let (argument, value) = (self.argument, self.value);
        match self.problem {
            Problem::NotFinite => write!(f, "{argument} is not a finite number ({value})"),
            Problem::NotPositive => write!(f, "{argument} must be positive, got {value}"),
            Problem::Negative => write!(f, "{argument} must not be negative, got {value}"),
            Problem::Zero => write!(f, "{argument} must not be zero"),
            Problem::Unreachable { smallest } => write!(
                f,
                "{argument} = {value} is not above the smallest reachable value {smallest}"
            ),
            Problem::Cancels => write!(f, "{argument} cancels the other terms to zero"),
            Problem::Overflow => write!(f, "{argument} overflows for these inputs"),
        }
    }
}

impl std::error::Error for TheoryError {}

impl From<TheoryError> for crate::Error {
    fn from(error: TheoryError) -> crate::Error {
        crate::Error(format!("theory: {error}"))
    }
}

// input checks

fn finite(argument: &'static str, value: f64) -> Result<f64, TheoryError> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(TheoryError { argument, value, problem: Problem::NotFinite })
    }
}

fn positive(argument: &'static str, value: f64) -> Result<f64, TheoryError> {
    if finite(argument, value)? > 0.0 {
        Ok(value)
    } else {
        Err(TheoryError { argument, value, problem: Problem::NotPositive })
    }
}

fn non_negative(argument: &'static str, value: f64) -> Result<f64, TheoryError> {
    if finite(argument, value)? >= 0.0 {
        Ok(value)
    } else {
        Err(TheoryError { argument, value, problem: Problem::Negative })
    }
}

fn nonzero(argument: &'static str, value: f64) -> Result<f64, TheoryError> {
    if finite(argument, value)? != 0.0 {
        Ok(value)
    } else {
        Err(TheoryError { argument, value, problem: Problem::Zero })
    }
}

fn output(quantity: &'static str, value: f64) -> Result<f64, TheoryError> {
    if value.is_finite() {
        Ok(value)
    } else {
        Err(TheoryError { argument: quantity, value, problem: Problem::Overflow })
    }
}

// textbook chapter, section 7.3

/// Square-law transconductance of each pair device, gm = sqrt(Kn ISS) (7.84).
pub fn transconductance(kn: f64, iss: f64) -> Result<f64, TheoryError> {
    let kn = positive("kn", kn)?;
    let iss = positive("iss", iss)?;
    output("gm", kn.sqrt() * iss.sqrt())
}

/// Differential gain with resistive loads and the output taken between the drains,
/// gm RD (7.90).
pub fn differential_gain(gm: f64, rd: f64) -> Result<f64, TheoryError> {
    let gm = positive("gm", gm)?;
    let rd = positive("rd", rd)?;
    output("differential gain", gm * rd)
}

/// Differential gain at the drain of M1 for vid = vg1 - vg2, -gm RD / 2 (7.91).
/// The drain of M2 has the same magnitude and the opposite sign.
pub fn single_ended_gain(gm: f64, rd: f64) -> Result<f64, TheoryError> {
    Ok(-differential_gain(gm, rd)? / 2.0)
}

/// Common-mode gain at either drain, -gm RD / (1 + 2 gm RO).
///
/// The numerator is RD. The printed (7.92) shows RO there, but Example 7-7 and (7.93)
/// both use RD, and only RD gives a dimensionless gain.
pub fn common_mode_gain(gm: f64, rd: f64, ro: f64) -> Result<f64, TheoryError> {
    let gm = positive("gm", gm)?;
    let rd = positive("rd", rd)?;
    let ro = positive("ro", ro)?;
    output("common-mode gain", -gm * rd / (1.0 + 2.0 * gm * ro))
}

/// CMRR with the output taken between the drains, 1 + 2 gm RO (7.93a).
pub fn cmrr_differential(gm: f64, ro: f64) -> Result<f64, TheoryError> {
    let gm = positive("gm", gm)?;
    let ro = positive("ro", ro)?;
    output("cmrr", 1.0 + 2.0 * gm * ro)
}

/// CMRR at one drain, (1 + 2 gm RO) / 2 (7.93b).
pub fn cmrr_single_ended(gm: f64, ro: f64) -> Result<f64, TheoryError> {
    Ok(cmrr_differential(gm, ro)? / 2.0)
}

/// Tail resistance RO at which the single-ended CMRR reaches `cmrr` (a ratio, not dB),
/// the inverse of (7.93b). The CMRR can never fall to 1/2, its value at RO = 0.
pub fn tail_resistance_for_cmrr(gm: f64, cmrr: f64) -> Result<f64, TheoryError> {
    let gm = positive("gm", gm)?;
    let cmrr = finite("cmrr", cmrr)?;
    if cmrr <= 0.5 {
        return Err(TheoryError {
            argument: "cmrr",
            value: cmrr,
            problem: Problem::Unreachable { smallest: 0.5 },
        });
    }
    output("ro", (2.0 * cmrr - 1.0) / (2.0 * gm))
}

/// Small-signal output resistance of a saturated device, ro = 1 / (lambda ID), as used
/// in (7.100) and (7.109).
pub fn output_resistance(lambda: f64, id: f64) -> Result<f64, TheoryError> {
    let lambda = positive("lambda", lambda)?;
    let id = positive("id", id)?;
    output("ro", 1.0 / lambda / id)
}

/// Gain of the pair with a current-mirror load, gm (ro2 || ro4) (7.99).
pub fn active_load_gain(gm: f64, ro2: f64, ro4: f64) -> Result<f64, TheoryError> {
    let gm = positive("gm", gm)?;
    let ro2 = positive("ro2", ro2)?;
    let ro4 = positive("ro4", ro4)?;
    output("active-load gain", gm / (1.0 / ro2 + 1.0 / ro4))
}

/// Gain of the mirror-loaded pair from its bias, gm (ro2 || ro4) with gm = sqrt(Kn ISS)
/// and ro = 1 / (lambda ISS / 2) (7.100).
///
/// This works out to 2 / (lambda2 + lambda4) sqrt(Kn / ISS). The printed (7.100) shows
/// sqrt(ISS / Kn), which has the unit of volts and agrees with Exercise 7-8 only because
/// Kn and ISS there are both 0.5 in mA units.
pub fn active_load_gain_from_bias(
    kn: f64,
    iss: f64,
    lambda2: f64,
    lambda4: f64,
) -> Result<f64, TheoryError> {
    let gm = transconductance(kn, iss)?;
    let ro2 = output_resistance(lambda2, iss / 2.0).map_err(|error| rename(error, "lambda2"))?;
    let ro4 = output_resistance(lambda4, iss / 2.0).map_err(|error| rename(error, "lambda4"))?;
    active_load_gain(gm, ro2, ro4)
}

fn rename(error: TheoryError, argument: &'static str) -> TheoryError {
    if error.argument == "lambda" {
        TheoryError { argument, ..error }
    } else {
        error
    }
}

/// Output resistance of the cascode current source, ro4 + ro2 (1 + gm4 ro4) (7.113),
/// where M2 is the lower device and M4 the cascode.
pub fn cascode_output_resistance(ro2: f64, ro4: f64, gm4: f64) -> Result<f64, TheoryError> {
    let ro2 = positive("ro2", ro2)?;
    let ro4 = positive("ro4", ro4)?;
    let gm4 = positive("gm4", gm4)?;
    output("ro", ro4 + ro2 * (1.0 + gm4 * ro4))
}

/// A voltage ratio in dB, 20 log10 |ratio|. The sign of a gain is dropped.
pub fn decibels(ratio: f64) -> Result<f64, TheoryError> {
    let ratio = nonzero("ratio", ratio)?;
    Ok(20.0 * ratio.abs().log10())
}

/// The voltage ratio of a figure in dB, 10^(dB / 20).
pub fn ratio_from_decibels(decibels: f64) -> Result<f64, TheoryError> {
    let decibels = finite("decibels", decibels)?;
    output("ratio", 10f64.powf(decibels / 20.0))
}

// short paper, section III

/// Gains and rejection of a two-stage differential amplifier.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct TwoStage {
    /// output over the differential input Vi1 - Vi2
    pub differential_gain: f64,
    /// output over the common-mode input (Vi1 + Vi2) / 2
    pub common_mode_gain: f64,
    /// |differential_gain / common_mode_gain|
    pub cmrr: f64,
}

/// Two-stage composition (equation 9), from the stage equations 6 to 8 of the paper.
///
/// * `ad1` is the first stage's differential gain at its differential output.
/// * `ad2` is the second stage's differential gain.
/// * `k1` is the first stage's CMRR at its differential output.
/// * `k2` is the first stage's differential gain over its differential-to-common-mode gain.
/// * `k3` is the first stage's differential gain over its common-mode-to-common-mode gain.
/// * `k4` is the second stage's CMRR.
///
/// Each k is a signed ratio, so that a common-mode term may subtract from another.
/// The printed equation 9 swaps k2 and k3 against equations 6 to 8 (and writes Ad1 twice
/// for Ad1 Ad2). This function follows equations 6 to 8, which give a differential gain of
/// Ad1 Ad2 (1 + 1/(k2 k4)) and a common-mode gain of Ad1 Ad2 (1/k1 + 1/(k3 k4)).
pub fn two_stage_cmrr(
    ad1: f64,
    ad2: f64,
    k1: f64,
    k2: f64,
    k3: f64,
    k4: f64,
) -> Result<TwoStage, TheoryError> {
    let ad1 = nonzero("ad1", ad1)?;
    let ad2 = nonzero("ad2", ad2)?;
    let k1 = nonzero("k1", k1)?;
    let k2 = nonzero("k2", k2)?;
    let k3 = nonzero("k3", k3)?;
    let k4 = nonzero("k4", k4)?;
    let gain = output("ad1 ad2", ad1 * ad2)?;

    // combine the stage terms
    let differential = 1.0 + 1.0 / (k2 * k4);
    let common_mode = 1.0 / k1 + 1.0 / (k3 * k4);
    if differential == 0.0 {
        return Err(TheoryError { argument: "k2", value: k2, problem: Problem::Cancels });
    }
    if common_mode == 0.0 {
        return Err(TheoryError { argument: "k3", value: k3, problem: Problem::Cancels });
    }

    Ok(TwoStage {
        differential_gain: output("differential gain", gain * differential)?,
        common_mode_gain: output("common-mode gain", gain * common_mode)?,
        cmrr: output("cmrr", (differential / common_mode).abs())?,
    })
}

/// Two-stage approximation (equation 10), in which the overall CMRR is the first stage's
/// k1 and the gain is Ad1 Ad2. The arguments are those of [`two_stage_cmrr`].
pub fn two_stage_cmrr_approximate(ad1: f64, ad2: f64, k1: f64) -> Result<TwoStage, TheoryError> {
    let ad1 = nonzero("ad1", ad1)?;
    let ad2 = nonzero("ad2", ad2)?;
    let k1 = nonzero("k1", k1)?;
    let gain = output("ad1 ad2", ad1 * ad2)?;
    Ok(TwoStage {
        differential_gain: gain,
        common_mode_gain: output("common-mode gain", gain / k1)?,
        cmrr: k1.abs(),
    })
}

/// First-stage rejection left by pair mismatch, 1/k1 = (dgm / gm^2)(g0 + 1/(2 r4)) + dg0 / gm
/// (equation 11). It returns 1/k1, a signed ratio.
///
/// * `gm` is the transconductance of the first pair device.
/// * `delta_gm` is how much larger the second device's transconductance is.
/// * `g0` is the output conductance of the first pair device.
/// * `delta_g0` is how much larger the second device's output conductance is.
/// * `r4` is the tail resistance at the common source (the paper's emitter resistor).
pub fn mismatch_reciprocal_cmrr(
    gm: f64,
    delta_gm: f64,
    g0: f64,
    delta_g0: f64,
    r4: f64,
) -> Result<f64, TheoryError> {
    let gm = positive("gm", gm)?;
    let delta_gm = finite("delta_gm", delta_gm)?;
    let g0 = non_negative("g0", g0)?;
    let delta_g0 = finite("delta_g0", delta_g0)?;
    let r4 = positive("r4", r4)?;
    output("1/k1", delta_gm / gm / gm * (g0 + 0.5 / r4) + delta_g0 / gm)
}
