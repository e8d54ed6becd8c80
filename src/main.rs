// jolly-pair command line

use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use clap::{Parser, Subcommand};
use jolly_pair::comparator::Comparator;
use jolly_pair::devices;
use jolly_pair::layout::{self, writers};
use jolly_pair::spice::runner::Runner;
use jolly_pair::{spice, Error};

#[derive(Parser)]
#[command(name = "jolly-pair", about = "Sizes, draws and writes the views of the brown-out comparator")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the hand-calculated design value
    Design {
        #[arg(long, default_value = "design/comparator.toml")]
        out: PathBuf,
    },
    /// Sweep and fit the hv devices over corners and temperature, and fit their mismatch
    Fit {
        #[arg(long, default_value = "build/fit")]
        tables: PathBuf,
        #[arg(long, default_value = "fit/summary.csv")]
        summary: PathBuf,
        #[arg(long, default_value = "fit/mismatch.csv")]
        mismatch: PathBuf,
        #[arg(long, default_value = "build/fit/runs")]
        runs: PathBuf,
    },
    /// Write the netlist, GDS and LEF from a design value
    Views {
        #[arg(long, default_value = "design/comparator.toml")]
        design: PathBuf,
        #[arg(long, default_value = "cells/comparator.spice")]
        netlist: PathBuf,
        #[arg(long, default_value = "build/gds/comparator.gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/lef/comparator.lef")]
        lef: PathBuf,
    },
}

fn create_parent(path: &Path) -> Result<(), Error> {
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
    }
    Ok(())
}

fn views(design_path: &Path, netlist: &Path, gds: &Path, lef: &Path) -> Result<(), Error> {
    // build everything before writing anything
    let design = Comparator::load(design_path)?;
    let source = design_path.display().to_string();
    let text = spice::netlist(&design, &source);
    let drawn = layout::draw(&design)?;
    layout::mos::check_shapes(&drawn.drawing).map_err(Error)?;

    // write the views
    for path in [netlist, gds, lef] {
        create_parent(path)?;
    }
    fs::write(netlist, text).map_err(|error| Error::file(netlist, error))?;
    writers::save_gds(&drawn, gds)?;
    writers::save_lef(&drawn, lef, &source)?;
    println!(
        "wrote {}, {} and {} ({:.2} um x {:.2} um)",
        netlist.display(),
        gds.display(),
        lef.display(),
        drawn.width as f64 / 1000.0,
        drawn.height as f64 / 1000.0
    );
    Ok(())
}

fn run(cli: Cli) -> Result<(), Error> {
    match cli.command {
        Command::Design { out } => {
            let design = Comparator::hand_sized();
            design.check().map_err(Error)?;
            create_parent(&out)?;
            fs::write(&out, design.to_toml()).map_err(|error| Error::file(&out, error))?;
            println!("wrote {}", out.display());
            Ok(())
        }
        Command::Views { design, netlist, gds, lef } => views(&design, &netlist, &gds, &lef),
        Command::Fit { tables, summary, mismatch, runs } => {
            let started = Instant::now();
            let runner = Runner::new(&runs)?;
            println!("fitting on {} workers, runs in {}", runner.workers, runs.display());
            devices::fit(&runner, &tables, &summary)?;
            devices::mismatch::fit(&runner, &mismatch)?;
            println!("fit took {:.1} s", started.elapsed().as_secs_f64());
            Ok(())
        }
    }
}

fn main() -> ExitCode {
    match run(Cli::parse()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("jolly-pair: {error}");
            ExitCode::FAILURE
        }
    }
}
