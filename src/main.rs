// jolly-pair command line


use std::fs;
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::time::Instant;

use clap::{Parser, Subcommand};
use jolly_pair::comparator::Comparator;
use jolly_pair::devices;
use jolly_pair::layout::{self, writers};
use jolly_pair::monitor::report as monitor_report;
use jolly_pair::monitor::sizer as monitor_sizer;
use jolly_pair::monitor::start_up;
use jolly_pair::comparator::{report, sizer};
use jolly_pair::spice::runner::Runner;
use jolly_pair::{spice, symbol, Error};

#[derive(Parser)]
#[command(name = "jolly-pair", about = "Sizes, draws and writes the views of the brown-out comparator and its monitor")]
struct Cli {
    #[command(subcommand)]
    command: Command,
}

#[derive(Subcommand)]
enum Command {
    /// Write the hand-calculated first design value
    Design {
        #[arg(long, default_value = "build/hand/comparator.toml")]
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
    /// Size the comparator from the limits and the fitted tables, and write its predictions
    Size {
        #[arg(long, default_value = "signoff/comparator.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/fit")]
        tables: PathBuf,
        #[arg(long, default_value = "fit/mismatch.csv")]
        mismatch: PathBuf,
        #[arg(long, default_value = "design/comparator.toml")]
        out: PathBuf,
        #[arg(long, default_value = "design/prediction.csv")]
        prediction: PathBuf,
        #[arg(long, default_value = "fit/delay_calibration.csv")]
        calibration: PathBuf,
        /// predict this design value and print why it is kept or rejected, in place of the search
        #[arg(long)]
        explain: Option<PathBuf>,
    },
    /// Calibrate the first-stage delay from o1 levels measured on an extracted design, or check a calibration
    Calibrate {
        #[arg(long, default_value = "signoff/comparator.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "build/fit")]
        tables: PathBuf,
        #[arg(long, default_value = "fit/mismatch.csv")]
        mismatch: PathBuf,
        /// the o1 levels that sim/delay_calibration/run.py measured on the design's extraction
        #[arg(long, default_value = "fit/delay_levels.csv")]
        levels: PathBuf,
        /// the design value that was extracted
        #[arg(long, default_value = "fit/delay_calibration_design.toml")]
        design: PathBuf,
        /// write the calibration here; with --check, read it and print its delay errors on the levels
        #[arg(long, default_value = "fit/delay_calibration.csv")]
        out: PathBuf,
        #[arg(long)]
        check: bool,
    },
    /// Write the netlist, xschem symbol, GDS and LEF from a design value
    Views {
        #[arg(long, default_value = "design/comparator.toml")]
        design: PathBuf,
        #[arg(long, default_value = "cells/comparator.spice")]
        netlist: PathBuf,
        /// the xschem symbol, named after the cell because xschem calls the subcircuit by the file's name
        #[arg(long, default_value = "cells/comparator.sym")]
        symbol: PathBuf,
        #[arg(long, default_value = "build/gds/comparator.gds")]
        gds: PathBuf,
        #[arg(long, default_value = "build/lef/comparator.lef")]
        lef: PathBuf,
    },
    /// The brown-out monitor's fitting, sizing and schematic
    Monitor {
        #[command(subcommand)]
        command: MonitorCommand,
    },
    /// Put each prediction beside signoff's measured figure, check the gain, and write the datasheet and the Verilog model
    Report {
        #[arg(long, default_value = "design/prediction.csv")]
        prediction: PathBuf,
        #[arg(long, default_value = "build/signoff/comparator/spec/values.csv")]
        values: PathBuf,
        #[arg(long, default_value = "build/signoff/comparator/report.json")]
        run: PathBuf,
        #[arg(long, default_value = "signoff/pending")]
        pending: PathBuf,
        #[arg(long, default_value = "doc/prediction.md")]
        out: PathBuf,
        #[arg(long, default_value = "signoff/comparator.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "cells/comparator.v")]
        verilog: PathBuf,
        #[arg(long, default_value = "doc/datasheet.md")]
        datasheet: PathBuf,
    },
}

#[derive(Subcommand)]
enum MonitorCommand {
    /// Fit the rhigh unit and the hysteresis switch's on-resistance from ngspice runs
    Fit {
        #[arg(long, default_value = "fit/rhigh.csv")]
        rhigh: PathBuf,
        #[arg(long, default_value = "fit/rhigh_mismatch.csv")]
        rhigh_mismatch: PathBuf,
        #[arg(long, default_value = "fit/switch.csv")]
        switch: PathBuf,
        #[arg(long, default_value = "fit/gate_cap.csv")]
        gate_cap: PathBuf,
        #[arg(long, default_value = "build/fit/monitor_runs")]
        runs: PathBuf,
    },
    /// Size the monitor from its limits, the fitted data and the comparator's predictions
    Size {
        #[arg(long, default_value = "signoff/monitor.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "fit/rhigh.csv")]
        rhigh: PathBuf,
        #[arg(long, default_value = "fit/rhigh_mismatch.csv")]
        rhigh_mismatch: PathBuf,
        #[arg(long, default_value = "fit/switch.csv")]
        switch: PathBuf,
        #[arg(long, default_value = "fit/summary.csv")]
        summary: PathBuf,
        #[arg(long, default_value = "fit/gate_cap.csv")]
        gate_cap: PathBuf,
        /// the comparator's own predictions, for its offset and supply
        #[arg(long, default_value = "design/prediction.csv")]
        comparator: PathBuf,
        /// the comparator's design value and fitted tables, for its offset over temperature
        #[arg(long, default_value = "design/comparator.toml")]
        comparator_design: PathBuf,
        #[arg(long, default_value = "build/fit")]
        tables: PathBuf,
        #[arg(long, default_value = "fit/mismatch.csv")]
        mismatch: PathBuf,
        #[arg(long, default_value = "design/monitor.toml")]
        out: PathBuf,
        #[arg(long, default_value = "design/monitor_prediction.csv")]
        prediction: PathBuf,
    },
    /// Write the xschem schematic from the design value
    Schematic {
        #[arg(long, default_value = "design/monitor.toml")]
        design: PathBuf,
        #[arg(long, default_value = "cells/monitor.sch")]
        out: PathBuf,
    },
    /// Write the xschem symbol from the monitor's ports
    Symbol {
        /// named after the cell, because xschem calls the subcircuit by the file's name and finds monitor.sch beside it
        #[arg(long, default_value = "cells/monitor.sym")]
        out: PathBuf,
    },
    /// Put each prediction beside the sign-off run's figures, and write the datasheet
    Report {
        #[arg(long, default_value = "design/monitor_prediction.csv")]
        prediction: PathBuf,
        /// the folder of `signoff run signoff/monitor.toml`
        #[arg(long, default_value = "build/signoff/monitor")]
        run: PathBuf,
        #[arg(long, default_value = "signoff/monitor.limits.toml")]
        limits: PathBuf,
        #[arg(long, default_value = "doc/monitor_prediction.md")]
        out: PathBuf,
        #[arg(long, default_value = "doc/monitor_datasheet.md")]
        datasheet: PathBuf,
    },
}

fn monitor(command: MonitorCommand) -> Result<(), Error> {
    match command {
        MonitorCommand::Fit { rhigh, rhigh_mismatch, switch, gate_cap, runs } => {
            let started = Instant::now();
            let runner = Runner::new(&runs)?;
            println!("monitor fit on {} workers, runs in {}", runner.workers, runs.display());
            devices::resistor::fit(&runner, &rhigh, &rhigh_mismatch)?;
            devices::switch::fit(&runner, &switch)?;
            devices::gate_cap::fit(&runner, &gate_cap)?;
            println!("monitor fit took {:.1} s", started.elapsed().as_secs_f64());
            Ok(())
        }
        MonitorCommand::Size {
            limits,
            rhigh,
            rhigh_mismatch,
            switch,
            summary,
            gate_cap,
            comparator,
            comparator_design,
            tables,
            mismatch,
            out,
            prediction,
        } => {
            let limits = monitor_sizer::MonitorLimits::read(&limits)?;
            let rhigh = devices::resistor::RhighFit::load(&rhigh, &rhigh_mismatch)?;
            let switch = devices::switch::SwitchFit::load(&switch)?;
            let summary = devices::read_summary(&summary)?;
            let comparator_prediction = comparator;
            let comparator = monitor_sizer::read_comparator(&comparator_prediction)?;
            let design = Comparator::load(&comparator_design)?;
            let devices = sizer::Devices::load(&tables, &mismatch, &monitor_sizer::drift_corners(&limits))?;
            let model = monitor_sizer::ComparatorModel { design: &design, devices: &devices };
            let inputs = monitor_sizer::Inputs {
                limits: &limits,
                rhigh: &rhigh,
                switch: &switch,
                summary: &summary,
                comparator: &comparator,
                model: &model,
            };
            let mut sizing = monitor_sizer::size(&inputs)?;

            // estimate the ibias node's charging time on the fast ramp
            let gate_cap = devices::gate_cap::GateCapFit::load(&gate_cap)?;
            let rise_delays = start_up::read_rise_delays(&comparator_prediction)?;
            let sources = start_up::Sources {
                design: &design,
                devices: &devices,
                gate_cap: &gate_cap,
                summary: &summary,
                rise_delays: &rise_delays,
                limits: &limits,
            };
            for (prediction, corner) in sizing.predictions.iter_mut().zip(&limits.corners) {
                prediction.fast_rise_bound_us = Some(start_up::predict(&sources, corner)?);
            }
            for note in &sizing.notes {
                println!("monitor size: {note}");
            }
            let notice = "Generated by `jolly-pair monitor size` (src/monitor/sizer.rs) from signoff/monitor.limits.toml, the fitted rhigh, switch and MOS data and the comparator's predictions; rerun `make monitor-size` rather than editing this file.";
            create_parent(&out)?;
            fs::write(&out, sizing.design.to_toml(notice)).map_err(|error| Error::file(&out, error))?;
            let notice = "Generated by `jolly-pair monitor size` (src/monitor/sizer.rs) with design/monitor.toml; rerun `make monitor-size` rather than editing this file.";
            fs::write(&prediction, monitor_sizer::prediction_csv(&sizing, notice)).map_err(|error| Error::file(&prediction, error))?;
            println!(
                "monitor size: unit {} x {} um, counts {}/{}/{}, switch {} um, divider at most {:.3} uA, switch at most {:.4} of R_low",
                sizing.design.resistor.w_um,
                sizing.design.resistor.l_um,
                sizing.design.divider.top,
                sizing.design.divider.mid,
                sizing.design.divider.low,
                sizing.design.switch.w_um,
                sizing.worst_divider_ua,
                sizing.worst_switch_ratio
            );
            println!("wrote {} and {}", out.display(), prediction.display());
            Ok(())
        }
        MonitorCommand::Schematic { design, out } => {
            let value = jolly_pair::monitor::Monitor::load(&design)?;
            let notice = format!("Generated by `jolly-pair monitor schematic` from {}; edit the design value, not this file.", design.display());
            let text = jolly_pair::monitor::schematic::schematic(&value, &notice);
            create_parent(&out)?;
            fs::write(&out, text).map_err(|error| Error::file(&out, error))?;
            println!("wrote {}", out.display());
            Ok(())
        }
        MonitorCommand::Symbol { out } => {
            if out.file_name().and_then(|name| name.to_str()) != Some("monitor.sym") {
                return Err(Error::file(&out, "the symbol must be named monitor.sym, because xschem calls the subcircuit by the symbol's file name"));
            }
            let notice = "Generated by `jolly-pair monitor symbol` from the monitor's ports (jolly_pair::monitor::PORTS); edit the generator, not this file.";
            let pins = symbol::monitor_pins();
            let text = symbol::cell_symbol("monitor", &pins, symbol::Contents::Schematic, notice)?;
            create_parent(&out)?;
            fs::write(&out, text).map_err(|error| Error::file(&out, error))?;
            let names: Vec<&str> = pins.iter().map(|pin| pin.name.as_str()).collect();
            println!("wrote {} with the pins {}", out.display(), names.join(" "));
            Ok(())
        }
        MonitorCommand::Report { prediction, run, limits, out, datasheet } => {
            monitor_report::run(&monitor_report::Paths { prediction, run, limits, out, datasheet })
        }
    }
}

fn create_parent(path: &Path) -> Result<(), Error> {
    if let Some(parent) = path.parent().filter(|parent| !parent.as_os_str().is_empty()) {
        fs::create_dir_all(parent).map_err(|error| Error::file(parent, error))?;
    }
    Ok(())
}

fn views(design_path: &Path, netlist: &Path, symbol_path: &Path, gds: &Path, lef: &Path) -> Result<(), Error> {
    // build everything before writing anything
    let design = Comparator::load(design_path)?;
    let source = design_path.display().to_string();
    let text = spice::netlist(&design, &source);
    let symbol_text = symbol::symbol(&design, &source)?;
    let named_for_cell = symbol_path.extension().is_some_and(|extension| extension == "sym")
        && symbol_path.file_stem().is_some_and(|stem| stem.to_str() == Some(design.cell.as_str()));
    if !named_for_cell {
        return Err(Error::file(
            symbol_path,
            format!("the symbol must be named {}.sym, because xschem calls the subcircuit by the symbol's file name", design.cell),
        ));
    }
    let drawn = layout::draw(&design)?;
    layout::mos::check_shapes(&drawn.drawing).map_err(Error)?;

    // write the views
    for path in [netlist, symbol_path, gds, lef] {
        create_parent(path)?;
    }
    fs::write(netlist, text).map_err(|error| Error::file(netlist, error))?;
    jolly_pair::comparator::op_bench::save(&design, &jolly_pair::comparator::op_bench::include_path(netlist), &source)?;
    fs::write(symbol_path, symbol_text).map_err(|error| Error::file(symbol_path, error))?;
    writers::save_gds(&drawn, gds)?;
    writers::save_lef(&drawn, lef, &source)?;
    println!(
        "wrote {}, {}, {} and {} ({:.2} um x {:.2} um)",
        netlist.display(),
        symbol_path.display(),
        gds.display(),
        lef.display(),
        drawn.width as f64 / 1000.0,
        drawn.height as f64 / 1000.0
    );
    Ok(())
}

fn size(limits: &Path, tables: &Path, mismatch: &Path, out: &Path, prediction: &Path, calibration: &Path, explain: Option<&Path>) -> Result<(), Error> {
    let started = Instant::now();
    let limits = sizer::Limits::read(limits)?;
    let mut corners = limits.corners.clone();
    corners.extend(limits.crossings());
    corners.extend(limits.corners.iter().map(|corner| sizer::Corner { temp_c: limits.supply_at.1, ..corner.clone() }));
    let mut devices = sizer::Devices::load(tables, mismatch, &corners)?;
    devices.calibration = Some(sizer::DelayCalibration::read(calibration)?);
    if let Some(design) = explain {
        print!("{}", sizer::explain(&Comparator::load(design)?, &devices, &limits)?);
        return Ok(());
    }
    let workers = std::thread::available_parallelism().map(|count| count.get()).unwrap_or(1);
    let (kept, evaluated) = sizer::search(&devices, &limits, workers)?;

    // write the design value and its predictions
    for path in [out, prediction] {
        create_parent(path)?;
    }
    let notice = "Generated by `jolly-pair size` (src/comparator/sizer.rs) from signoff/comparator.limits.toml and the fitted tables; rerun `make size` rather than editing this file.";
    fs::write(out, kept.design.to_toml(notice)).map_err(|error| Error::file(out, error))?;
    fs::write(prediction, sizer::prediction_csv(&kept)).map_err(|error| Error::file(prediction, error))?;
    println!(
        "size: kept {:?} at {:.3} uA and {:.0} um2 after {evaluated} grid points in {:.1} s",
        kept.choice,
        kept.supply_ua,
        kept.area_um2,
        started.elapsed().as_secs_f64()
    );
    println!("wrote {} and {}", out.display(), prediction.display());
    Ok(())
}

fn calibrate(limits: &Path, tables: &Path, mismatch: &Path, levels: &Path, design: &Path, out: &Path, check: bool) -> Result<(), Error> {
    let limits = sizer::Limits::read(limits)?;
    let mut devices = sizer::Devices::load(tables, mismatch, &limits.corners)?;
    let design_value = Comparator::load(design)?;
    let (wiring, measured) = sizer::read_levels(levels)?;

    // calibrate, or read the committed calibration
    let calibration = if check {
        sizer::DelayCalibration::read(out)?
    } else {
        let calibration = sizer::calibrate(&design_value, &mut devices, &limits, wiring, &measured)?;
        create_parent(out)?;
        let source = format!("{} (o1 levels) and {} (the extracted design)", levels.display(), design.display());
        fs::write(out, sizer::calibration_csv(&calibration, &source)).map_err(|error| Error::file(out, error))?;
        println!("wrote {}", out.display());
        calibration
    };

    // print the delay error at every level
    devices.calibration = Some(calibration);
    let mut worst: f64 = 0.0;
    for (level, predicted, error) in sizer::delay_errors(&design_value, &devices, &limits, &measured)? {
        println!(
            "calibrate: {} vcm {} {}: predicted {:.3} us ({:.3} + {:.3}, o1 {:.1} fF over {:.3} V at {:.1} nA), measured {:.3} us, error {error:+.1}%",
            level.corner,
            level.vcm,
            level.edge,
            predicted.total_us(),
            predicted.first_us,
            predicted.second_us,
            predicted.capacitance * 1e15,
            predicted.swing,
            predicted.drive * 1e9,
            level.delay_us
        );
        worst = worst.max(error.abs());
    }
    println!("calibrate: worst error {worst:.1}% on {}", design.display());
    Ok(())
}

fn run(cli: Cli) -> Result<(), Error> {
    match cli.command {
        Command::Design { out } => {
            let design = Comparator::hand_sized();
            design.check().map_err(Error)?;
            create_parent(&out)?;
            let notice = "Generated by `jolly-pair design` from the hand-calculated sizes in src/comparator/design.rs; edit the generator, not this file.";
            fs::write(&out, design.to_toml(notice)).map_err(|error| Error::file(&out, error))?;
            println!("wrote {}", out.display());
            Ok(())
        }
        Command::Views { design, netlist, symbol, gds, lef } => views(&design, &netlist, &symbol, &gds, &lef),
        Command::Size { limits, tables, mismatch, out, prediction, calibration, explain } => {
            size(&limits, &tables, &mismatch, &out, &prediction, &calibration, explain.as_deref())
        }
        Command::Calibrate { limits, tables, mismatch, levels, design, out, check } => {
            calibrate(&limits, &tables, &mismatch, &levels, &design, &out, check)
        }
        Command::Fit { tables, summary, mismatch, runs } => {
            let started = Instant::now();
            let runner = Runner::new(&runs)?;
            println!("fitting on {} workers, runs in {}", runner.workers, runs.display());
            devices::fit(&runner, &tables, &summary)?;
            devices::mismatch::fit(&runner, &mismatch)?;
            println!("fit took {:.1} s", started.elapsed().as_secs_f64());
            Ok(())
        }
        Command::Monitor { command } => monitor(command),
        Command::Report { prediction, values, run, pending, out, limits, verilog, datasheet } => {
            report::run(&report::Paths { prediction, values, run, pending, out, limits, verilog, datasheet })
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
