// ngspice runner

use std::collections::BTreeMap;
use std::env;
use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use crate::Error;

#[derive(Debug, Clone)]
pub struct Deck {
    pub name: String,
    pub text: String,
    pub files: Vec<(String, String)>,
    pub expect: Vec<String>,
}

impl Deck {
    pub fn new(name: &str, text: &str, expect: &[&str]) -> Deck {
        Deck {
            name: name.into(),
            text: text.into(),
            files: Vec::new(),
            expect: expect.iter().map(|figure| figure.to_string()).collect(),
        }
    }

    pub fn with_file(mut self, name: &str, text: &str) -> Deck {
        self.files.push((name.into(), text.into()));
        self
    }
}

// Iteration counts that bound every run, so a run ends by count and never by the clock.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct StepBound {
    pub operating_point: u32,
    pub sweep_point: u32,
    pub time_point: u32,
    pub gmin_steps: u32,
    pub source_steps: u32,
}

impl Default for StepBound {
    fn default() -> StepBound {
        StepBound { operating_point: 200, sweep_point: 100, time_point: 50, gmin_steps: 20, source_steps: 20 }
    }
}

impl StepBound {
    fn card(&self) -> String {
        format!(
            ".options itl1={} itl2={} itl4={} gminsteps={} srcsteps={}\n",
            self.operating_point, self.sweep_point, self.time_point, self.gmin_steps, self.source_steps
        )
    }
}

#[derive(Debug, Clone)]
pub struct Outcome {
    pub name: String,
    pub folder: PathBuf,
    pub values: BTreeMap<String, Vec<f64>>,
}

impl Outcome {
    pub fn value(&self, figure: &str) -> Result<f64, Error> {
        match self.values.get(figure).and_then(|values| values.last()) {
            Some(value) => Ok(*value),
            None => Err(Error(format!("{}: printed no value named {figure}", self.folder.display()))),
        }
    }
}

#[derive(Debug, Clone)]
pub struct Runner {
    pub root: PathBuf,
    pub workers: usize,
    pub bound: StepBound,
    pub spiceinit: PathBuf,
}

// Messages after which ngspice may still exit 0 although the analysis stopped.
const FAILURES: [&str; 8] = [
    "solution failed",
    "iteration limit reached",
    "timestep too small",
    "singular matrix",
    "no convergence",
    "simulation interrupted",
    "error:",
    "fatal",
];

fn figure_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic() || c == '_')
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '.')
}

// Read `name = number` lines; a figure line that holds no finite number is an error, never a zero.
pub fn read_figures(output: &str, folder: &Path, expect: &[String]) -> Result<BTreeMap<String, Vec<f64>>, Error> {
    let mut values: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for line in output.lines() {
        let Some((name, rest)) = line.split_once('=') else { continue };
        let (name, rest) = (name.trim(), rest.trim());
        if !figure_name(name) || rest.split_whitespace().count() != 1 {
            if expect.iter().any(|wanted| wanted == name) {
                return Err(Error(format!("{}: cannot read the line {line:?}", folder.display())));
            }
            continue;
        }
        match rest.parse::<f64>() {
            Ok(value) if value.is_finite() => values.entry(name.to_string()).or_default().push(value),
            _ => return Err(Error(format!("{}: cannot read the line {line:?}", folder.display()))),
        }
    }
    for wanted in expect {
        if !values.contains_key(wanted) {
            return Err(Error(format!("{}: printed no value named {wanted}", folder.display())));
        }
    }
    if values.is_empty() {
        return Err(Error(format!("{}: printed no value", folder.display())));
    }
    Ok(values)
}

impl Runner {
    pub fn new(root: &Path) -> Result<Runner, Error> {
        let kit = env::var("PDK_ROOT").map_err(|_| Error("PDK_ROOT is not set".into()))?;
        let spiceinit = Path::new(&kit).join("ihp-sg13g2/libs.tech/ngspice/.spiceinit");
        if !spiceinit.is_file() {
            return Err(Error::file(&spiceinit, "the kit's ngspice start-up file is missing"));
        }
        let workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
        Ok(Runner { root: root.to_path_buf(), workers, bound: StepBound::default(), spiceinit })
    }

    pub fn run(&self, deck: &Deck) -> Result<Outcome, Error> {
        // prepare the run folder
        let folder = self.root.join(&deck.name);
        if folder.exists() {
            fs::remove_dir_all(&folder).map_err(|error| Error::file(&folder, error))?;
        }
        fs::create_dir_all(&folder).map_err(|error| Error::file(&folder, error))?;

        // Copy the kit's start-up file in, because ngspice looks for .spiceinit in its working folder.
        let mut start = fs::read_to_string(&self.spiceinit).map_err(|error| Error::file(&self.spiceinit, error))?;
        start.push_str("\nset num_threads=1\n");
        fs::write(folder.join(".spiceinit"), start).map_err(|error| Error::file(&folder, error))?;

        // write the deck with the step bound after its title line
        let (title, body) = deck.text.split_once('\n').unwrap_or((deck.text.as_str(), ""));
        let text = format!("{title}\n{}{body}", self.bound.card());
        fs::write(folder.join("deck.sp"), text).map_err(|error| Error::file(&folder, error))?;
        for (name, contents) in &deck.files {
            fs::write(folder.join(name), contents).map_err(|error| Error::file(&folder, error))?;
        }

        // run ngspice on one thread
        let output = Command::new("ngspice")
            .arg("-b")
            .arg("deck.sp")
            .current_dir(&folder)
            .env("PDK", "ihp-sg13g2")
            .env("OMP_NUM_THREADS", "1")
            .output()
            .map_err(|error| Error(format!("{}: cannot start ngspice: {error}", folder.display())))?;
        let stdout = String::from_utf8_lossy(&output.stdout).into_owned();
        let stderr = String::from_utf8_lossy(&output.stderr).into_owned();
        fs::write(folder.join("output.log"), format!("{stdout}\n{stderr}")).map_err(|error| Error::file(&folder, error))?;

        // refuse a failed run
        let failure = stdout.lines().chain(stderr.lines()).find(|line| {
            let lower = line.to_lowercase();
            FAILURES.iter().any(|failure| lower.contains(failure))
        });
        if !output.status.success() || failure.is_some() {
            let last = stderr.lines().chain(stdout.lines()).filter(|line| !line.trim().is_empty()).last();
            let reason = failure.or(last).unwrap_or("no output").trim();
            return Err(Error(format!("{}: ngspice failed ({}): {reason}", folder.display(), output.status)));
        }
        let values = read_figures(&stdout, &folder, &deck.expect)?;
        Ok(Outcome { name: deck.name.clone(), folder, values })
    }

    // Run decks in parallel, one worker a core, each in its own folder.
    pub fn run_all(&self, decks: &[Deck]) -> Vec<Result<Outcome, Error>> {
        crate::pool::map(decks, self.workers, |deck| self.run(deck))
    }
}
