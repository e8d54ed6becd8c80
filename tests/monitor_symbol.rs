// Monitor xschem symbol

// Each xschem run works in a fresh temporary folder with its own HOME and the kit's xschemrc, as
// scripts/monitor_netlist.sh runs it, so that xschem writes nothing into the repository or the kit.

use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::Command;

use jolly_pair::monitor::{Monitor, PORTS};
use jolly_pair::symbol::{self, cell_symbol, monitor_pins, read_pins, Contents, Direction, Pin};

const KIT: &str = "ihp-sg13g2";
const TEST_SCHEMATIC: &str = "monitor_symbol_test.sch";
const NETLIST: &str = "monitor_symbol_test.spice";

fn xschem() -> String {
    std::env::var("XSCHEM").unwrap_or_else(|_| "xschem".to_string())
}

fn folder_of(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("jolly-pair-monitor-symbol-{}-{name}", std::process::id()))
}

/// A fresh folder outside the repository; a failed run leaves it there to be looked at.
fn scratch(name: &str) -> PathBuf {
    let folder = folder_of(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(folder.join("home/.xschem")).unwrap();
    fs::create_dir_all(folder.join("netlist")).unwrap();
    folder
}

fn committed_symbol() -> String {
    fs::read_to_string("cells/monitor.sym").expect("cells/monitor.sym is committed; run jolly-pair monitor symbol")
}

/// Run the tool's own symbol command, writing to `out`.
fn symbol_command(out: &Path) -> (bool, String) {
    let output = Command::new(env!("CARGO_BIN_EXE_jolly-pair"))
        .args(["monitor", "symbol", "--out"])
        .arg(out)
        .output()
        .expect("the jolly-pair binary runs");
    let said = format!("{}{}", String::from_utf8_lossy(&output.stdout), String::from_utf8_lossy(&output.stderr));
    print!("{said}");
    (output.status.success(), said)
}

/// The centre of each pin box of a symbol, by pin name.
fn pin_points(symbol_text: &str) -> Vec<(String, Direction, (i32, i32))> {
    let pins = read_pins(symbol_text).unwrap();
    let mut points = Vec::new();
    for line in symbol_text.lines().filter(|line| line.starts_with("B 5 ")) {
        let numbers: Vec<f64> = line.split_whitespace().skip(2).take(4).map(|word| word.parse().unwrap()).collect();
        let centre = (((numbers[0] + numbers[2]) / 2.0).round() as i32, ((numbers[1] + numbers[3]) / 2.0).round() as i32);
        let name = line.split("name=").nth(1).unwrap().split_whitespace().next().unwrap().trim_end_matches('}');
        let pin = pins.iter().find(|pin| pin.name == name).unwrap();
        points.push((name.to_string(), pin.direction, centre));
    }
    points
}

/// A schematic that places monitor.sym as x1 with a wire from each pin out to a pin symbol on the net n_<pin>.
fn test_schematic(symbol_text: &str) -> String {
    let mut text = String::from("v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n");
    text.push_str(
        "T {Test bench for cells/monitor.sym, written by tests/monitor_symbol.rs: one monitor with the net n_<pin> on each pin.} \
         -200 -240 0 0 0.3 0.3 {}\n",
    );
    for (index, (name, direction, (x, y))) in pin_points(symbol_text).into_iter().enumerate() {
        let far = if x.abs() >= y.abs() { (x + 40 * x.signum(), y) } else { (x, y + 40 * y.signum()) };
        let pin_symbol = match direction {
            Direction::In => "ipin.sym",
            Direction::Out => "opin.sym",
            Direction::InOut => "iopin.sym",
        };
        text.push_str(&format!("N {x} {y} {} {} {{lab=n_{name}}}\n", far.0, far.1));
        text.push_str(&format!("C {{{pin_symbol}}} {} {} 0 0 {{name=p{} lab=n_{name}}}\n", far.0, far.1, index + 1));
    }
    text.push_str("C {monitor.sym} 0 0 0 0 {name=x1}\n");
    text
}

/// Put the symbol, the monitor's schematic, the comparator's symbol and netlist and the test schematic in the folder.
fn stage(folder: &Path, symbol_text: &str) {
    fs::write(folder.join("monitor.sym"), symbol_text).unwrap();
    for file in ["monitor.sch", "comparator.sym", "comparator.spice"] {
        fs::copy(Path::new("cells").join(file), folder.join(file)).unwrap();
    }
    fs::write(folder.join(TEST_SCHEMATIC), test_schematic(symbol_text)).unwrap();
}

struct Run {
    stdout: String,
    stderr: String,
    code: Option<i32>,
}

/// Netlist the test schematic with the kit's xschemrc; a missing binary or xschemrc is an error that says so.
fn netlist_with_xschem(program: &str, folder: &Path) -> Result<(Run, String), String> {
    let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
    let rcfile = Path::new(&pdk_root).join(KIT).join("libs.tech/xschem/xschemrc");
    if !rcfile.is_file() {
        return Err(format!("the kit's xschemrc {} is missing; set PDK_ROOT", rcfile.display()));
    }
    let out = folder.join("netlist");
    let output = Command::new(program)
        .current_dir(folder)
        .env("HOME", folder.join("home"))
        .env("PDK_ROOT", &pdk_root)
        .env("PDK", KIT)
        .env("XSCHEM_USER_LIBRARY_PATH", folder)
        .arg("-q")
        .arg("-x")
        .arg("-r")
        .arg("--rcfile")
        .arg(&rcfile)
        .args(["--tcl", "set undo_type memory", "-n", "-s", "-o"])
        .arg(&out)
        .args(["--netlist_filename", NETLIST])
        .arg(folder.join(TEST_SCHEMATIC))
        .output()
        .map_err(|error| match error.kind() {
            ErrorKind::NotFound => format!("xschem is missing: `{program}` is not installed or not on PATH ({error})"),
            _ => format!("xschem (`{program}`) did not start: {error}"),
        })?;
    let run = Run {
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        code: output.status.code(),
    };
    let path = out.join(NETLIST);
    let Ok(text) = fs::read_to_string(&path) else {
        return Err(format!("xschem wrote no netlist at {} (exit {:?}); it printed:\n{}{}", path.display(), run.code, run.stdout, run.stderr));
    };
    if run.code != Some(0) {
        return Err(format!("xschem exited with {:?} while netlisting; it printed:\n{}{}", run.code, run.stdout, run.stderr));
    }
    Ok((run, text))
}

/// What xschem prints on every start; anything else it prints is a complaint.
fn complaints(output: &str) -> Vec<&str> {
    output
        .lines()
        .filter(|line| !line.trim().is_empty())
        .filter(|line| {
            !(line.starts_with("Using run time directory")
                || line.starts_with("Sourcing ")
                || line.starts_with("Created ")
                || line.starts_with("MODELS_NGSPICE:")
                || line.starts_with("MODELS_XYCE:"))
        })
        .collect()
}

/// The netlist's lines with continuation lines joined.
fn joined(netlist: &str) -> Vec<String> {
    let mut lines: Vec<String> = Vec::new();
    for line in netlist.lines() {
        match (line.strip_prefix('+'), lines.last_mut()) {
            (Some(rest), Some(last)) => {
                last.push(' ');
                last.push_str(rest);
            }
            _ => lines.push(line.to_string()),
        }
    }
    lines
}

/// The nodes of the one call of monitor.
fn call_nodes(netlist: &str) -> Result<Vec<String>, String> {
    let calls: Vec<Vec<String>> = joined(netlist)
        .iter()
        .map(|line| line.split_whitespace().map(str::to_string).collect::<Vec<_>>())
        .filter(|words| words.len() >= 2 && words[0].to_lowercase().starts_with('x') && words.last().unwrap() == "monitor")
        .collect();
    match calls.as_slice() {
        [call] => Ok(call[1..call.len() - 1].to_vec()),
        _ => Err(format!("the netlist must call monitor on exactly one line, found {}:\n{netlist}", calls.len())),
    }
}

/// The `.subckt monitor` line's ports and the lines of its body up to `.ends`.
fn monitor_subckt(netlist: &str) -> Result<(Vec<String>, Vec<String>), String> {
    let lines = joined(netlist);
    let start = lines
        .iter()
        .position(|line| {
            let words: Vec<&str> = line.split_whitespace().collect();
            words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == "monitor"
        })
        .ok_or_else(|| format!("the netlist holds no .subckt monitor:\n{netlist}"))?;
    let ports = lines[start].split_whitespace().skip(2).map(str::to_string).collect();
    let end = lines[start..]
        .iter()
        .position(|line| line.trim().eq_ignore_ascii_case(".ends"))
        .ok_or_else(|| "the .subckt monitor has no .ends".to_string())?;
    Ok((ports, lines[start + 1..start + end].to_vec()))
}

/// Netlist the staged folder and check the call, the subcircuit, its rhigh units and the comparator include.
fn check_netlist(program: &str, folder: &Path) -> Result<Vec<String>, String> {
    let (run, netlist) = netlist_with_xschem(program, folder)?;
    println!("xschem wrote {}", folder.join("netlist").join(NETLIST).display());

    // xschem reports a file it cannot open on stdout, so both streams are read.
    let said: Vec<&str> = complaints(&run.stdout).into_iter().chain(complaints(&run.stderr)).collect();
    for line in &said {
        println!("xschem said: {line}");
    }
    if !said.is_empty() {
        return Err(format!("xschem complained while netlisting:\n{}", said.join("\n")));
    }

    // the symbol and the schematic beside it are the ones xschem used
    for (kind, file) in [("sym_path", "monitor.sym"), ("sch_path", "monitor.sch")] {
        let wanted = format!("** {kind}: {}", folder.join(file).display());
        if !netlist.lines().any(|line| line.trim() == wanted) {
            return Err(format!("xschem did not take {file} from {}:\n{netlist}", folder.display()));
        }
    }

    // the call follows the ports
    let nodes = call_nodes(&netlist)?;
    println!("xschem calls monitor with {}", nodes.join(" "));
    let wanted: Vec<String> = PORTS.iter().map(|port| format!("n_{port}")).collect();
    if nodes != wanted {
        return Err(format!("pin order differs: xschem calls monitor with {}, the ports {} give {}", nodes.join(" "), PORTS.join(" "), wanted.join(" ")));
    }

    // the subcircuit comes from monitor.sch with its ports, its units and the comparator
    let (ports, body) = monitor_subckt(&netlist)?;
    println!(".subckt monitor {}", ports.join(" "));
    if ports != PORTS {
        return Err(format!("xschem writes .subckt monitor {}, the ports are {}", ports.join(" "), PORTS.join(" ")));
    }
    let design = Monitor::load(Path::new("design/monitor.toml")).map_err(|error| error.0)?;
    let units = body.iter().filter(|line| line.split_whitespace().any(|word| word == "rhigh")).count();
    println!("{units} rhigh units in .subckt monitor, the design value has {}", design.divider.total());
    if units as u32 != design.divider.total() {
        return Err(format!("the netlist's monitor holds {units} rhigh units, the design value {}", design.divider.total()));
    }
    if !netlist.lines().any(|line| line.trim() == ".include comparator.spice") {
        return Err(format!("the netlist lacks '.include comparator.spice':\n{netlist}"));
    }
    Ok(nodes)
}

#[test]
fn monitor_pins_follow_the_ports_and_the_schematic() {
    let pins = monitor_pins();
    let names: Vec<&str> = pins.iter().map(|pin| pin.name.as_str()).collect();
    println!("pins {}", names.join(" "));
    assert_eq!(names, PORTS);

    // Each pin's direction must be that of the pin symbol that carries it in cells/monitor.sch.
    let schematic = fs::read_to_string("cells/monitor.sch").unwrap();
    for pin in &pins {
        let label = format!("lab={} ", pin.name);
        let line = schematic
            .lines()
            .find(|line| line.contains("pin.sym}") && line.contains(&label))
            .unwrap_or_else(|| panic!("cells/monitor.sch has no pin symbol for {}", pin.name));
        let direction = if line.starts_with("C {ipin.sym}") {
            Direction::In
        } else if line.starts_with("C {opin.sym}") {
            Direction::Out
        } else {
            Direction::InOut
        };
        println!("{}: symbol {}, schematic {}", pin.name, pin.direction, direction);
        assert_eq!(pin.direction, direction, "{line}");
    }
}

#[test]
fn committed_symbol_is_current_and_descends_into_the_schematic() {
    let folder = scratch("current");
    let written = folder.join("monitor.sym");
    let (passed, _) = symbol_command(&written);
    assert!(passed, "jolly-pair monitor symbol fails");
    let committed = committed_symbol();
    assert!(fs::read_to_string(&written).unwrap() == committed, "cells/monitor.sym differs from what jolly-pair monitor symbol writes");

    // The notice comes first, and nothing includes a netlist, so xschem descends into monitor.sch.
    let lines: Vec<&str> = committed.lines().collect();
    assert!(lines[0].starts_with("v {xschem version="));
    assert!(lines[1].starts_with("* Generated by `jolly-pair monitor symbol`"), "{}", lines[1]);
    assert!(!committed.contains("spice_sym_def"), "the monitor's symbol must not include a netlist");
    let names: Vec<String> = read_pins(&committed).unwrap().into_iter().map(|pin| pin.name).collect();
    assert_eq!(names, PORTS);
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn symbol_command_refuses_another_file_name() {
    let folder = scratch("file_name");
    let (passed, said) = symbol_command(&folder.join("brownout.sym"));
    assert!(!passed, "a symbol not named monitor.sym must be refused");
    assert!(said.contains("must be named monitor.sym"), "{said}");
    assert!(!folder.join("brownout.sym").exists());
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn box_symbol_refuses_bad_pin_lists() {
    let pin = |name: &str| Pin { name: name.to_string(), direction: Direction::In };
    let cases = [
        ("no pins", "monitor", vec![], "has no ports"),
        ("a pin twice", "monitor", vec![pin("vdd"), pin("vref"), pin("vdd")], "listed twice"),
        ("a pin with a space", "monitor", vec![pin("v ref")], "no name"),
        ("no cell name", "", vec![pin("vdd")], "cell name"),
        ("a cell name with a dot", "monitor.v2", vec![pin("vdd")], "no subcircuit name"),
    ];
    for (what, cell, pins, message) in cases {
        let error = cell_symbol(cell, &pins, Contents::Schematic, "test").expect_err(what);
        println!("{what}: refused: {error}");
        assert!(error.0.contains(message), "{what}: {error}");
    }
}

#[test]
fn box_symbol_keeps_the_pin_order_and_includes_only_when_asked() {
    let mut pins = monitor_pins();
    pins.swap(2, 3);
    let text = cell_symbol("monitor", &pins, Contents::Schematic, "test").unwrap();
    assert_eq!(read_pins(&text).unwrap(), pins, "the pins follow the list given");
    assert!(!text.contains("spice_sym_def"));
    let text = cell_symbol("monitor", &pins, Contents::Netlist, "test").unwrap();
    assert!(text.contains("spice_sym_def=\".include monitor.spice\""), "{text}");

    // every pin lies on the 20 grid, so a wire drawn on the grid meets it
    for (name, _, (x, y)) in pin_points(&text) {
        println!("{name} at {x} {y}");
        assert!(x % 20 == 0 && y % 20 == 0, "{name} at {x} {y}");
    }
}

#[test]
fn committed_symbol_netlists_through_the_schematic() {
    let folder = scratch("committed");
    println!("committed: working in {}", folder.display());
    stage(&folder, &committed_symbol());
    match check_netlist(&xschem(), &folder) {
        Ok(nodes) => println!("committed: PASS, xschem netlists x1 {} monitor", nodes.join(" ")),
        Err(error) => panic!("cells/monitor.sym: {error}"),
    }
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn swapped_pins_are_caught() {
    let mut pins = monitor_pins();
    pins.swap(2, 3);
    let text = cell_symbol("monitor", &pins, Contents::Schematic, "a test symbol with vref and ibias swapped").unwrap();
    let folder = scratch("swapped");
    stage(&folder, &text);
    let error = check_netlist(&xschem(), &folder).expect_err("a symbol with vref and ibias swapped must fail");
    println!("swapped: caught: {error}");
    assert!(error.starts_with("pin order differs"), "found: {error}");
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn missing_schematic_is_caught() {
    let folder = scratch("no_schematic");
    stage(&folder, &committed_symbol());
    fs::remove_file(folder.join("monitor.sch")).unwrap();
    let error = check_netlist(&xschem(), &folder).expect_err("a symbol without its schematic must fail");
    println!("no_schematic: caught: {error}");
    assert!(error.starts_with("xschem complained while netlisting") && error.contains("monitor.sch"), "found: {error}");
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn schematic_short_of_one_unit_is_caught() {
    let folder = scratch("short");
    stage(&folder, &committed_symbol());
    let path = folder.join("monitor.sch");
    let text = fs::read_to_string(&path).unwrap();
    let unit = text.lines().find(|line| line.starts_with("C {sg13g2_pr/rhigh.sym}")).expect("the schematic places rhigh units");
    fs::write(&path, text.replacen(&format!("{unit}\n"), "", 1)).unwrap();
    let error = check_netlist(&xschem(), &folder).expect_err("a schematic short of one unit must fail");
    println!("short: caught: {error}");
    assert!(error.contains("rhigh units"), "found: {error}");
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn missing_comparator_netlist_is_caught() {
    let folder = scratch("no_comparator");
    stage(&folder, &committed_symbol());
    fs::remove_file(folder.join("comparator.spice")).unwrap();
    let error = check_netlist(&xschem(), &folder).expect_err("a missing comparator netlist must fail");
    println!("no_comparator: caught: {error}");
    assert!(error.contains("comparator.spice"), "found: {error}");
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn missing_xschem_fails_clearly() {
    let folder = scratch("missing");
    stage(&folder, &committed_symbol());
    let error = check_netlist("/nonexistent/bin/xschem", &folder).expect_err("a missing xschem must fail");
    println!("missing: {error}");
    assert!(error.contains("xschem is missing"), "found: {error}");

    // `true` exits 0 and writes nothing, so only the check for the file can catch it
    let error = check_netlist("true", &folder).expect_err("no netlist must fail");
    println!("silent tool: {error}");
    assert!(error.contains("wrote no netlist"), "found: {error}");
    let _ = fs::remove_dir_all(&folder);
}

#[test]
fn comparator_symbol_is_unchanged_by_the_box_writer() {
    // The comparator keeps its triangle and its include; tests/symbol.rs compares it with cells/comparator.sym.
    let design = jolly_pair::comparator::Comparator::load(Path::new("design/comparator.toml")).unwrap();
    let text = symbol::symbol(&design, "design/comparator.toml").unwrap();
    assert!(text.contains("spice_sym_def=\".include comparator.spice\""));
    assert!(text.contains("L 4 80 0 -80 -80 {}"), "the comparator is drawn as a triangle");
}
