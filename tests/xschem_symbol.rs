// xschem netlisting of the comparator symbol

// Each run works in a fresh temporary folder with its own xschemrc and HOME, so that xschem writes
// nothing into the repository, the kit or ~/.xschem.

use std::fs;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::Command;

use jolly_pair::comparator::Comparator;
use jolly_pair::symbol;

const SCHEMATIC: &str = "tests/cases/comparator_symbol_test.sch";
const KIT: &str = "ihp-sg13g2";

fn xschem() -> String {
    std::env::var("XSCHEM").unwrap_or_else(|_| "xschem".to_string())
}

fn design() -> Comparator {
    Comparator::load(Path::new("design/comparator.toml")).expect("the committed design value loads")
}

/// The test's folder outside the repository; a failed run leaves it there to be looked at.
fn folder_of(name: &str) -> PathBuf {
    std::env::temp_dir().join(format!("jolly-pair-xschem-{}-{name}", std::process::id()))
}

/// A fresh folder for the test.
fn scratch(name: &str) -> PathBuf {
    let folder = folder_of(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(folder.join("home")).unwrap();
    folder
}

/// The ports of `.subckt <cell>` in a netlist.
fn subckt_ports(netlist: &str, cell: &str) -> Option<Vec<String>> {
    netlist.lines().find_map(|line| {
        let words: Vec<&str> = line.split_whitespace().collect();
        (words.len() >= 2 && words[0].eq_ignore_ascii_case(".subckt") && words[1] == cell)
            .then(|| words[2..].iter().map(|word| word.to_string()).collect())
    })
}

/// Which xschemrc a run reads.
enum RcFile {
    /// a file of the test's own that only sets the symbol search path
    Own,
    /// the kit's xschemrc, with the run folder added through XSCHEM_USER_LIBRARY_PATH
    Kit,
}

struct Run {
    folder: PathBuf,
    stdout: String,
    stderr: String,
    code: Option<i32>,
}

/// Run xschem in `folder` with `args`; a missing binary is an error that says so.
fn run_xschem(program: &str, folder: &Path, rc: &RcFile, args: &[&str]) -> Result<Run, String> {
    let mut command = Command::new(program);
    command.current_dir(folder).env("HOME", folder.join("home"));
    match rc {
        RcFile::Own => {
            let text = format!(
                "# symbol search path only: this run's folder, then xschem's own devices for the pins\n\
                 set XSCHEM_LIBRARY_PATH {{}}\n\
                 append XSCHEM_LIBRARY_PATH :{}\n\
                 append XSCHEM_LIBRARY_PATH :${{XSCHEM_SHAREDIR}}/xschem_library/devices\n",
                folder.display()
            );
            fs::write(folder.join("xschemrc"), text).map_err(|error| error.to_string())?;
            command.arg("--rcfile").arg(folder.join("xschemrc"));
        }
        RcFile::Kit => {
            let pdk_root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".to_string());
            let kit_rc = Path::new(&pdk_root).join(KIT).join("libs.tech/xschem/xschemrc");
            if !kit_rc.is_file() {
                return Err(format!("the kit's xschemrc {} is missing; set PDK_ROOT", kit_rc.display()));
            }
            // the kit's file sources its DRC and menu files from $PDK_ROOT/$PDK, so PDK must name this kit
            command
                .arg("--rcfile")
                .arg(kit_rc)
                .env("PDK_ROOT", &pdk_root)
                .env("PDK", KIT)
                .env("XSCHEM_USER_LIBRARY_PATH", folder);
        }
    }
    command.args(["-q", "-x", "-r"]).args(args);
    let output = command.output().map_err(|error| match error.kind() {
        ErrorKind::NotFound => format!(
            "xschem is missing: `{program}` is not installed or not on PATH ({error}); install xschem 3.4 or set XSCHEM"
        ),
        _ => format!("xschem (`{program}`) did not start: {error}"),
    })?;
    Ok(Run {
        folder: folder.to_path_buf(),
        stdout: String::from_utf8_lossy(&output.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&output.stderr).into_owned(),
        code: output.status.code(),
    })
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

/// Put the symbol, the cell's netlist that the symbol includes, and the test schematic into the folder.
fn stage(folder: &Path, cell: &str, symbol_text: &str) -> PathBuf {
    fs::write(folder.join(format!("{cell}.sym")), symbol_text).unwrap();
    fs::copy(format!("cells/{cell}.spice"), folder.join(format!("{cell}.spice"))).unwrap();
    let schematic = folder.join("comparator_symbol_test.sch");
    fs::copy(SCHEMATIC, &schematic).unwrap();
    schematic
}

/// Load the symbol and then the schematic with xschem, and return the instance's pins with their
/// directions as xschem reads them; any complaint on stderr fails.
fn read_with_xschem(program: &str, folder: &Path, cell: &str) -> Result<Vec<(String, String)>, String> {
    let script = format!(
        "xschem load {cell}.sym\n\
         xschem load comparator_symbol_test.sch\n\
         foreach pin [xschem instance_pins x1] {{ puts \"pin $pin [xschem getprop instance_pin x1 $pin dir]\" }}\n"
    );
    fs::write(folder.join("read.tcl"), script).unwrap();
    let run = run_xschem(program, folder, &RcFile::Own, &["--script", "read.tcl"])?;
    let complaints = complaints(&run.stderr);
    if !complaints.is_empty() {
        return Err(format!("xschem complained while reading {cell}.sym:\n{}", complaints.join("\n")));
    }
    let pins: Vec<(String, String)> = run
        .stdout
        .lines()
        .filter_map(|line| line.strip_prefix("pin "))
        .filter_map(|rest| rest.split_once(' '))
        .map(|(name, dir)| (name.to_string(), dir.to_string()))
        .collect();
    if pins.is_empty() {
        return Err(format!("xschem found no pins on x1; it printed:\n{}{}", run.stdout, run.stderr));
    }
    Ok(pins)
}

/// Netlist the schematic with xschem and return the netlist's text.
fn netlist_with_xschem(program: &str, folder: &Path, rc: &RcFile, schematic: &Path) -> Result<(Run, String), String> {
    let out = folder.join("netlist");
    let name = "comparator_symbol_test.spice";
    let path = out.join(name);
    let out_arg = out.display().to_string();
    let schematic_arg = schematic.display().to_string();
    let run = run_xschem(program, folder, rc, &["-n", "-s", "-o", &out_arg, "--netlist_filename", name, &schematic_arg])?;
    let Ok(text) = fs::read_to_string(&path) else {
        return Err(format!(
            "xschem wrote no netlist at {} (exit {:?}); it printed:\n{}{}",
            path.display(),
            run.code,
            run.stdout,
            run.stderr
        ));
    };
    if run.code != Some(0) {
        return Err(format!("xschem exited with {:?} while netlisting; it printed:\n{}", run.code, run.stderr));
    }
    Ok((run, text))
}

/// The nodes of the one line of the netlist that calls `cell`, continuation lines joined.
fn call_nodes(netlist: &str, cell: &str) -> Result<Vec<String>, String> {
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
    let calls: Vec<Vec<String>> = lines
        .iter()
        .map(|line| line.split_whitespace().map(str::to_string).collect::<Vec<_>>())
        .filter(|words| words.len() >= 2 && words[0].to_lowercase().starts_with('x') && words.last().unwrap() == cell)
        .collect();
    match calls.as_slice() {
        [call] => Ok(call[1..call.len() - 1].to_vec()),
        _ => Err(format!("the netlist must call {cell} on exactly one line, found {}:\n{netlist}", calls.len())),
    }
}

/// Read the symbol with xschem, netlist the test schematic, and check that the call's nodes follow the
/// `.subckt` order of `cells/<cell>.spice`; returns the nodes.
fn check_symbol(program: &str, name: &str, symbol_text: &str, rc: RcFile) -> Result<Vec<String>, String> {
    check_staged(program, name, symbol_text, rc, |_| ())
}

/// As check_symbol, with `alter` run on the folder after staging.
fn check_staged(program: &str, name: &str, symbol_text: &str, rc: RcFile, alter: impl Fn(&Path)) -> Result<Vec<String>, String> {
    let design = design();
    let cell = design.cell.as_str();
    let spice = fs::read_to_string(format!("cells/{cell}.spice")).map_err(|error| format!("cells/{cell}.spice: {error}"))?;
    let ports = subckt_ports(&spice, cell).ok_or_else(|| format!("cells/{cell}.spice has no .subckt {cell} line"))?;
    let folder = scratch(name);
    println!("{name}: working in {}", folder.display());
    let schematic = stage(&folder, cell, symbol_text);
    alter(&folder);

    // the symbol's own pin order, read from the file the way xschem orders @pinlist
    let pins = symbol::read_pins(symbol_text).map_err(|error| error.0)?;
    let pin_names: Vec<String> = pins.iter().map(|pin| pin.name.clone()).collect();
    println!("{name}: .subckt {cell} {}", ports.join(" "));
    println!("{name}: symbol pins in order: {}", pin_names.join(" "));

    // xschem reads the symbol without complaint
    let read = read_with_xschem(program, &folder, cell)?;
    let described: Vec<String> = read.iter().map(|(pin, dir)| format!("{pin}({dir})")).collect();
    println!("{name}: xschem reads the pins {}", described.join(" "));

    // xschem netlists the schematic
    let (run, netlist) = netlist_with_xschem(program, &folder, &rc, &schematic)?;
    println!("{name}: xschem wrote {}", run.folder.join("netlist/comparator_symbol_test.spice").display());

    // xschem reports an include it cannot open on stdout, so both streams are read.
    let said: Vec<&str> = complaints(&run.stdout).into_iter().chain(complaints(&run.stderr)).collect();
    for line in &said {
        println!("{name}: xschem said: {line}");
    }
    if !said.is_empty() {
        return Err(format!("xschem complained while netlisting:\n{}", said.join("\n")));
    }
    let used = folder.join(format!("{cell}.sym")).display().to_string();
    if !netlist.lines().any(|line| line.trim() == format!("** sym_path: {used}")) {
        return Err(format!("xschem did not take {cell}.sym from {}:\n{netlist}", folder.display()));
    }

    // The symbol's spice_sym_def includes the cell's netlist. An empty .subckt in its place would simulate nothing.
    let include = format!(".include {cell}.spice");
    if !netlist.lines().any(|line| line.trim() == include) {
        return Err(format!("the netlist lacks '{include}' from the symbol's spice_sym_def:\n{netlist}"));
    }
    if subckt_ports(&netlist, cell).is_some() {
        return Err(format!("xschem wrote a .subckt {cell} of its own instead of including {cell}.spice:\n{netlist}"));
    }
    let nodes = call_nodes(&netlist, cell)?;
    println!("{name}: xschem calls {cell} with {}", nodes.join(" "));

    // the netlist's call, xschem's reading and the file itself must all follow the .subckt order
    let wanted: Vec<String> = ports.iter().map(|port| format!("n_{port}")).collect();
    if nodes != wanted {
        return Err(format!(
            "pin order differs: xschem calls {cell} with {}, but the nets wired to {} in .subckt order are {}",
            nodes.join(" "),
            ports.join(" "),
            wanted.join(" ")
        ));
    }
    let read_names: Vec<String> = read.iter().map(|(pin, _)| pin.clone()).collect();
    if read_names != ports {
        return Err(format!("pin order differs: xschem reads the pins as {}, .subckt has {}", read_names.join(" "), ports.join(" ")));
    }
    if pin_names != ports {
        return Err(format!(
            "pin order differs: the symbol's pins are {}, the .subckt line of cells/{cell}.spice has {}",
            pin_names.join(" "),
            ports.join(" ")
        ));
    }
    let _ = fs::remove_dir_all(&folder);
    Ok(nodes)
}

#[test]
fn committed_symbol_netlists_in_subckt_order() {
    let design = design();
    let path = format!("cells/{}.sym", design.cell);
    let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}; run make views"));
    match check_symbol(&xschem(), "committed", &text, RcFile::Own) {
        Ok(nodes) => println!("committed: PASS, xschem netlists {path} as x1 {} {}", nodes.join(" "), design.cell),
        Err(error) => panic!("{path}: {error}"),
    }
}

#[test]
fn committed_symbol_netlists_with_the_kit_xschemrc() {
    let design = design();
    let path = format!("cells/{}.sym", design.cell);
    let text = fs::read_to_string(&path).unwrap_or_else(|error| panic!("{path}: {error}; run make views"));
    match check_symbol(&xschem(), "kit_rc", &text, RcFile::Kit) {
        Ok(nodes) => println!("kit_rc: PASS, with the kit's xschemrc xschem netlists x1 {} {}", nodes.join(" "), design.cell),
        Err(error) => panic!("{path} with the kit's xschemrc: {error}"),
    }
}

#[test]
fn swapped_pins_are_caught() {
    // A symbol written from a design whose inp and inn trade places in the port list. xschem takes the
    // call's order from the included .subckt line, so the call stays right and xschem's own reading of
    // the pins is what catches it.
    let mut swapped = design();
    let inp = swapped.ports.iter().position(|port| port == "inp").unwrap();
    let inn = swapped.ports.iter().position(|port| port == "inn").unwrap();
    swapped.ports.swap(inp, inn);
    let text = symbol::symbol(&swapped, "a test design with inp and inn swapped").unwrap();
    let error = check_symbol(&xschem(), "swapped", &text, RcFile::Own).expect_err("a symbol with inp and inn swapped must fail");
    println!("swapped: caught: {error}");
    let _ = fs::remove_dir_all(folder_of("swapped"));
    let expected = format!("pin order differs: xschem reads the pins as {},", swapped.ports.join(" "));
    assert!(error.starts_with(&expected), "the pin check must catch it with {expected:?}, found: {error}");
}

#[test]
fn missing_include_is_caught() {
    let text = fs::read_to_string("cells/comparator.sym").unwrap();
    let error = check_staged(&xschem(), "no_include", &text, RcFile::Kit, |folder| {
        fs::remove_file(folder.join("comparator.spice")).unwrap();
    })
    .expect_err("a symbol whose included netlist is missing must fail");
    println!("no_include: caught: {error}");
    let _ = fs::remove_dir_all(folder_of("no_include"));
    assert!(error.starts_with("xschem complained while netlisting"), "found: {error}");
    assert!(error.contains("comparator.spice"), "the complaint names the file: {error}");
}

#[test]
fn missing_xschem_fails_clearly() {
    let text = fs::read_to_string("cells/comparator.sym").unwrap();
    let error = check_symbol("/nonexistent/bin/xschem", "missing", &text, RcFile::Own).expect_err("a missing xschem must fail");
    println!("missing: {error}");
    let _ = fs::remove_dir_all(folder_of("missing"));
    assert!(error.contains("xschem is missing"), "found: {error}");
}

#[test]
fn no_netlist_fails_clearly() {
    // `true` exits 0 and writes nothing, so only the check for the file can catch it
    let folder = scratch("no_netlist");
    let schematic = stage(&folder, "comparator", &fs::read_to_string("cells/comparator.sym").unwrap());
    let error = netlist_with_xschem("true", &folder, &RcFile::Own, &schematic).map(|_| ()).expect_err("no netlist must fail");
    println!("no_netlist (silent tool): {error}");
    assert!(error.contains("wrote no netlist"), "found: {error}");

    // a real xschem given a schematic that is not there writes nothing either
    let error = netlist_with_xschem(&xschem(), &folder, &RcFile::Own, &folder.join("absent.sch"))
        .map(|_| ())
        .expect_err("no netlist must fail");
    println!("no_netlist (absent schematic): {error}");
    assert!(error.contains("wrote no netlist"), "found: {error}");
    let _ = fs::remove_dir_all(&folder);
}
