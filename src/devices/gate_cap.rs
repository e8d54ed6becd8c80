// Gate capacitance fitting

use std::fmt::Write as _;
use std::fs;
use std::path::Path;
use std::time::Instant;

use crate::devices::resistor::{temperature_name, NOTICE};
use crate::devices::vgs_grid::{self, GridRow};
use crate::devices::sweep::{CORNERS, TEMPERATURES_C};
use crate::devices::{between, bracket};
use crate::spice::runner::{Deck, Outcome, Runner};
use crate::Error;

pub const GENERATOR: &str = "src/devices/gate_cap.rs";
pub const HEADER: &str = "corner,temp_c,vgs_v,cgg_ff_um2";
pub const MODEL: &str = "sg13_hv_nmos";

// The comparator's mirror unit, which makes up most of the gate area on its ibias node.
pub const WIDTH_UM: f64 = 30.0;
pub const LENGTH_UM: f64 = 4.0;
pub const FINGERS: u32 = 4;

// VGS axis, from 0 V so that the gate charge can be integrated from it
pub const VGS_STEP_V: f64 = 0.05;
pub const VGS_POINTS: usize = 25;

// The gate current is read at 1 kHz, where the device's own conductances leave only the capacitive part.
pub const FREQUENCY_HZ: f64 = 1e3;

// Check a single 7.5 um finger, the comparator's cascode-bias sink, at tt and 27 C.
pub const CHECK_WIDTH_UM: f64 = 7.5;
pub const CHECK_FINGERS: u32 = 1;
pub const CHECK_CORNER: &str = "tt";
pub const CHECK_TEMP_C: i32 = 27;

// largest relative change of the capacitance per area at the check geometry
pub const GEOMETRY_LIMIT: f64 = 0.05;

// Charge the fitted unit's gate from 0 V with the bench's ibias, drain held at the end voltage.
pub const CHARGE_CURRENT_A: f64 = 200e-9;
pub const CHARGE_END_V: f64 = 0.45;

// largest relative distance of the transient charge from the fitted one
pub const CHARGE_LIMIT: f64 = 0.03;

// The charging source ramps to its current in this time, so half of it counts as lost.
const CHARGE_EDGE_S: f64 = 1e-9;

#[derive(Debug, Clone, PartialEq)]
pub struct GateCapRow {
    pub corner: String,
    pub temp_c: f64,
    pub vgs_v: f64,
    pub cgg_ff_um2: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct GateCapFit {
    pub rows: Vec<GateCapRow>,
}

pub fn vgs_values() -> Vec<f64> {
    (0..VGS_POINTS)
        .map(|step| (step as f64 * VGS_STEP_V * 1e6).round() / 1e6)
        .collect()
}

fn fingers_text(fingers: u32) -> String {
    if fingers == 1 {
        "1 finger".to_string()
    } else {
        format!("{fingers} fingers")
    }
}

fn area_um2(w_um: f64) -> f64 {
    w_um * LENGTH_UM
}

/// One device at every VGS of the list, drain at VGS, printing cgg1, cgg2 and so on in farads.
pub fn deck(name: &str, corner: &str, temp_c: f64, w_um: f64, fingers: u32, vgs: &[f64]) -> Deck {
    let mut text = format!(
        "* {MODEL} gate capacitance, W {w_um} um in {}, L {LENGTH_UM} um, on mos_{corner} at {temp_c} C\n",
        fingers_text(fingers)
    );

    // models and temperature
    let _ = writeln!(text, ".lib cornerMOShv.lib mos_{corner}\n.temp {temp_c}\n");

    // device with its drain held at the gate's DC voltage
    let _ = writeln!(text, "vg g 0 dc 0 ac 1\nvd d 0 dc 0");
    let _ = writeln!(text, "x1 d g 0 0 {MODEL} w={w_um}u l={LENGTH_UM}u ng={fingers}");

    // read the gate current's imaginary part at every VGS
    let mut expect = Vec::new();
    text.push_str("\n.control\n");
    for (index, value) in vgs.iter().enumerate() {
        let number = index + 1;
        let _ = writeln!(
            text,
            "alter vg dc={value}\nalter vd dc={value}\nac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}\n\
             let cgg{number} = imag(-i(vg)) / (2 * pi * {FREQUENCY_HZ})\nprint cgg{number}"
        );
        expect.push(format!("cgg{number}"));
    }
    text.push_str(".endc\n.end\n");
    let expect: Vec<&str> = expect.iter().map(String::as_str).collect();
    Deck::new(name, &text, &expect)
}

pub fn read_cgg(outcome: &Outcome, count: usize) -> Result<Vec<f64>, Error> {
    (1..=count)
        .map(|number| {
            let farad = outcome.value(&format!("cgg{number}"))?;
            if !(farad > 0.0) {
                return Err(Error(format!("{}: cgg{number} is {farad} F", outcome.folder.display())));
            }
            Ok(farad)
        })
        .collect()
}

/// A known current into the gate from 0 V, printing the time at which the gate reaches `end_v`.
pub fn charge_deck(name: &str, corner: &str, temp_c: f64, w_um: f64, fingers: u32, current_a: f64, end_v: f64) -> Deck {
    let mut text = format!(
        "* {MODEL} gate charge, W {w_um} um in {}, L {LENGTH_UM} um, on mos_{corner} at {temp_c} C\n",
        fingers_text(fingers)
    );
    let _ = writeln!(text, ".lib cornerMOShv.lib mos_{corner}\n.temp {temp_c}\n");

    // Give the gate a 1e15 ohm path to ground, so that the operating point at 0 A finds it at 0 V.
    let _ = writeln!(
        text,
        "igate 0 g pwl(0 0 {CHARGE_EDGE_S} {current_a})\nrleak g 0 1e15\nvd d 0 dc {end_v}"
    );
    let _ = writeln!(text, "x1 d g 0 0 {MODEL} w={w_um}u l={LENGTH_UM}u ng={fingers}");

    // Bound the run by the time a capacitance of 5 fF/um2 would take, above any gate of the fit.
    let stop = 5e-15 * w_um * LENGTH_UM * end_v / current_a;
    let _ = writeln!(
        text,
        "\n.control\ntran {:e} {stop:e} 0 {:e}\nmeas tran reach when v(g)={end_v}\n.endc\n.end",
        stop / 1000.0,
        stop / 1000.0
    );
    Deck::new(name, &text, &["reach"])
}

/// Charge delivered to the gate by the time it reached the end voltage, in coulombs.
pub fn read_charge(outcome: &Outcome, current_a: f64) -> Result<f64, Error> {
    let reach = outcome.value("reach")?;
    if !(reach > CHARGE_EDGE_S) {
        return Err(Error(format!(
            "{}: the gate reached its end voltage at {reach} s",
            outcome.folder.display()
        )));
    }
    Ok(current_a * (reach - CHARGE_EDGE_S / 2.0))
}

/// Compare the capacitance per area of the check geometry with the fitted one at every VGS.
pub fn check_geometry(fitted_ff_um2: &[f64], check_ff_um2: &[f64]) -> Result<f64, Error> {
    if fitted_ff_um2.len() != check_ff_um2.len() || fitted_ff_um2.is_empty() {
        return Err(Error(
            "the geometry check needs one capacitance a VGS at both geometries".into(),
        ));
    }
    let mut largest: f64 = 0.0;
    for (index, (fitted, check)) in fitted_ff_um2.iter().zip(check_ff_um2).enumerate() {
        let change = check / fitted - 1.0;
        if !(change.abs() <= GEOMETRY_LIMIT) {
            return Err(Error(format!(
                "the gate capacitance at {CHECK_WIDTH_UM} um in {} is {check:.4} fF/um2 against \
                 {fitted:.4} at {WIDTH_UM} um in {} (VGS point {}), {:+.2} % over the limit of {:.0} %",
                fingers_text(CHECK_FINGERS),
                fingers_text(FINGERS),
                index + 1,
                100.0 * change,
                100.0 * GEOMETRY_LIMIT
            )));
        }
        largest = if change.abs() > largest.abs() { change } else { largest };
    }
    Ok(largest)
}

/// Compare a simulated gate charge with the fitted one.
pub fn check_charge(fitted_c: f64, simulated_c: f64) -> Result<f64, Error> {
    if !(fitted_c > 0.0 && simulated_c > 0.0 && fitted_c.is_finite() && simulated_c.is_finite()) {
        return Err(Error(format!(
            "the charge check needs two positive charges, not {fitted_c} C and {simulated_c} C"
        )));
    }
    let change = fitted_c / simulated_c - 1.0;
    if !(change.abs() <= CHARGE_LIMIT) {
        return Err(Error(format!(
            "the fitted gate charge {:.2} fC lies {:+.2} % from the simulated {:.2} fC, over the limit of {:.0} %",
            fitted_c * 1e15,
            100.0 * change,
            simulated_c * 1e15,
            100.0 * CHARGE_LIMIT
        )));
    }
    Ok(change)
}

fn write(path: &Path, rows: &[GateCapRow], geometry_change: f64, charge: (f64, f64)) -> Result<(), Error> {
    let mut text = String::new();
    let _ = writeln!(
        text,
        "{NOTICE} ({GENERATOR}) from {MODEL} runs on the cornerMOShv sections mos_tt, mos_ss, mos_ff, mos_sf \
         and mos_fs; rerun `make fit` rather than editing this file."
    );
    let _ = writeln!(
        text,
        "# cgg_ff_um2 is the gate's capacitance per drawn W L, read from the imaginary part of the gate current at \
         {FREQUENCY_HZ} Hz, for W {WIDTH_UM} um in {} at L {LENGTH_UM} um with the drain at the gate's DC voltage \
         and source and bulk at 0. Overlaps, fringes and the gate-bulk overlap are included.",
        fingers_text(FINGERS)
    );
    let _ = writeln!(
        text,
        "# At {CHECK_WIDTH_UM} um in {} ({CHECK_CORNER}, {CHECK_TEMP_C} C) it differs by up to {:+.2} %. A {:.0} nA \
         charge of the fitted unit's gate from 0 V to {CHARGE_END_V} V took {:.2} fC, and the fit integrates to \
         {:.2} fC.",
        fingers_text(CHECK_FINGERS),
        100.0 * geometry_change,
        CHARGE_CURRENT_A * 1e9,
        charge.1 * 1e15,
        charge.0 * 1e15
    );
    let _ = writeln!(text, "{HEADER}");
    for row in rows {
        let _ = writeln!(
            text,
            "{},{},{},{:.5}",
            row.corner, row.temp_c, row.vgs_v, row.cgg_ff_um2
        );
    }
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
    }
    fs::write(path, text).map_err(|error| Error::file(path, error))
}

impl GateCapFit {
    pub fn load(path: &Path) -> Result<GateCapFit, Error> {
        let describe = |value: f64| format!("the capacitance {value} fF/um2");
        let rows: Vec<GateCapRow> = vgs_grid::read(path, HEADER, "cgg_ff_um2", &describe)?
            .into_iter()
            .map(|row| GateCapRow { corner: row.corner, temp_c: row.temp_c, vgs_v: row.vgs_v, cgg_ff_um2: row.value })
            .collect();

        // The charge is integrated from 0 V, so the axis must start there.
        let fit = GateCapFit { rows };
        let axis = vgs_grid::vgs_axis(&fit.grid(), CORNERS[0], f64::from(TEMPERATURES_C[0]));
        if axis[0] != 0.0 {
            return Err(Error::file(
                path,
                format!(
                    "holds {} VGS values for {} at {} C, starting at {} V, where two or more from 0 V are needed",
                    axis.len(),
                    CORNERS[0],
                    TEMPERATURES_C[0],
                    axis[0]
                ),
            ));
        }
        Ok(fit)
    }

    fn grid(&self) -> Vec<GridRow> {
        self.rows
            .iter()
            .map(|row| GridRow { corner: row.corner.clone(), temp_c: row.temp_c, vgs_v: row.vgs_v, value: row.cgg_ff_um2 })
            .collect()
    }

    fn curve(&self, corner: &str, temp_c: f64) -> Vec<(f64, f64)> {
        let grid = self.grid();
        vgs_grid::vgs_axis(&grid, corner, temp_c)
            .into_iter()
            .map(|vgs| (vgs, vgs_grid::value(&grid, corner, temp_c, vgs)))
            .collect()
    }

    // Capacitance and the charge from 0 V at one fitted temperature, straight between the VGS rows.
    fn at_temperature(&self, corner: &str, temp_c: f64, vgs_v: f64) -> Result<(f64, f64), Error> {
        let curve = self.curve(corner, temp_c);
        if curve.is_empty() {
            return Err(Error(format!(
                "the gate capacitance fit holds no row for {corner} at {temp_c} C"
            )));
        }
        let axis: Vec<f64> = curve.iter().map(|(vgs, _)| *vgs).collect();
        let (low, high) = bracket(&axis, vgs_v).ok_or_else(|| {
            Error(format!(
                "the gate capacitance is fitted from VGS {} V to {} V, not at {vgs_v} V",
                axis[0],
                axis[axis.len() - 1]
            ))
        })?;
        let capacitance = between(vgs_v, curve[low], curve[high]);

        // integrate the straight pieces up to VGS
        let mut charge = 0.0;
        for pair in curve[..=low].windows(2) {
            charge += 0.5 * (pair[0].1 + pair[1].1) * (pair[1].0 - pair[0].0);
        }
        charge += 0.5 * (curve[low].1 + capacitance) * (vgs_v - curve[low].0);
        Ok((capacitance, charge))
    }

    // Interpolate both figures linearly in temperature.
    fn lookup(&self, corner: &str, temp_c: f64, vgs_v: f64) -> Result<(f64, f64), Error> {
        if !CORNERS.contains(&corner) {
            return Err(Error(format!("{corner:?} is not a MOS corner (tt, ss, ff, sf or fs)")));
        }
        let temps: Vec<f64> = TEMPERATURES_C.iter().map(|&temp| f64::from(temp)).collect();
        let (low, high) = bracket(&temps, temp_c).ok_or_else(|| {
            Error(format!(
                "the gate capacitance is fitted from {} C to {} C, not at {temp_c} C",
                temps[0],
                temps[temps.len() - 1]
            ))
        })?;
        let cold = self.at_temperature(corner, temps[low], vgs_v)?;
        let hot = self.at_temperature(corner, temps[high], vgs_v)?;
        Ok((
            between(temp_c, (temps[low], cold.0), (temps[high], hot.0)),
            between(temp_c, (temps[low], cold.1), (temps[high], hot.1)),
        ))
    }

    /// Small-signal gate capacitance per gate area at VGS, in fF/um2.
    pub fn cap_ff_um2(&self, corner: &str, temp_c: f64, vgs_v: f64) -> Result<f64, Error> {
        Ok(self.lookup(corner, temp_c, vgs_v)?.0)
    }

    /// Gate charge per gate area from 0 V up to VGS, in fC/um2.
    pub fn charge_fc_um2(&self, corner: &str, temp_c: f64, vgs_v: f64) -> Result<f64, Error> {
        Ok(self.lookup(corner, temp_c, vgs_v)?.1)
    }

    /// Mean capacitance per gate area that a gate charged from 0 V to VGS has seen, in fF/um2.
    pub fn mean_cap_ff_um2(&self, corner: &str, temp_c: f64, vgs_v: f64) -> Result<f64, Error> {
        if !(vgs_v > 0.0) {
            return Err(Error(format!(
                "the mean gate capacitance needs a VGS above 0 V, not {vgs_v} V"
            )));
        }
        Ok(self.charge_fc_um2(corner, temp_c, vgs_v)? / vgs_v)
    }
}

pub fn fit(runner: &Runner, out: &Path) -> Result<GateCapFit, Error> {
    let started = Instant::now();
    let vgs = vgs_values();

    // one deck a corner and temperature, the geometry check and the charge check
    let mut cases = Vec::new();
    for corner in CORNERS {
        for temp_c in TEMPERATURES_C {
            cases.push((corner, temp_c));
        }
    }
    let mut decks: Vec<Deck> = cases
        .iter()
        .map(|(corner, temp_c)| {
            let name = format!("gate_cap_{corner}_{}", temperature_name(*temp_c));
            deck(&name, corner, f64::from(*temp_c), WIDTH_UM, FINGERS, &vgs)
        })
        .collect();
    let check_temp = temperature_name(CHECK_TEMP_C);
    let check_temp_c = f64::from(CHECK_TEMP_C);
    decks.push(deck(
        &format!("gate_cap_check_{CHECK_CORNER}_{check_temp}"),
        CHECK_CORNER,
        check_temp_c,
        CHECK_WIDTH_UM,
        CHECK_FINGERS,
        &vgs,
    ));
    decks.push(charge_deck(
        &format!("gate_charge_{CHECK_CORNER}_{check_temp}"),
        CHECK_CORNER,
        check_temp_c,
        WIDTH_UM,
        FINGERS,
        CHARGE_CURRENT_A,
        CHARGE_END_V,
    ));
    println!(
        "gate cap: {} runs ({} corners, {} temperatures, a geometry check and a charge check) of {} VGS points, \
         on {} workers",
        decks.len(),
        CORNERS.len(),
        TEMPERATURES_C.len(),
        vgs.len(),
        runner.workers
    );

    // run every deck in one batch
    let outcomes = runner.run_all(&decks);
    let failures: Vec<String> = outcomes
        .iter()
        .filter_map(|outcome| outcome.as_ref().err().map(|error| error.0.clone()))
        .collect();
    if !failures.is_empty() {
        return Err(Error(format!(
            "{} of {} gate capacitance runs failed:\n  {}",
            failures.len(),
            decks.len(),
            failures.join("\n  ")
        )));
    }
    let outcomes: Vec<Outcome> = outcomes
        .into_iter()
        .map(|outcome| outcome.expect("failures were refused above"))
        .collect();
    println!(
        "gate cap: {} runs done in {:.1} s",
        decks.len(),
        started.elapsed().as_secs_f64()
    );

    // collect the capacitance per area
    let mut rows = Vec::new();
    let mut fitted_check = Vec::new();
    for ((corner, temp_c), outcome) in cases.iter().zip(&outcomes) {
        let farads = read_cgg(outcome, vgs.len())?;
        let per_area: Vec<f64> = farads.iter().map(|farad| farad * 1e15 / area_um2(WIDTH_UM)).collect();
        for (vgs_v, cgg_ff_um2) in vgs.iter().zip(&per_area) {
            rows.push(GateCapRow {
                corner: corner.to_string(),
                temp_c: f64::from(*temp_c),
                vgs_v: *vgs_v,
                cgg_ff_um2: *cgg_ff_um2,
            });
        }
        if *corner == CHECK_CORNER && *temp_c == CHECK_TEMP_C {
            fitted_check = per_area.clone();
        }
        let at = |vgs_v: f64| {
            vgs.iter()
                .position(|&node| node == vgs_v)
                .map_or(f64::NAN, |index| per_area[index])
        };
        println!(
            "gate cap {corner} {temp_c} C: {:.3} fF/um2 at 0 V, {:.3} at 0.3 V, {:.3} at 0.5 V, {:.3} at 1.0 V",
            at(0.0),
            at(0.3),
            at(0.5),
            at(1.0)
        );
    }

    // check the second geometry
    let check: Vec<f64> = read_cgg(&outcomes[cases.len()], vgs.len())?
        .iter()
        .map(|farad| farad * 1e15 / area_um2(CHECK_WIDTH_UM))
        .collect();
    let change = check_geometry(&fitted_check, &check)?;
    println!(
        "gate cap: {CHECK_WIDTH_UM} um in {} differs by up to {:+.2} % from {WIDTH_UM} um in {} \
         ({CHECK_CORNER}, {CHECK_TEMP_C} C), within {:.0} %",
        fingers_text(CHECK_FINGERS),
        100.0 * change,
        fingers_text(FINGERS),
        100.0 * GEOMETRY_LIMIT
    );

    // check the charge against the integral of the fit
    let simulated = read_charge(&outcomes[cases.len() + 1], CHARGE_CURRENT_A)?;
    let fitted = GateCapFit { rows: rows.clone() }.charge_fc_um2(CHECK_CORNER, check_temp_c, CHARGE_END_V)?
        * 1e-15
        * area_um2(WIDTH_UM);
    let charge_change = check_charge(fitted, simulated)?;
    println!(
        "gate cap: a {:.0} nA charge to {CHARGE_END_V} V took {:.2} fC, the fit gives {:.2} fC ({:+.2} %, within {:.0} %)",
        CHARGE_CURRENT_A * 1e9,
        simulated * 1e15,
        fitted * 1e15,
        100.0 * charge_change,
        100.0 * CHARGE_LIMIT
    );
    write(out, &rows, change, (fitted, simulated))?;
    println!(
        "gate cap: wrote {} ({} rows) after {:.1} s",
        out.display(),
        rows.len(),
        started.elapsed().as_secs_f64()
    );
    GateCapFit::load(out)
}
