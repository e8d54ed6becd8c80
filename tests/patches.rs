// Fault patches on designs at the ends of the search

use std::fs;
use std::path::{Path, PathBuf};
use std::process::Command;

use jolly_pair::comparator::Comparator;

mod common;

const SCRIPT: &str = "tests/faults/make_patches.py";
const DESIGN: &str = "design/comparator.toml";
const FAULTS: [&str; 4] =
    ["tail_cascode_removed", "load_pmos_narrow", "second_stage_bias_halved", "tail_cascode_gate_on_ibias"];

fn scratch(name: &str) -> PathBuf {
    let folder = Path::new(env!("CARGO_TARGET_TMPDIR")).join("patches").join(name);
    let _ = fs::remove_dir_all(&folder);
    fs::create_dir_all(&folder).unwrap();
    folder
}

fn present() -> Comparator {
    Comparator::load(Path::new(DESIGN)).unwrap()
}

fn group_unit(design: &Comparator, name: &str) -> String {
    design.group(name).unwrap_or_else(|| panic!("no group {name}")).unit.clone()
}

// Width of a group, its count times its unit's width, in nm to compare exactly
fn width_nm(design: &Comparator, name: &str) -> i64 {
    let group = design.group(name).unwrap_or_else(|| panic!("no group {name}"));
    (group.count as f64 * design.unit_of(group).w_um * 1000.0).round() as i64
}

fn set_count(design: &mut Comparator, name: &str, count: u32) {
    design.groups.iter_mut().find(|group| group.name == name).unwrap().count = count;
}

fn set_finger(design: &mut Comparator, group: &str, finger_um: f64) {
    let unit = design.units.get_mut(&group_unit(design, group)).unwrap();
    unit.w_um = finger_um * unit.ng as f64;
}

// Write a design value into its own folder at the project's path, so that patch -p1 finds it.
fn write_design(folder: &Path, text: &str) -> PathBuf {
    let path = folder.join(DESIGN);
    fs::create_dir_all(path.parent().unwrap()).unwrap();
    fs::write(&path, text).unwrap();
    path
}

fn make_patches(design: &Path, out: &Path) -> (bool, String) {
    let output = Command::new("python3").arg(SCRIPT).arg(design).arg(out).output().expect("python3 runs");
    (output.status.success(), String::from_utf8_lossy(&output.stderr).into_owned())
}

// Build the views of a design value into a folder, as the fault runs do
fn views(design: &Path, folder: &Path) -> Result<(), String> {
    let symbol = folder.join("comparator.sym");
    match common::views_with_symbol(design, folder, &symbol) {
        (true, _) => Ok(()),
        (false, message) => Err(message),
    }
}

// The text between the notice and the diff, which says what the patch plants
fn story(patch: &str) -> String {
    let head = patch.split("\n--- a/").next().unwrap();
    head.lines().skip(1).collect::<Vec<_>>().join(" ")
}

fn check_planted(fault: &str, base: &Comparator, faulted: &Comparator, story: &str) {
    match fault {
        "tail_cascode_removed" => {
            assert!(faulted.group("MTC").is_none(), "MTC is gone");
            let mirror = faulted.unit_of(faulted.group("MT").unwrap());
            assert_eq!(mirror.l_um, 0.45, "the mirror unit is at the minimum length");
            assert_eq!(faulted.group("MT").unwrap().drain, base.group("MTC").unwrap().drain, "MT drains into the tail");
        }
        "load_pmos_narrow" => {
            assert_eq!(width_nm(faulted, "M3"), width_nm(base, "M3"), "M3 keeps its width");
            assert_eq!(width_nm(faulted, "M4") * 10, width_nm(faulted, "M3") * 8, "M4 is 80% of M3");
            let (diode, output) = (faulted.group("M3").unwrap(), faulted.group("M4").unwrap());
            assert_eq!(faulted.unit_of(diode).ng, faulted.unit_of(output).ng, "M4 keeps its fingers");
            assert!(story.contains("20% narrower"), "the story says 20%: {story}");
        }
        "second_stage_bias_halved" => {
            assert_eq!(width_nm(faulted, "M6") * 2, width_nm(base, "M6"), "M6 carries exactly half the width");
            for other in ["MB", "MT"] {
                assert_eq!(width_nm(faulted, other), width_nm(base, other), "{other} keeps its width");
            }
            let count = base.group("M6").unwrap().count;
            let unit = group_unit(base, "M6");
            let told = if count % 2 == 0 {
                format!("keeps {} of its {count} {unit} units", count / 2)
            } else {
                format!("keeps its {count} units, each a copy of the {unit} unit at half its width")
            };
            assert!(story.contains(&told), "the story says '{told}': {story}");
        }
        "tail_cascode_gate_on_ibias" => {
            let mut expected = base.clone();
            expected.groups.iter_mut().find(|group| group.name == "MTC").unwrap().gate = "ibias".into();
            assert_eq!(faulted, &expected, "only MTC's gate moves, to ibias");
        }
        _ => panic!("no check for {fault}"),
    }
}

// Plant every fault in a design value, build each faulted copy and check what was planted.
fn plant_and_build(case: &str, text: &str) {
    println!("case {case}");
    let folder = scratch(case);
    let design_path = write_design(&folder.join("clean"), text);
    let base = Comparator::load(&design_path).unwrap();
    let patches = folder.join("faults");
    let (passed, message) = make_patches(&design_path, &patches);
    assert!(passed, "{case}: make_patches.py failed: {message}");

    for fault in FAULTS {
        let patch = patches.join(format!("{fault}.patch"));
        let patch_text = fs::read_to_string(&patch).unwrap();
        assert!(patch_text.starts_with("Deliberate test bug"), "{fault}: the first line says it is a test bug");
        let copy = folder.join(fault);
        write_design(&copy, text);
        let status = Command::new("patch").args(["-p1", "-s", "-i"]).arg(&patch).current_dir(&copy).status().unwrap();
        assert!(status.success(), "{case}: {fault}.patch does not apply");

        let faulted_path = copy.join(DESIGN);
        views(&faulted_path, &copy).unwrap_or_else(|error| panic!("{case}: {fault} does not build: {error}"));
        let faulted = Comparator::load(&faulted_path).unwrap();
        let told = story(&patch_text);
        check_planted(fault, &base, &faulted, &told);
        println!("  {fault}: builds; {}.", told.split(". ").next().unwrap_or(""));
    }
}

fn refused(case: &str, text: &str, says: &str) {
    let folder = scratch(case);
    let design_path = write_design(&folder.join("clean"), text);
    let patches = folder.join("faults");
    let (passed, message) = make_patches(&design_path, &patches);
    println!("case {case}: {}", message.trim());
    assert!(!passed, "{case}: make_patches.py must fail");
    assert!(message.contains(says), "{case}: the error must say '{says}'");
    assert!(!patches.exists(), "{case}: no patch may be written");
}

fn serialised(design: &Comparator) -> String {
    design.to_toml("Written by tests/patches.rs")
}

#[test]
fn present_design_plants_every_fault() {
    plant_and_build("present", &fs::read_to_string(DESIGN).unwrap());
}

#[test]
fn sink_counts_odd_and_even_plant_every_fault() {
    for count in [2, 3, 7, 14] {
        let mut design = present();
        set_count(&mut design, "M6", count);
        plant_and_build(&format!("sink_{count}"), &serialised(&design));
    }
}

#[test]
fn tail_counts_plant_every_fault() {
    for count in [2, 3] {
        let mut design = present();
        set_count(&mut design, "MT", count);
        plant_and_build(&format!("tail_{count}"), &serialised(&design));
    }
}

#[test]
fn narrowest_load_plants_every_fault() {
    // 80% of 0.375 um is exactly the 0.3 um minimum
    let mut design = present();
    set_finger(&mut design, "M3", 0.375);
    plant_and_build("load_0375", &serialised(&design));
}

#[test]
fn odd_sink_at_the_finger_limit_plants_every_fault() {
    // half of 0.6 um is exactly the 0.3 um minimum
    let mut design = present();
    set_count(&mut design, "M6", 7);
    set_finger(&mut design, "M6", 0.6);
    plant_and_build("sink_7_finger_06", &serialised(&design));
}

#[test]
fn load_just_past_the_limit_is_refused() {
    // 80% of 0.37 um is 0.296 um, 0.295 um on the grid
    let mut design = present();
    set_finger(&mut design, "M3", 0.37);
    refused("load_037", &serialised(&design), "under the device minimum of 0.3 um");
}

#[test]
fn odd_sink_just_past_the_limit_is_refused() {
    let mut design = present();
    set_count(&mut design, "M6", 7);
    set_finger(&mut design, "M6", 0.59);
    refused("sink_7_finger_059", &serialised(&design), "under the device minimum of 0.3 um");

    // half of 0.605 um lies off the 5 nm grid
    set_finger(&mut design, "M6", 0.605);
    refused("sink_7_finger_0605", &serialised(&design), "off the 5 nm grid");
}

#[test]
fn even_sink_of_narrow_fingers_keeps_its_unit() {
    // An even count is halved by count, so a finger under 0.6 um is no obstacle.
    let mut design = present();
    set_count(&mut design, "M6", 6);
    set_finger(&mut design, "M6", 0.59);
    plant_and_build("sink_6_finger_059", &serialised(&design));
}

#[test]
fn missing_and_garbled_designs_are_refused() {
    let folder = scratch("missing");
    let (passed, message) = make_patches(&folder.join("absent.toml"), &folder.join("faults"));
    println!("case missing: {}", message.trim());
    assert!(!passed && message.contains("cannot read"), "a missing design must fail");

    refused("garbled", &fs::read_to_string("tests/cases/garbled_design.toml").unwrap(), "cannot read");

    let mut design = present();
    design.groups.retain(|group| group.name != "M6");
    refused("no_sink", &serialised(&design), "no group M6");
}
