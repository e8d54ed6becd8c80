// ngspice runner

use std::fs;
use std::path::{Path, PathBuf};

use jolly_pair::spice::runner::{read_figures, Deck, Runner};

fn runner(name: &str) -> Runner {
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("runner").join(name);
    let _ = fs::remove_dir_all(&root);
    Runner::new(&root).expect("the kit's start-up file is installed")
}

fn case(name: &str, expect: &[&str]) -> Deck {
    let text = fs::read_to_string(format!("tests/cases/{name}.sp")).unwrap();
    Deck::new(name, &text, expect)
}

fn assert_fails_naming_folder(runner: &Runner, deck: Deck) {
    let folder: PathBuf = runner.root.join(&deck.name);
    let error = runner.run(&deck).expect_err("the run must fail");
    println!("{}: {error}", deck.name);
    assert!(error.0.contains(&folder.display().to_string()), "the error must name {}", folder.display());
}

#[test]
fn divider_reads_its_figure() {
    let runner = runner("divider");
    let outcome = runner.run(&case("runner_divider", &["half"])).unwrap();
    println!("half = {}", outcome.value("half").unwrap());
    assert!((outcome.value("half").unwrap() - 0.5).abs() < 1e-9);
    assert!(outcome.folder.join(".spiceinit").is_file(), "each run folder holds the kit's start-up file");
}

#[test]
fn kit_device_runs() {
    let runner = runner("kit");
    let outcome = runner.run(&case("runner_kit", &["vgs"])).unwrap();
    let vgs = outcome.value("vgs").unwrap();
    println!("hv nmos diode at 1 uA: vgs = {vgs}");
    assert!(vgs > 0.3 && vgs < 1.5);
}

#[test]
fn deck_with_an_error_fails() {
    let runner = runner("error");
    assert_fails_naming_folder(&runner, case("runner_error", &["current"]));
}

#[test]
fn deck_that_prints_nothing_fails() {
    let runner = runner("silent");
    assert_fails_naming_folder(&runner, case("runner_silent", &[]));
    assert_fails_naming_folder(&runner, case("runner_silent", &["half"]));
}

#[test]
fn garbled_line_fails() {
    let runner = runner("garbled");
    assert_fails_naming_folder(&runner, case("runner_garbled", &["half"]));
}

#[test]
fn run_past_its_step_bound_fails() {
    let runner = runner("bound");
    assert_fails_naming_folder(&runner, case("runner_bound", &["va"]));
}

#[test]
fn reader_refuses_what_it_cannot_read() {
    let folder = Path::new("run_folder");
    let expect = vec!["gain_db".to_string()];
    assert_eq!(read_figures("gain_db = 61.5\n", folder, &expect).unwrap()["gain_db"], vec![61.5]);
    for output in ["gain_db = nan\n", "gain_db = 61.5 dB\n", "gain_db = sixty\n", "other = 1\n", ""] {
        let error = read_figures(output, folder, &expect).expect_err(output);
        assert!(error.0.contains("run_folder"), "{error}");
    }
}

#[test]
fn parallel_runs_keep_their_own_folders() {
    let runner = runner("parallel");
    let decks: Vec<Deck> = (0..6)
        .map(|index| {
            let text = fs::read_to_string("tests/cases/runner_divider.sp").unwrap().replace("dc 1", &format!("dc {index}"));
            Deck::new(&format!("divider_{index}"), &text, &["half"])
        })
        .collect();
    let outcomes = runner.run_all(&decks);
    for (index, outcome) in outcomes.iter().enumerate() {
        let half = outcome.as_ref().unwrap().value("half").unwrap();
        assert!((half - index as f64 / 2.0).abs() < 1e-9, "run {index} read {half}");
    }
    println!("{} runs on {} workers", decks.len(), runner.workers);
}
