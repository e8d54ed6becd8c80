// Bench decks on circuits of known figures

use std::fs;
use std::path::Path;

use jolly_pair::comparator::{Comparator, Unit};
use jolly_pair::comparator::op_bench;
use jolly_pair::spice::format_um;
use jolly_pair::spice::runner::{Deck, Outcome, Runner};
use jolly_pair::Error;

struct Ideal {
    gain_db: f64,
    cmrr_db: f64,
    psrr_db: f64,
    offset_mv: f64,
}

impl Default for Ideal {
    fn default() -> Ideal {
        Ideal { gain_db: 80.0, cmrr_db: 120.0, psrr_db: 120.0, offset_mv: 0.0 }
    }
}

fn ratio(decibels: f64) -> f64 {
    10f64.powf(decibels / 20.0)
}

fn ideal(amplifier: &Ideal, vcm: f64, vdd: f64) -> String {
    fs::read_to_string("tests/cases/ideal_comparator.spice")
        .unwrap()
        .replace("GAIN", &format!("{:e}", ratio(amplifier.gain_db)))
        .replace("CMRR", &format!("{:e}", ratio(amplifier.cmrr_db)))
        .replace("PSRR", &format!("{:e}", ratio(amplifier.psrr_db)))
        .replace("VOS", &format!("{:e}", amplifier.offset_mv * 1e-3))
        .replace("VDDREF", &format!("{vdd}"))
        .replace("VREF", &format!("{vcm}"))
}

// Put the parameters and the cell in front of a bench, as the sign-off run does.
fn run_bench(bench: &str, name: &str, cell: &str, vdd: f64, vcm: f64, expect: &[&str]) -> Result<Outcome, Error> {
    let text = fs::read_to_string(format!("benches/{bench}.sp")).unwrap();
    let (title, body) = text.split_once('\n').unwrap();
    let deck = format!("{title}\n.param vdd={vdd} vcm={vcm} ibias=200n cload=1p\n{cell}\n{body}");
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("benches");
    let runner = Runner::new(&root).unwrap();
    runner.run(&Deck::new(name, &deck, expect))
}

fn near(measured: f64, expected: f64, tolerance: f64) -> bool {
    (measured - expected).abs() <= tolerance
}

#[test]
fn gain_bench_reads_a_known_gain() {
    for gain_db in [63.0, 80.0] {
        let cell = ideal(&Ideal { gain_db, ..Ideal::default() }, 1.2, 3.3);
        let outcome = run_bench("gain", &format!("gain_{gain_db}"), &cell, 3.3, 1.2, &["gain_db"]).unwrap();
        let measured = outcome.value("gain_db").unwrap();
        println!("gain {gain_db} dB reads {measured:.3} dB");
        assert!(near(measured, gain_db, 0.1));
    }
}

#[test]
fn cmrr_bench_reads_cmrr_whatever_the_gain() {
    for gain_db in [63.0, 80.0] {
        for cmrr_db in [60.0, 70.0, 80.0] {
            let cell = ideal(&Ideal { gain_db, cmrr_db, ..Ideal::default() }, 1.2, 3.3);
            let name = format!("cmrr_{gain_db}_{cmrr_db}");
            let outcome = run_bench("cmrr", &name, &cell, 3.3, 1.2, &["cmrr_db"]).unwrap();
            let readings = &outcome.values["cmrr_db"];
            println!("gain {gain_db} dB, CMRR {cmrr_db} dB reads {readings:?}");
            assert_eq!(readings.len(), 2, "the range figure and the worst 50 mV step");
            for reading in readings {
                assert!(near(*reading, cmrr_db, 0.5));
            }
        }
    }
}

#[test]
fn offset_bench_reads_the_built_in_offset() {
    for offset_mv in [1.234, -0.5] {
        let cell = ideal(&Ideal { gain_db: 63.0, offset_mv, ..Ideal::default() }, 0.9, 2.7);
        let outcome = run_bench("offset", &format!("offset_{offset_mv}"), &cell, 2.7, 0.9, &["offset_mv"]).unwrap();
        let measured = outcome.value("offset_mv").unwrap();
        println!("offset {offset_mv} mV reads {measured:.5} mV");
        assert!(near(measured, offset_mv, 0.010), "within 10 uV, sign included");
    }
}

#[test]
fn psrr_bench_reads_a_known_rejection() {
    for psrr_db in [60.0, 80.0] {
        let cell = ideal(&Ideal { psrr_db, ..Ideal::default() }, 1.2, 3.3);
        let outcome = run_bench("psrr", &format!("psrr_{psrr_db}"), &cell, 3.3, 1.2, &["psrr_db"]).unwrap();
        let measured = outcome.value("psrr_db").unwrap();
        println!("PSRR {psrr_db} dB reads {measured:.3} dB");
        assert!(near(measured, psrr_db, 0.5));
    }
}

#[test]
fn unsettled_servo_prints_no_figure() {
    // An output stuck at a fifth of the supply can never be held at vdd/2.
    let stuck = ideal(&Ideal::default(), 1.2, 3.3).replace(
        "bout out vss v = v(vdd) / 2 + gain * v(error)",
        "bout out vss v = v(vdd) / 5 + 0 * v(error)",
    );
    assert!(stuck.contains("v(vdd) / 5"));
    for bench in ["gain", "offset", "cmrr", "psrr", "pulse"] {
        let figure = match bench {
            "offset" => "offset_mv".to_string(),
            "pulse" => "out_edges".to_string(),
            _ => format!("{bench}_db"),
        };
        let error = run_bench(bench, &format!("stuck_{bench}"), &stuck, 3.3, 1.2, &[&figure]).expect_err(bench);
        println!("{bench}: {error}");
    }
}

#[test]
fn example_7_7_through_the_gain_and_cmrr_benches() {
    let cell = fs::read_to_string("tests/cases/example_7_7_comparator.spice").unwrap();
    let gain = run_bench("gain", "example_gain", &cell, 3.3, 1.2, &["gain_db"]).unwrap().value("gain_db").unwrap();
    let gain = ratio(gain);
    println!("Example 7-7 gain {gain:.4} V/V against 3.75 V/V");
    assert!(near(gain, 3.75, 0.01 * 3.75));

    let outcome = run_bench("cmrr", "example_cmrr", &cell, 3.3, 1.2, &["cmrr_db"]).unwrap();
    for reading in &outcome.values["cmrr_db"] {
        let cmrr = ratio(*reading);
        println!("Example 7-7 CMRR {cmrr:.3} against 75.5");
        assert!(near(cmrr, 75.5, 0.01 * 75.5));
    }
}

#[test]
fn delay_bench_times_both_edges() {
    // 0.5 uA up and 0.25 uA down through half of 3.3 V on 1 pF
    let (up, down) = (0.5e-6, 0.25e-6);
    let cell = fs::read_to_string("tests/cases/slewing_comparator.spice")
        .unwrap()
        .replace("UP", &format!("{up:e}"))
        .replace("DOWN", &format!("{down:e}"));
    let outcome = run_bench("delay", "slewing", &cell, 3.3, 1.2, &["rise_us", "fall_us", "delay_us"]).unwrap();
    let rise_hand = 1e-12 * 1.65 / up * 1e6;
    let fall_hand = 1e-12 * 1.65 / down * 1e6;
    let (rise, fall) = (outcome.value("rise_us").unwrap(), outcome.value("fall_us").unwrap());
    println!("rise {rise:.4} us against {rise_hand:.4} us, fall {fall:.4} us against {fall_hand:.4} us");
    assert!(near(rise, rise_hand, 0.02 * rise_hand));
    assert!(near(fall, fall_hand, 0.02 * fall_hand));
    assert!(!near(rise, fall_hand, 0.02 * fall_hand) && !near(fall, rise_hand, 0.02 * rise_hand), "swapped edges fail");
    assert_eq!(outcome.values["delay_us"], vec![rise, fall], "the row sees both edges");
}

fn lagging(offset_mv: f64, lag_ohm: f64) -> String {
    fs::read_to_string("tests/cases/lagging_comparator.spice")
        .unwrap()
        .replace("VOS", &format!("{:e}", offset_mv * 1e-3))
        .replace("RLAG", &format!("{lag_ohm:e}"))
}

#[test]
fn pulse_bench_times_a_known_lag() {
    // 1 Mohm into 1 pF lags out by 1 us. The input crosses its trip point 1.008182 us apart on the positive pulse and
    // 2.008182 us apart on the negative one, because each 10 ns edge crosses at its own fraction of 110 mV.
    let cell = lagging(1.234, 1e6);
    let expect = ["offset_mv", "out_edges", "high_start_us", "high_end_us", "low_start_us", "low_end_us"];
    let outcome = run_bench("pulse", "pulse_lag_1us", &cell, 3.3, 1.2, &expect).unwrap();
    let offset = outcome.value("offset_mv").unwrap();
    println!("offset 1.234 mV reads {offset:.5} mV");
    assert!(near(offset, 1.234, 0.010));
    assert_eq!(outcome.value("out_edges").unwrap(), 5.0);

    // Each edge starts from a settled level, or from where the pulse left out, as a fraction of vdd.
    let settled = 2f64.ln();
    let after_high = 1.0 - (-1.008182f64).exp();
    let after_low = (-2.008182f64).exp();
    for (figure, hand) in [
        ("high_start_us", settled),
        ("high_end_us", (after_high / 0.5).ln()),
        ("low_start_us", settled),
        ("low_end_us", ((1.0 - after_low) / 0.5).ln()),
    ] {
        let measured = outcome.value(figure).unwrap();
        println!("{figure} {measured:.4} us against {hand:.4} us");
        assert!(near(measured, hand, 0.02 * hand), "{figure}");
    }

    // The written input is inp - inn less the offset, as the model sees it.
    let input = fs::read_to_string(outcome.folder.join("pulse_input.txt")).unwrap();
    let drives: Vec<f64> = input.lines().map(|line| line.split_whitespace().nth(1).unwrap().parse().unwrap()).collect();
    let (least, greatest) = drives.iter().fold((f64::MAX, f64::MIN), |(low, high), value| (low.min(*value), high.max(*value)));
    println!("input from {:.6} V to {greatest:.6} V, first {:.6} V", least, drives[0]);
    assert!(near(drives[0], -0.01, 1e-5) && near(least, -0.1, 1e-5) && near(greatest, 0.1, 1e-5));
}

#[test]
fn pulse_bench_counts_a_swallowed_pulse() {
    // With a 3 us lag the 1 us pulse leaves out at 28% of vdd, so out gives only the step and the 2 us pulse.
    let outcome = run_bench("pulse", "pulse_lag_3us", &lagging(0.0, 3e6), 3.3, 1.2, &["out_edges"]).unwrap();
    assert_eq!(outcome.value("out_edges").unwrap(), 3.0);
    assert!(outcome.value("high_start_us").is_err(), "no edge is timed when one is missing");
    assert!(outcome.folder.join("pulse_input.txt").exists(), "the model still gets its input");
}

// The output is linear around vdd/2, so the servo settles in one step, and sources set the inner nets.
const OP_CELL: &str = "\
.subckt comparator vdd vss inp inn ibias out
vgate ibias vss dc VGATE
vtm tm vss dc VTM
vtail tail vss dc VTAIL
vcasc vcasc vss dc VCASC
vo1 o1 vss dc 1.0
bout out vss v = v(vdd) / 2 + 1e4 * (v(inp) - v(inn))
.ends comparator
";

// Put the corner, the parameters, the cell and the replica include in front of the operating-point bench.
fn run_op(name: &str, cell: &str, include: &str) -> Result<Outcome, Error> {
    let text = fs::read_to_string("benches/op.sp").unwrap();
    let path = "$ROOT/cells/comparator_op.inc";
    assert!(text.contains(path), "the bench includes {path}");
    let text = text.replace(path, "comparator_op.inc");
    let (title, body) = text.split_once('\n').unwrap();
    let corner = ".lib cornerMOShv.lib mos_tt\n.param vdd=3.3 vcm=1.2 ibias=200n cload=1p";
    let deck = format!("{title}\n{corner}\n{cell}\n{body}");
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("benches");
    let runner = Runner::new(&root).unwrap();
    let figures = ["mt_margin_mv", "mtc_margin_mv", "m6_margin_mv"];
    runner.run(&Deck::new(name, &deck, &figures).with_file("comparator_op.inc", include))
}

// Read vdss of one unit at a given bias straight from the kit device.
fn direct_vdss_mv(name: &str, unit: &Unit, drain: f64, gate: f64, source: f64) -> f64 {
    let deck = format!(
        "direct vdss of one unit\n.lib cornerMOShv.lib mos_tt\n\
         vd d 0 dc {drain}\nvg g 0 dc {gate}\nvs s 0 dc {source}\n\
         xref d g s 0 sg13_hv_nmos w={} l={} ng={}\n.control\nop\nlet vdss_mv = @n.xref.nsg13_hv_nmos[vdss] * 1e3\n\
         echo \"vdss_mv = $&vdss_mv\"\n.endc\n.end\n",
        format_um(unit.w_um),
        format_um(unit.l_um),
        unit.ng
    );
    let root = Path::new(env!("CARGO_TARGET_TMPDIR")).join("benches");
    let runner = Runner::new(&root).unwrap();
    runner.run(&Deck::new(name, &deck, &["vdss_mv"])).unwrap().value("vdss_mv").unwrap()
}

#[test]
fn op_bench_reads_known_margins() {
    let design = Comparator::hand_sized();
    let include = op_bench::include(&design, "tests/benches.rs");
    let unit = |name: &str| design.unit_of(design.group(name).unwrap()).clone();
    let (gate, tail, cascode, half) = (0.8, 0.9, 1.2, 1.65);

    // MT well above saturation, then in triode
    for tm in [0.3, 0.02] {
        let cell = OP_CELL
            .replace("VGATE", &gate.to_string())
            .replace("VTM", &tm.to_string())
            .replace("VTAIL", &tail.to_string())
            .replace("VCASC", &cascode.to_string());
        let outcome = run_op(&format!("op_{tm}"), &cell, &include).unwrap();
        let vdss_mv = |name: &str, drain, gate, source| {
            direct_vdss_mv(&format!("vdss_{}_{tm}", name.to_lowercase()), &unit(name), drain, gate, source)
        };
        let expected = [
            ("mt_margin_mv", tm * 1e3 - vdss_mv("MT", tm, gate, 0.0)),
            ("mtc_margin_mv", (tail - tm) * 1e3 - vdss_mv("MTC", tail, cascode, tm)),
            ("m6_margin_mv", half * 1e3 - vdss_mv("M6", half, gate, 0.0)),
        ];
        for (figure, margin) in expected {
            let measured = outcome.value(figure).unwrap();
            println!("tm {tm} V: {figure} reads {measured:.3} mV against {margin:.3} mV");
            assert!(near(measured, margin, 0.01), "{figure} within 10 uV, sign included");
        }
    }
}

#[test]
fn op_bench_without_a_replica_or_a_settled_servo_prints_nothing() {
    let cell = OP_CELL
        .replace("VGATE", "0.8")
        .replace("VTM", "0.3")
        .replace("VTAIL", "0.9")
        .replace("VCASC", "1.2");

    // A design without MTC gets no MTC replica, so the bench must stop.
    let mut design = Comparator::hand_sized();
    design.groups.retain(|group| group.name != "MTC");
    let include = op_bench::include(&design, "tests/benches.rs");
    assert!(include.contains("MTC is not in this design"));
    let error = run_op("op_no_cascode", &cell, &include).expect_err("no MTC replica");
    println!("no MTC replica: {error}");

    // An output stuck at a fifth of the supply can never be held at vdd/2.
    let stuck = cell.replace("v(vdd) / 2 + 1e4", "v(vdd) / 5 + 0");
    assert!(stuck.contains("v(vdd) / 5"));
    let include = op_bench::include(&Comparator::hand_sized(), "tests/benches.rs");
    let error = run_op("op_stuck", &stuck, &include).expect_err("unsettled servo");
    println!("unsettled servo: {error}");
}

#[test]
fn op_include_follows_each_group_onto_its_nets() {
    let mut design = Comparator::hand_sized();
    let include = op_bench::include(&design, "tests/benches.rs");
    println!("{include}");
    let expected = ["emt_drain mt_drain 0 xdut.tm 0 1", "emtc_gate mtc_gate 0 xdut.vcasc 0 1", "em6_drain m6_drain 0 out 0 1"];
    for line in expected {
        assert!(include.lines().any(|found| found == line), "the include holds '{line}'");
    }

    // the planted cascode-gate fault moves the replica's gate with it
    design.groups.iter_mut().find(|group| group.name == "MTC").unwrap().gate = "ibias".into();
    let include = op_bench::include(&design, "tests/benches.rs");
    assert!(include.lines().any(|found| found == "emtc_gate mtc_gate 0 ibias 0 1"));
}
