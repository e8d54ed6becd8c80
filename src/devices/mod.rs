// Device fitting

pub mod gate_cap;
pub mod mismatch;
pub mod resistor;
pub mod square_law;
pub mod sweep;
pub mod switch;
pub mod table;
pub mod vgs_grid;

use std::fs;
use std::path::{Path, PathBuf};
use std::sync::atomic::{AtomicUsize, Ordering};
use std::time::Instant;

use crate::spice::runner::{Deck, Outcome, Runner};
use crate::Error;

pub use square_law::{read_summary, SummaryRow};
pub use sweep::SweepPlan;
pub use table::{Point, Table};

// Width of the second set of tables, for units whose fingers are narrow enough to shift their threshold.
pub const NARROW_WIDTH_UM: f64 = 0.5;

pub fn narrow_tables(tables: &Path) -> PathBuf {
    tables.join("narrow")
}

pub fn fit(runner: &Runner, tables: &Path, summary: &Path) -> Result<(), Error> {
    fit_with(runner, &SweepPlan::default(), tables, summary)?;

    // sweep again at the narrow width
    let narrow = SweepPlan { width_um: NARROW_WIDTH_UM, ..SweepPlan::default() };
    let folder = narrow_tables(tables);
    fit_with(runner, &narrow, &folder, &folder.join("summary.csv")).map(|_| ())
}

/// Sweep, write one gm/ID table a device, corner and temperature, and fit the summary.
pub fn fit_with(runner: &Runner, plan: &SweepPlan, tables: &Path, summary: &Path) -> Result<Vec<SummaryRow>, Error> {
    plan.check()?;
    fs::create_dir_all(tables).map_err(|error| Error::file(tables, error))?;
    let cases = plan.cases();
    let decks: Vec<Deck> = cases.iter().map(|case| plan.deck(case)).collect();
    println!(
        "fit: {} sweep runs ({} devices, {} corners, {} temperatures) of {} points each, \
         {} lengths at W = {} um, on {} workers",
        decks.len(),
        plan.devices.len(),
        plan.corners.len(),
        plan.temps_c.len(),
        plan.points_per_run(),
        plan.lengths_um.len(),
        plan.width_um,
        runner.workers
    );

    // run every sweep in one batch
    let started = Instant::now();
    let outcomes = run_with_progress(runner, &decks)?;
    let failures: Vec<String> =
        outcomes.iter().filter_map(|outcome| outcome.as_ref().err().map(|error| error.0.clone())).collect();
    if !failures.is_empty() {
        let list = failures.join("\n  ");
        return Err(Error(format!("{} of {} sweep runs failed:\n  {list}", failures.len(), decks.len())));
    }
    println!("fit: {} sweep runs done in {:.1} s", decks.len(), started.elapsed().as_secs_f64());

    // convert the sweeps to tables and fit them, in parallel
    let written = AtomicUsize::new(0);
    let indices: Vec<usize> = (0..cases.len()).collect();
    let results = crate::pool::map(&indices, runner.workers, |&index| {
        let outcome = outcomes[index].as_ref().expect("failures were refused above");
        let result = tabulate(plan, &cases[index], outcome, tables);
        if let Ok(rows) = &result {
            let count = written.fetch_add(1, Ordering::SeqCst) + 1;
            println!(
                "fit: table {count} of {} written, {} ({} lengths fitted)",
                cases.len(),
                cases[index].table_path(tables).display(),
                rows.len()
            );
        }
        result
    });
    let mut rows = Vec::new();
    for result in results {
        rows.extend(result?);
    }

    // write the summary
    square_law::write_summary(summary, &rows, tables)?;
    println!("fit: wrote {} ({} rows)", summary.display(), rows.len());
    Ok(rows)
}

fn tabulate(plan: &SweepPlan, case: &sweep::Case, outcome: &Outcome, tables: &Path) -> Result<Vec<SummaryRow>, Error> {
    let sweep = outcome.folder.join(sweep::SWEEP_FILE);
    let path = case.table_path(tables);
    let table = plan.read_sweep(case, &sweep, &path)?;
    table.write(&path, &outcome.folder.join("deck.sp").display().to_string())?;
    let rows = square_law::fit_table(&table)?;

    // Remove the raw sweep once its table is written, because it is several megabytes and holds nothing more.
    fs::remove_file(&sweep).map_err(|error| Error::file(&sweep, error))?;
    Ok(rows)
}

// Runs finish in any order, so a watcher counts the run folders that hold an output log.
fn run_with_progress(runner: &Runner, decks: &[Deck]) -> Result<Vec<Result<Outcome, Error>>, Error> {
    let done = AtomicUsize::new(0);
    Ok(crate::pool::map(decks, runner.workers, |deck| {
        let outcome = runner.run(deck);
        let count = done.fetch_add(1, Ordering::SeqCst) + 1;
        println!("fit: {count} of {} sweep runs done", decks.len());
        outcome
    }))
}

// Interpolate between two rows, returning either row as it stands at its own abscissa.
pub(crate) fn between(x: f64, (x0, y0): (f64, f64), (x1, y1): (f64, f64)) -> f64 {
    if x == x0 {
        return y0;
    }
    if x == x1 {
        return y1;
    }
    y0 + (x - x0) / (x1 - x0) * (y1 - y0)
}

// neighbours of a value on a sorted axis
pub(crate) fn bracket(axis: &[f64], value: f64) -> Option<(usize, usize)> {
    if !(value >= axis[0] && value <= axis[axis.len() - 1]) {
        return None;
    }
    let upper = axis.iter().position(|&node| node >= value)?;
    Some((upper.saturating_sub(1), upper))
}
