// Device-pair mismatch fit

use std::fs;
use std::path::{Path, PathBuf};

use crate::spice::runner::{Deck, Outcome, Runner};
use crate::Error;

pub const GENERATOR: &str = "src/devices/mismatch.rs";
pub const HEADER: &str = "device,a_vt_pair_mv_um,a_beta_pair_pct_um,a_cm_pair_ppm_um2,samples,areas";

const SUPPLY: f64 = 3.3;
const DRAIN_SOURCE: f64 = 1.65;
const WEAK_SWEEP: [f64; 2] = [0.2, 1.0];
const WEAK_STEP: f64 = 0.001;

// weak-inversion check current for a square device
pub const WEAK_CURRENT: f64 = 10e-9;

// Common-mode pairs are single fingers at the tables' width, near the input pair's current density.
pub const CM_WIDTH_UM: f64 = 5.0;
pub const CM_CURRENT_PER_UM: f64 = 10e-9;

// The shared source moves over the input pair's common source across the input range, while the
// drains stay at the load diode's level, so VSB rises and VDS falls by the same step.
pub const CM_SOURCE: [f64; 2] = [0.3, 0.8];
pub const CM_DRAIN: f64 = 2.1;

// Gate-source window and step of the sweeps that find each gate voltage at the current.
const CM_WINDOW: [f64; 2] = [0.2, 1.2];
const CM_STEP: f64 = 0.001;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Device {
    HvNmos,
    HvPmos,
}

impl Device {
    pub const ALL: [Device; 2] = [Device::HvNmos, Device::HvPmos];

    pub fn name(self) -> &'static str {
        match self {
            Device::HvNmos => "sg13_hv_nmos",
            Device::HvPmos => "sg13_hv_pmos",
        }
    }

    pub fn from_name(name: &str) -> Option<Device> {
        Device::ALL.into_iter().find(|device| device.name() == name)
    }

    // Read the square law where the root of the drain current is straightest, so that a pure
    // threshold shift reads back within a few percent at every area.
    pub fn strong_vgs(self) -> [f64; 2] {
        match self {
            Device::HvNmos => [1.3, 1.9],
            Device::HvPmos => [1.1, 1.5],
        }
    }

    // gate node voltage for a VGS
    fn gate_node(self, vgs: f64) -> f64 {
        match self {
            Device::HvNmos => vgs,
            Device::HvPmos => SUPPLY - vgs,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Geometry {
    pub w_um: f64,
    pub l_um: f64,
}

impl Geometry {
    pub fn root_area(&self) -> f64 {
        (self.w_um * self.l_um).sqrt()
    }

    pub fn label(&self) -> String {
        format!("{}/{} um", self.w_um, self.l_um)
    }
}

#[derive(Debug, Clone)]
pub struct Plan {
    pub devices: Vec<Device>,
    pub geometries: Vec<Geometry>,
    pub lengths_um: Vec<f64>,
    pub decks_per_area: u32,
    pub pairs_per_deck: usize,
}

impl Plan {
    // Square devices from 4 um2 to 100 um2 bracket the load unit (5 um2) and the pair unit (34 um2).
    // The common-mode lengths are the pair lengths of the sizing grid, where the kit's length
    // mismatch moves the offset with the common mode.
    pub fn standard() -> Plan {
        Plan {
            devices: Device::ALL.to_vec(),
            geometries: [2.0, 5.0, 10.0].iter().map(|&side| Geometry { w_um: side, l_um: side }).collect(),
            lengths_um: vec![0.6, 0.85, 1.0],
            decks_per_area: 20,
            pairs_per_deck: 10,
        }
    }

    pub fn samples_per_area(&self) -> usize {
        self.decks_per_area as usize * self.pairs_per_deck
    }

    // Give every device and area its own block of seeds, because one seed draws the same
    // normal deviates at every area and would tie the areas' estimates together.
    pub fn seed(&self, device: usize, geometry: usize, deck: u32) -> u32 {
        let block = (device * self.geometries.len() + geometry) as u32;
        1000 * block + deck + 1
    }

    // The common-mode runs take the blocks after every area's.
    pub fn common_mode_seed(&self, device: usize, length: usize, deck: u32) -> u32 {
        let block = (self.devices.len() * self.geometries.len() + device * self.lengths_um.len() + length) as u32;
        1000 * block + deck + 1
    }

    fn check(&self) -> Result<(), Error> {
        if self.devices.is_empty() || self.geometries.is_empty() || self.pairs_per_deck == 0 {
            return Err(Error("the mismatch plan holds no device, area or pair".into()));
        }
        if self.lengths_um.is_empty() || self.lengths_um.iter().any(|length| !(length.is_finite() && *length > 0.0)) {
            return Err(Error(format!("the mismatch plan needs common-mode lengths above zero, not {:?}", self.lengths_um)));
        }
        if self.decks_per_area == 0 || self.decks_per_area > 1000 {
            return Err(Error(format!("the mismatch plan needs 1 to 1000 decks an area, not {}", self.decks_per_area)));
        }
        if self.samples_per_area() < 3 {
            return Err(Error("the mismatch plan needs at least three pairs an area".into()));
        }
        Ok(())
    }
}

fn number(value: f64) -> String {
    format!("{value:.4}")
}

// sides of every pair
const SIDES: [&str; 2] = ["a", "b"];

fn models(seed: u32) -> String {
    format!(".option seed={seed}\n.lib cornerMOShv.lib mos_tt_mismatch\n.temp 27\n\n")
}

fn pair_cards(device: Device, geometry: Geometry, pairs: usize, source: &str, body: &str, drain: f64) -> String {
    let mut text = String::from("* device pairs\n");
    for pair in 1..=pairs {
        for side in SIDES {
            text.push_str(&format!("vd{side}{pair} d{side}{pair} 0 dc {}\n", number(drain)));
            text.push_str(&format!(
                "x{side}{pair} d{side}{pair} g {source} {body} {} w={}u l={}u ng=1\n",
                device.name(),
                geometry.w_um,
                geometry.l_um
            ));
        }
    }
    text
}

pub fn deck_name(device: Device, geometry: Geometry, seed: u32) -> String {
    format!("mismatch_{}_{}x{}_seed{seed}", device.name(), geometry.w_um, geometry.l_um)
}

pub fn pair_deck(device: Device, geometry: Geometry, seed: u32, pairs: usize) -> Deck {
    let mut text = format!("{} pairs at {}, seed {seed}\n", device.name(), geometry.label());

    // models and seed
    text.push_str(&models(seed));

    // supplies
    let (source, drain) = match device {
        Device::HvNmos => ("0", DRAIN_SOURCE),
        Device::HvPmos => {
            text.push_str(&format!("vdd top 0 dc {}\n", number(SUPPLY)));
            ("top", SUPPLY - DRAIN_SOURCE)
        }
    };
    text.push_str(&format!("vg g 0 dc {}\n\n", number(device.gate_node(device.strong_vgs()[0]))));

    // add pairs with their own drain sources
    text.push_str(&pair_cards(device, geometry, pairs, source, source, drain));

    // print the strong-inversion currents
    let sign = match device {
        Device::HvNmos => "-",
        Device::HvPmos => "",
    };
    let mut expect = Vec::new();
    text.push_str("\n.control\n");
    for (point, vgs) in ["low", "high"].iter().zip(device.strong_vgs()) {
        text.push_str(&format!("* strong inversion at VGS {vgs} V\nalter vg dc={}\nop\n", number(device.gate_node(vgs))));
        for pair in 1..=pairs {
            for side in SIDES {
                let name = format!("{point}_{side}{pair}");
                text.push_str(&format!("let {name} = {sign}i(vd{side}{pair})\nprint {name}\n"));
                expect.push(name);
            }
        }
    }

    // sweep the gate for the weak-inversion check
    let current = WEAK_CURRENT * geometry.w_um / geometry.l_um;
    let (start, stop) = (device.gate_node(WEAK_SWEEP[0]), device.gate_node(WEAK_SWEEP[1]));
    let step = if stop > start { WEAK_STEP } else { -WEAK_STEP };
    text.push_str(&format!("* gate voltage at {current:.3e} A\ndc vg {} {} {step}\n", number(start), number(stop)));
    for pair in 1..=pairs {
        for side in SIDES {
            let name = format!("weak_{side}{pair}");
            text.push_str(&format!("let current_{side}{pair} = {sign}i(vd{side}{pair})\n"));
            text.push_str(&format!("meas dc {name} when current_{side}{pair}={current:.4e}\n"));
            expect.push(name);
        }
    }
    text.push_str(".endc\n.end\n");

    let expect: Vec<&str> = expect.iter().map(String::as_str).collect();
    Deck::new(&deck_name(device, geometry, seed), &text, &expect)
}

pub fn common_mode_deck_name(device: Device, l_um: f64, seed: u32) -> String {
    format!("common_mode_{}_{}x{}_seed{seed}", device.name(), CM_WIDTH_UM, l_um)
}

pub fn common_mode_deck(device: Device, l_um: f64, seed: u32, pairs: usize) -> Deck {
    let geometry = Geometry { w_um: CM_WIDTH_UM, l_um };
    let mut text = format!("{} pairs at {} over the common-mode range, seed {seed}\n", device.name(), geometry.label());

    // models and seed
    text.push_str(&models(seed));

    // supplies
    let (body, sources, drain) = match device {
        Device::HvNmos => ("0", CM_SOURCE, CM_DRAIN),
        Device::HvPmos => {
            text.push_str(&format!("vdd top 0 dc {}\n", number(SUPPLY)));
            ("top", CM_SOURCE.map(|source| SUPPLY - source), SUPPLY - CM_DRAIN)
        }
    };
    let gate = |source: f64, vgs: f64| match device {
        Device::HvNmos => source + vgs,
        Device::HvPmos => source - vgs,
    };
    text.push_str(&format!("vs s 0 dc {}\nvg g 0 dc {}\n\n", number(sources[0]), number(gate(sources[0], CM_WINDOW[0]))));

    // add pairs at a shared source and gate, with their own drain sources
    text.push_str(&pair_cards(device, geometry, pairs, "s", body, drain));

    // Find each gate voltage at the current on the log of the current, which is nearly straight
    // in the gate voltage, so that the interpolation between sweep points adds well under 1 uV.
    let sign = match device {
        Device::HvNmos => "-",
        Device::HvPmos => "",
    };
    let level = (CM_CURRENT_PER_UM * CM_WIDTH_UM).ln();
    let step = match device {
        Device::HvNmos => CM_STEP,
        Device::HvPmos => -CM_STEP,
    };
    let mut expect = Vec::new();
    text.push_str("\n.control\n");
    for (point, &source) in ["low", "high"].iter().zip(&sources) {
        let (start, stop) = (gate(source, CM_WINDOW[0]), gate(source, CM_WINDOW[1]));
        text.push_str(&format!("* gate voltages with the source at {}\nalter vs dc={}\n", number(source), number(source)));
        text.push_str(&format!("dc vg {} {} {step}\n", number(start), number(stop)));
        for pair in 1..=pairs {
            for side in SIDES {
                text.push_str(&format!("let log_{side}{pair} = ln({sign}i(vd{side}{pair}))\n"));
                text.push_str(&format!("meas dc {point}_{side}{pair} when log_{side}{pair}={level:.6}\n"));
                expect.push(format!("{point}_{side}{pair}"));
            }
        }
    }
    text.push_str(".endc\n.end\n");

    let expect: Vec<&str> = expect.iter().map(String::as_str).collect();
    Deck::new(&common_mode_deck_name(device, l_um, seed), &text, &expect)
}

// Offset change of each pair, |VGS| of a less that of b, in ppm a volt of source step.
pub fn read_common_mode(outcome: &Outcome, device: Device, pairs: usize) -> Result<Vec<f64>, Error> {
    let polarity = match device {
        Device::HvNmos => 1.0,
        Device::HvPmos => -1.0,
    };
    let step = CM_SOURCE[1] - CM_SOURCE[0];
    (1..=pairs)
        .map(|pair| {
            let gate = |point: &str, side: &str| outcome.value(&format!("{point}_{side}{pair}"));
            let low = gate("low", "a")? - gate("low", "b")?;
            let high = gate("high", "a")? - gate("high", "b")?;
            Ok(polarity * (high - low) / step * 1e6)
        })
        .collect()
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Transistor {
    pub vt: f64,
    pub beta: f64,
    pub vgs_weak: f64,
}

// square law through two points
pub fn square_law(vgs: [f64; 2], current: [f64; 2]) -> Option<(f64, f64)> {
    let rising = vgs[1] > vgs[0] && current[0] > 0.0 && current[1] > current[0];
    if !rising {
        return None;
    }
    let slope = (current[1].sqrt() - current[0].sqrt()) / (vgs[1] - vgs[0]);
    Some((vgs[0] - current[0].sqrt() / slope, 2.0 * slope * slope))
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PairSample {
    pub seed: u32,
    pub pair: usize,
    pub a: Transistor,
    pub b: Transistor,
}

impl PairSample {
    pub fn delta_vt(&self) -> f64 {
        self.a.vt - self.b.vt
    }

    pub fn delta_beta(&self) -> f64 {
        2.0 * (self.a.beta - self.b.beta) / (self.a.beta + self.b.beta)
    }

    pub fn delta_vgs_weak(&self) -> f64 {
        self.a.vgs_weak - self.b.vgs_weak
    }
}

pub fn read_pairs(outcome: &Outcome, device: Device, seed: u32, pairs: usize) -> Result<Vec<PairSample>, Error> {
    let transistor = |side: &str, pair: usize| -> Result<Transistor, Error> {
        let low = outcome.value(&format!("low_{side}{pair}"))?;
        let high = outcome.value(&format!("high_{side}{pair}"))?;
        let gate = outcome.value(&format!("weak_{side}{pair}"))?;
        let Some((vt, beta)) = square_law(device.strong_vgs(), [low, high]) else {
            return Err(Error(format!(
                "{}: cannot fit the square law to {side}{pair} ({low:e} A, {high:e} A)",
                outcome.folder.display()
            )));
        };
        let vgs_weak = match device {
            Device::HvNmos => gate,
            Device::HvPmos => SUPPLY - gate,
        };
        Ok(Transistor { vt, beta, vgs_weak })
    };
    (1..=pairs)
        .map(|pair| Ok(PairSample { seed, pair, a: transistor("a", pair)?, b: transistor("b", pair)? }))
        .collect()
}

pub fn standard_deviation(values: &[f64]) -> f64 {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    (values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0)).sqrt()
}

// least squares through the origin
pub fn through_origin(points: &[(f64, f64)]) -> f64 {
    let moment: f64 = points.iter().map(|(x, y)| x * y).sum();
    let square: f64 = points.iter().map(|(x, _)| x * x).sum();
    moment / square
}

#[derive(Debug, Clone)]
pub struct AreaSpread {
    pub geometry: Geometry,
    pub samples: Vec<PairSample>,
    pub sigma_vt_mv: f64,
    pub sigma_beta_pct: f64,
}

impl AreaSpread {
    pub fn new(geometry: Geometry, samples: Vec<PairSample>) -> AreaSpread {
        let delta_vt: Vec<f64> = samples.iter().map(|sample| 1e3 * sample.delta_vt()).collect();
        let delta_beta: Vec<f64> = samples.iter().map(|sample| 1e2 * sample.delta_beta()).collect();
        AreaSpread {
            geometry,
            sigma_vt_mv: standard_deviation(&delta_vt),
            sigma_beta_pct: standard_deviation(&delta_beta),
            samples,
        }
    }

    pub fn a_vt(&self) -> f64 {
        self.sigma_vt_mv * self.geometry.root_area()
    }

    pub fn a_beta(&self) -> f64 {
        self.sigma_beta_pct * self.geometry.root_area()
    }
}

#[derive(Debug, Clone)]
pub struct LengthSpread {
    pub l_um: f64,
    pub changes_ppm: Vec<f64>,
    pub sigma_ppm: f64,
}

impl LengthSpread {
    pub fn new(l_um: f64, changes_ppm: Vec<f64>) -> LengthSpread {
        LengthSpread { l_um, sigma_ppm: standard_deviation(&changes_ppm), changes_ppm }
    }

    pub fn a_cm(&self) -> f64 {
        self.sigma_ppm * self.l_um * self.l_um
    }
}

// item of greatest distance, the earlier one on a tie
fn farthest<T>(items: &[T], distance: impl Fn(&T) -> f64) -> Option<&T> {
    items.iter().fold(None, |worst: Option<&T>, item| match worst {
        Some(worst) if distance(worst) >= distance(item) => Some(worst),
        _ => Some(item),
    })
}

// length farthest from the fit, relatively
pub fn farthest_length(spreads: &[LengthSpread], a_cm: f64) -> Option<&LengthSpread> {
    farthest(spreads, |spread| (spread.a_cm() / a_cm - 1.0).abs())
}

// area farthest from the fit, relatively
pub fn farthest_area(spreads: &[AreaSpread], a_vt: f64) -> Option<&AreaSpread> {
    farthest(spreads, |spread| (spread.a_vt() / a_vt - 1.0).abs())
}

pub fn largest_offset(samples: &[PairSample]) -> Option<&PairSample> {
    farthest(samples, |sample| sample.delta_vt().abs())
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct MismatchFit {
    pub device: Device,
    pub a_vt_pair_mv_um: f64,
    pub a_beta_pair_pct_um: f64,
    pub a_cm_pair_ppm_um2: f64,
    pub samples: usize,
    pub areas: usize,
}

impl MismatchFit {
    // Fit the common-mode figure against 1/L^2 rather than area, because the kit draws its length
    // mismatch once an instance with the same spread at every size. The NMOS figure follows that
    // law from 0.6 um to 1 um within a few percent, while the PMOS one falls faster.
    pub fn from_spreads(device: Device, spreads: &[AreaSpread], lengths: &[LengthSpread]) -> MismatchFit {
        let inverse_root = |spread: &AreaSpread| 1.0 / spread.geometry.root_area();
        let vt: Vec<(f64, f64)> = spreads.iter().map(|spread| (inverse_root(spread), spread.sigma_vt_mv)).collect();
        let beta: Vec<(f64, f64)> = spreads.iter().map(|spread| (inverse_root(spread), spread.sigma_beta_pct)).collect();
        let cm: Vec<(f64, f64)> = lengths.iter().map(|spread| (spread.l_um.powi(-2), spread.sigma_ppm)).collect();
        let counts = spreads.iter().map(|spread| spread.samples.len()).chain(lengths.iter().map(|spread| spread.changes_ppm.len()));
        MismatchFit {
            device,
            a_vt_pair_mv_um: through_origin(&vt),
            a_beta_pair_pct_um: through_origin(&beta),
            a_cm_pair_ppm_um2: through_origin(&cm),
            samples: counts.min().unwrap_or(0),
            areas: spreads.len(),
        }
    }

    pub fn sigma_vt_mv(&self, geometry: Geometry) -> f64 {
        self.a_vt_pair_mv_um / geometry.root_area()
    }

    pub fn sigma_beta_pct(&self, geometry: Geometry) -> f64 {
        self.a_beta_pair_pct_um / geometry.root_area()
    }

    // offset change of a pair of single fingers, ppm a volt of source step
    pub fn sigma_cm_ppm(&self, l_um: f64) -> f64 {
        self.a_cm_pair_ppm_um2 / (l_um * l_um)
    }

    fn row(&self) -> String {
        format!(
            "{},{:.3},{:.4},{:.2},{},{}",
            self.device.name(),
            self.a_vt_pair_mv_um,
            self.a_beta_pair_pct_um,
            self.a_cm_pair_ppm_um2,
            self.samples,
            self.areas
        )
    }
}

#[derive(Debug, Clone)]
pub struct DeviceFit {
    pub fit: MismatchFit,
    pub spreads: Vec<AreaSpread>,
    pub lengths: Vec<LengthSpread>,
}

pub fn measure(runner: &Runner, plan: &Plan) -> Result<Vec<DeviceFit>, Error> {
    plan.check()?;
    let mut fits = Vec::new();
    for (device_index, &device) in plan.devices.iter().enumerate() {
        let mut spreads = Vec::new();
        for (geometry_index, &geometry) in plan.geometries.iter().enumerate() {
            // run one area's decks
            let seeds: Vec<u32> =
                (0..plan.decks_per_area).map(|deck| plan.seed(device_index, geometry_index, deck)).collect();
            let decks: Vec<Deck> =
                seeds.iter().map(|&seed| pair_deck(device, geometry, seed, plan.pairs_per_deck)).collect();
            let mut samples = Vec::new();
            for (outcome, &seed) in runner.run_all(&decks).into_iter().zip(&seeds) {
                samples.extend(read_pairs(&outcome?, device, seed, plan.pairs_per_deck)?);
            }

            let spread = AreaSpread::new(geometry, samples);
            println!(
                "mismatch {} {}: {} pairs (seeds {} to {}), sigma dVT {:.3} mV, sigma dbeta/beta {:.3} %",
                device.name(),
                geometry.label(),
                spread.samples.len(),
                seeds[0],
                seeds[seeds.len() - 1],
                spread.sigma_vt_mv,
                spread.sigma_beta_pct
            );
            spreads.push(spread);
        }

        // run one common-mode length's decks
        let mut lengths = Vec::new();
        for (length_index, &l_um) in plan.lengths_um.iter().enumerate() {
            let seeds: Vec<u32> =
                (0..plan.decks_per_area).map(|deck| plan.common_mode_seed(device_index, length_index, deck)).collect();
            let decks: Vec<Deck> =
                seeds.iter().map(|&seed| common_mode_deck(device, l_um, seed, plan.pairs_per_deck)).collect();
            let mut changes = Vec::new();
            for outcome in runner.run_all(&decks) {
                changes.extend(read_common_mode(&outcome?, device, plan.pairs_per_deck)?);
            }

            let spread = LengthSpread::new(l_um, changes);
            println!(
                "mismatch {} {} common mode: {} pairs (seeds {} to {}), sigma {:.1} ppm a volt of source",
                device.name(),
                Geometry { w_um: CM_WIDTH_UM, l_um }.label(),
                spread.changes_ppm.len(),
                seeds[0],
                seeds[seeds.len() - 1],
                spread.sigma_ppm
            );
            lengths.push(spread);
        }

        // fit against the inverse root area and the inverse square length
        let fit = MismatchFit::from_spreads(device, &spreads, &lengths);
        println!(
            "mismatch {}: A_VT,pair {:.3} mV um, A_beta,pair {:.4} % um, A_cm,pair {:.2} ppm um2",
            device.name(),
            fit.a_vt_pair_mv_um,
            fit.a_beta_pair_pct_um,
            fit.a_cm_pair_ppm_um2
        );
        if let Some(spread) = farthest_area(&spreads, fit.a_vt_pair_mv_um) {
            println!(
                "mismatch {}: {} lies farthest from the fit, at {:.3} mV um",
                device.name(),
                spread.geometry.label(),
                spread.a_vt()
            );
        }
        if let Some(spread) = farthest_length(&lengths, fit.a_cm_pair_ppm_um2) {
            println!(
                "mismatch {}: L {} um lies farthest from the common-mode fit, at {:.2} ppm um2",
                device.name(),
                spread.l_um,
                spread.a_cm()
            );
        }
        fits.push(DeviceFit { fit, spreads, lengths });
    }
    Ok(fits)
}

pub fn write(path: &Path, fits: &[MismatchFit]) -> Result<(), Error> {
    let mut text = format!(
        "# Generated by `jolly-pair fit` ({GENERATOR}) from device-pair Monte Carlo runs on mos_tt_mismatch at 27 C; rerun it rather than edit this file.\n{HEADER}\n"
    );
    for fit in fits {
        text.push_str(&fit.row());
        text.push('\n');
    }
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
    }
    fs::write(path, text).map_err(|error| Error::file(path, error))
}

pub fn fit_plan(runner: &Runner, plan: &Plan, out: &Path) -> Result<Vec<DeviceFit>, Error> {
    let fits = measure(runner, plan)?;
    let rows: Vec<MismatchFit> = fits.iter().map(|device| device.fit).collect();
    write(out, &rows)?;
    println!("wrote {}", out.display());
    Ok(fits)
}

pub fn fit(runner: &Runner, out: &Path) -> Result<(), Error> {
    let plan = Plan::standard();
    println!(
        "mismatch: {} devices, {} areas and {} common-mode lengths, {} pairs each in {} decks",
        plan.devices.len(),
        plan.geometries.len(),
        plan.lengths_um.len(),
        plan.samples_per_area(),
        plan.decks_per_area
    );
    fit_plan(runner, &plan, out).map(|_| ())
}

#[derive(Debug, Clone)]
pub struct MismatchTable {
    pub path: PathBuf,
    pub fits: Vec<MismatchFit>,
}

impl MismatchTable {
    pub fn read(path: &Path) -> Result<MismatchTable, Error> {
        let text = fs::read_to_string(path).map_err(|error| Error::file(path, error))?;
        let refuse = |line: usize, cause: &str| Error::file(path, format!("line {line}: {cause}"));
        let mut lines = text.lines().enumerate().map(|(index, line)| (index + 1, line.trim()));

        // check the notice and the header
        match lines.next() {
            Some((_, line)) if line.starts_with("# Generated by `jolly-pair fit`") => {}
            _ => return Err(refuse(1, "the first line is not the generated-file notice")),
        }
        match lines.next() {
            Some((_, line)) if line == HEADER => {}
            Some((line, _)) => return Err(refuse(line, &format!("the header is not {HEADER}"))),
            None => return Err(refuse(2, "the header is missing")),
        }

        // read the rows
        let mut fits: Vec<MismatchFit> = Vec::new();
        for (line, row) in lines.filter(|(_, row)| !row.is_empty()) {
            let fields: Vec<&str> = row.split(',').map(str::trim).collect();
            if fields.len() != 6 {
                return Err(refuse(line, &format!("expected 6 fields, found {}", fields.len())));
            }
            let device = Device::from_name(fields[0]).ok_or_else(|| refuse(line, &format!("unknown device {:?}", fields[0])))?;
            if fits.iter().any(|fit| fit.device == device) {
                return Err(refuse(line, &format!("{} is listed twice", device.name())));
            }
            let coefficient = |index: usize| match fields[index].parse::<f64>() {
                Ok(value) if value.is_finite() && value > 0.0 => Ok(value),
                _ => Err(refuse(line, &format!("{:?} is not a positive number", fields[index]))),
            };
            let count = |index: usize| match fields[index].parse::<usize>() {
                Ok(value) if value > 0 => Ok(value),
                _ => Err(refuse(line, &format!("{:?} is not a positive count", fields[index]))),
            };
            fits.push(MismatchFit {
                device,
                a_vt_pair_mv_um: coefficient(1)?,
                a_beta_pair_pct_um: coefficient(2)?,
                a_cm_pair_ppm_um2: coefficient(3)?,
                samples: count(4)?,
                areas: count(5)?,
            });
        }
        if fits.is_empty() {
            return Err(Error::file(path, "holds no device"));
        }
        Ok(MismatchTable { path: path.to_path_buf(), fits })
    }

    pub fn get(&self, device: Device) -> Result<&MismatchFit, Error> {
        self.fits
            .iter()
            .find(|fit| fit.device == device)
            .ok_or_else(|| Error::file(&self.path, format!("holds no row for {}", device.name())))
    }
}
