// LEF view read back by OpenROAD

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use jolly_pair::comparator::Comparator;
use jolly_pair::layout::writers::{lef, lef_text, mend_macro_line};
use jolly_pair::layout::{draw, Layout};

const SCRIPT: &str = "tests/cases/lef_openroad.tcl";
const DESIGN: &str = "design/comparator.toml";

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("lef").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn technology_lef() -> PathBuf {
    let root = std::env::var("PDK_ROOT").unwrap_or_else(|_| "/opt/pdk".into());
    Path::new(&root).join("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")
}

fn sized() -> (Comparator, Layout) {
    let design = Comparator::load(Path::new(DESIGN)).unwrap();
    let layout = draw(&design).unwrap();
    (design, layout)
}

#[derive(Debug)]
struct Reading {
    class: String,
    width: f64,
    height: f64,
    pins: Vec<(String, String, String)>,
}

// Run OpenROAD on the kit's technology LEF and one macro LEF
fn openroad(macro_lef: &Path, search_path: Option<&Path>) -> Result<Reading, String> {
    let mut command = Command::new("openroad");
    command.args(["-exit", "-no_init", SCRIPT]).env("TECH_LEF", technology_lef()).env("MACRO_LEF", macro_lef);
    if let Some(folder) = search_path {
        command.env("PATH", folder);
    }
    let output = command
        .output()
        .map_err(|error| format!("openroad does not run: {error}"))?;
    let stdout = String::from_utf8_lossy(&output.stdout).to_string();
    println!("{stdout}");
    if !output.status.success() {
        return Err(format!("openroad exited with {}: {stdout}", output.status));
    }

    // read the macro and pin lines
    let mut reading: Option<Reading> = None;
    for line in stdout.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["macro", _, "class", class, "size", width, "by", height] => {
                if reading.is_some() {
                    return Err("openroad read more than one macro".into());
                }
                let number = |text: &str| text.parse::<f64>().map_err(|_| format!("unreadable size in '{line}'"));
                reading = Some(Reading {
                    class: class.to_string(),
                    width: number(width)?,
                    height: number(height)?,
                    pins: Vec::new(),
                });
            }
            ["pin", name, direction, use_] => {
                let current = reading.as_mut().ok_or("a pin line came before the macro line")?;
                current.pins.push((name.to_string(), direction.to_string(), use_.to_string()));
            }
            _ => {}
        }
    }
    reading.ok_or_else(|| "openroad printed no macro".into())
}

// Compare what OpenROAD read with the drawn layout and the port list
fn agrees(reading: &Reading, design: &Comparator, layout: &Layout) -> Result<(), String> {
    if reading.class != "BLOCK" {
        return Err(format!("class {} where BLOCK is written", reading.class));
    }
    let width = layout.width as f64 / 1000.0;
    let height = layout.height as f64 / 1000.0;
    if (reading.width - width).abs() > 0.0005 || (reading.height - height).abs() > 0.0005 {
        return Err(format!("size {} by {} where {width} by {height} is drawn", reading.width, reading.height));
    }
    for port in &design.ports {
        let expected = match port.as_str() {
            "vdd" => ("INOUT", "POWER"),
            "vss" => ("INOUT", "GROUND"),
            "out" => ("OUTPUT", "ANALOG"),
            _ => ("INPUT", "ANALOG"),
        };
        let pin = reading.pins.iter().find(|pin| &pin.0 == port).ok_or(format!("port {port} has no pin"))?;
        if (pin.1.as_str(), pin.2.as_str()) != expected {
            return Err(format!("pin {port} reads {} {} where {} {} is written", pin.1, pin.2, expected.0, expected.1));
        }
    }
    if reading.pins.len() != design.ports.len() {
        return Err(format!("{} pins where the design has {} ports", reading.pins.len(), design.ports.len()));
    }
    Ok(())
}

#[test]
fn written_lef_has_no_macro_semicolon() {
    let (_, layout) = sized();
    let text = lef_text(&layout).unwrap();
    let macros: Vec<&str> = text.lines().filter(|line| line.trim_start().starts_with("MACRO")).collect();
    println!("macro lines: {macros:?}");
    assert_eq!(macros, ["MACRO comparator"]);
    assert!(!text.lines().any(|line| line.trim_end().ends_with(';') && line.trim_start().starts_with("MACRO ")));
}

#[test]
fn mend_drops_only_the_macro_semicolon() {
    let text = "VERSION 5.8 ; \nMACRO cell ; \n    SIZE 1 BY 2 ;\nEND cell\n";
    let mended = mend_macro_line(text).unwrap();
    println!("{mended}");
    assert_eq!(mended, "VERSION 5.8 ; \nMACRO cell\n    SIZE 1 BY 2 ;\nEND cell\n");
    assert_eq!(mend_macro_line(&mended).unwrap(), mended, "a mended text stays as it is");
}

#[test]
fn mend_refuses_a_lef_without_macro() {
    for text in ["VERSION 5.8 ;\nEND LIBRARY\n", ""] {
        let error = mend_macro_line(text).unwrap_err();
        println!("refused: {error}");
        assert!(error.contains("no MACRO line"));
    }
    let error = mend_macro_line("MACRO one two ;\n").unwrap_err();
    println!("refused: {error}");
    assert!(error.contains("MACRO one two"));
}

#[test]
fn openroad_reads_the_macro_with_every_pin() {
    let (design, layout) = sized();
    let folder = scratch("mended");
    let path = folder.join("comparator.lef");
    fs::write(&path, lef_text(&layout).unwrap()).unwrap();
    let reading = openroad(&path, None).unwrap();
    println!("read {reading:?}");
    agrees(&reading, &design, &layout).unwrap();
}

#[test]
fn openroad_refuses_the_unmended_writer_output() {
    // Without the mend step OpenROAD discards the file, which shows that the reading test can fail.
    let (_, layout) = sized();
    let folder = scratch("unmended");
    let path = folder.join("comparator.lef");
    fs::write(&path, lef(&layout).to_string().unwrap()).unwrap();
    let error = openroad(&path, None).unwrap_err();
    println!("refused: {error}");
    assert!(error.contains("LEFPARS") || error.contains("discarded"));
}

fn reading_of(layout: &Layout) -> Reading {
    let pins = [
        ("ibias", "INPUT", "ANALOG"),
        ("inn", "INPUT", "ANALOG"),
        ("inp", "INPUT", "ANALOG"),
        ("out", "OUTPUT", "ANALOG"),
        ("vdd", "INOUT", "POWER"),
        ("vss", "INOUT", "GROUND"),
    ];
    Reading {
        class: "BLOCK".into(),
        width: layout.width as f64 / 1000.0,
        height: layout.height as f64 / 1000.0,
        pins: pins.iter().map(|(name, direction, use_)| (name.to_string(), direction.to_string(), use_.to_string())).collect(),
    }
}

#[test]
fn reading_with_a_missing_pin_or_wrong_size_disagrees() {
    let (design, layout) = sized();
    agrees(&reading_of(&layout), &design, &layout).unwrap();

    // drop one pin
    let mut missing = reading_of(&layout);
    missing.pins.retain(|pin| pin.0 != "inn");
    let error = agrees(&missing, &design, &layout).unwrap_err();
    println!("missing pin: {error}");
    assert!(error.contains("inn"));

    // widen by one grid step
    let mut wide = reading_of(&layout);
    wide.width += 0.005;
    let error = agrees(&wide, &design, &layout).unwrap_err();
    println!("wrong size: {error}");
    assert!(error.contains("size"));

    // turn the output into an input
    let mut turned = reading_of(&layout);
    for pin in turned.pins.iter_mut().filter(|pin| pin.0 == "out") {
        pin.1 = "INPUT".into();
    }
    let error = agrees(&turned, &design, &layout).unwrap_err();
    println!("wrong direction: {error}");
    assert!(error.contains("out"));

    // read another class
    let mut core = reading_of(&layout);
    core.class = "CORE".into();
    let error = agrees(&core, &design, &layout).unwrap_err();
    println!("wrong class: {error}");
    assert!(error.contains("CORE"));
}

#[test]
fn missing_openroad_fails() {
    let (_, layout) = sized();
    let folder = scratch("no_openroad");
    let path = folder.join("comparator.lef");
    fs::write(&path, lef_text(&layout).unwrap()).unwrap();
    let error = openroad(&path, Some(&folder)).unwrap_err();
    println!("refused: {error}");
    assert!(error.contains("openroad does not run"));
}
