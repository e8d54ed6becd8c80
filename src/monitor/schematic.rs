// Monitor schematic writer

use crate::comparator::Kind;
use crate::spice::format_um;
use crate::symbol::{pin_point, FILE_VERSION, XSCHEM_VERSION};

use super::{Inverter, Monitor, Mos, PORTS};

const RESISTOR_SYMBOL: &str = "sg13g2_pr/rhigh.sym";
const COMPARATOR_SYMBOL: &str = "comparator.sym";

// divider grid, in xschem units
const UNITS_PER_COLUMN: u32 = 10;
const UNIT_PITCH: i32 = 100;
const COLUMN_PITCH: i32 = 240;
const SEGMENT_GAP: i32 = 160;

// rhigh pins sit 30 above and below the symbol's origin
const RESISTOR_PIN: i32 = 30;

/// One series string of the divider, from its upper net down to its lower net.
struct Segment {
    name: &'static str,
    units: u32,
    upper: &'static str,
    lower: &'static str,
}

impl Segment {
    /// The net below unit `index` (0-based) of the string.
    fn net_below(&self, index: u32) -> String {
        if index + 1 == self.units {
            self.lower.to_string()
        } else {
            format!("{}_{}", self.name, index + 1)
        }
    }

    fn net_above(&self, index: u32) -> String {
        if index == 0 {
            self.upper.to_string()
        } else {
            self.net_below(index - 1)
        }
    }
}

#[derive(Default)]
struct Sheet {
    texts: Vec<String>,
    wires: Vec<String>,
    instances: Vec<String>,
    labels: u32,
}

/// Which way a net label's text reads from its pin.
#[derive(Clone, Copy)]
enum Facing {
    Left,
    Right,
}

// xschem reads a backslash, an open brace and a close brace inside a braced field as markup.
fn escape(text: &str) -> String {
    text.replace('\\', "\\\\").replace('{', "\\{").replace('}', "\\}")
}

impl Sheet {
    fn note(&mut self, at: (i32, i32), text: &str, size: f64) {
        self.texts.push(format!("T {{{}}} {} {} 0 0 {size} {size} {{}}", escape(text), at.0, at.1));
    }

    fn wire(&mut self, from: (i32, i32), to: (i32, i32), net: &str) {
        self.wires.push(format!("N {} {} {} {} {{lab={net}}}", from.0, from.1, to.0, to.1));
    }

    fn place(&mut self, symbol: &str, at: (i32, i32), attributes: &str) {
        self.instances.push(format!("C {{{symbol}}} {} {} 0 0 {{{attributes}}}", at.0, at.1));
    }

    fn label(&mut self, at: (i32, i32), net: &str, facing: Facing) {
        self.labels += 1;
        let mirror = match facing {
            Facing::Left => 0,
            Facing::Right => 1,
        };
        self.instances.push(format!(
            "C {{lab_pin.sym}} {} {} 0 {mirror} {{name=l{} sig_type=std_logic lab={net}}}",
            at.0, at.1, self.labels
        ));
    }

    /// A wire from a device pin to a net label at its far end.
    fn stub(&mut self, pin: (i32, i32), end: (i32, i32), net: &str, facing: Facing) {
        self.wire(pin, end, net);
        self.label(end, net, facing);
    }

    fn text(self, notice: &str) -> String {
        let mut text = String::new();

        // xschem reads the first record as the version, so the notice is a comment inside it, as in the comparator's symbol.
        text.push_str(&format!("v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION}\n"));
        for line in notice.lines() {
            text.push_str(&format!("* {}\n", escape(line)));
        }
        text.push_str("}\nG {}\nK {}\nV {}\nS {}\nE {}\n");
        for line in self.texts.iter().chain(&self.wires).chain(&self.instances) {
            text.push_str(line);
            text.push('\n');
        }
        text
    }
}

// The kit's rhigh symbol evaluates its displayed resistance from w and l, so they are given in metres.
fn metres(value_um: f64) -> String {
    format!("{}e-6", format_um(value_um).trim_end_matches('u'))
}

fn mos_symbol(kind: Kind) -> String {
    format!("sg13g2_pr/{}.sym", kind.model())
}

fn mos_attributes(name: &str, device: &Mos) -> String {
    format!(
        "name={name} l={} w={} ng={} m=1 model={} spiceprefix=X",
        format_um(device.l_um),
        format_um(device.w_um),
        device.ng,
        device.kind.model()
    )
}

fn offset(at: (i32, i32), by: (i32, i32)) -> (i32, i32) {
    (at.0 + by.0, at.1 + by.1)
}

/// Place one string as columns of units joined by wires, with a label on every net.
fn draw_segment(sheet: &mut Sheet, segment: &Segment, left: i32, design: &Monitor) -> i32 {
    let unit = &design.resistor;
    let title = format!(
        "R_{}: {} units of rhigh {} x {} um from {} to {}",
        segment.name,
        segment.units,
        format_um(unit.w_um),
        format_um(unit.l_um),
        segment.upper,
        segment.lower
    );
    sheet.note((left - 60, -140), &title, 0.4);

    for index in 0..segment.units {
        let column = (index / UNITS_PER_COLUMN) as i32;
        let row = (index % UNITS_PER_COLUMN) as i32;
        let centre = (left + column * COLUMN_PITCH, row * UNIT_PITCH);
        let upper_pin = offset(centre, (0, -RESISTOR_PIN));
        let lower_pin = offset(centre, (0, RESISTOR_PIN));
        let attributes = format!(
            "name=R{}_{} w={} l={} model=rhigh body=vss spiceprefix=X b=0 m=1",
            segment.name,
            index + 1,
            metres(unit.w_um),
            metres(unit.l_um)
        );
        sheet.place(RESISTOR_SYMBOL, centre, &attributes);

        // label the net above a column's first unit
        if row == 0 {
            sheet.label(upper_pin, &segment.net_above(index), Facing::Left);
        }

        // join the unit below by a wire, or label the net where the column ends
        let below = segment.net_below(index);
        let last_in_column = row as u32 + 1 == UNITS_PER_COLUMN || index + 1 == segment.units;
        if last_in_column {
            sheet.label(lower_pin, &below, Facing::Left);
        } else {
            let next_pin = offset(centre, (0, UNIT_PITCH - RESISTOR_PIN));
            sheet.wire(lower_pin, next_pin, &below);
            sheet.label(next_pin, &below, Facing::Left);
        }
    }
    let columns = segment.units.div_ceil(UNITS_PER_COLUMN) as i32;
    left + columns * COLUMN_PITCH + SEGMENT_GAP
}

/// Place the comparator with a labelled stub on each pin.
fn draw_comparator(sheet: &mut Sheet, at: (i32, i32)) {
    sheet.note(offset(at, (-120, -200)), "comparator", 0.4);
    sheet.place(COMPARATOR_SYMBOL, at, "name=xcomparator");
    let pins = [
        ("vdd", "vdd", (0, -40), Facing::Left),
        ("vss", "vss", (0, 40), Facing::Right),
        ("inp", "tap", (-40, 0), Facing::Left),
        ("inn", "vref", (-40, 0), Facing::Left),
        ("ibias", "ibias", (0, 40), Facing::Left),
        ("out", "out", (40, 0), Facing::Right),
    ];
    for (pin, net, reach, facing) in pins {
        let point = offset(at, pin_point(pin).expect("the comparator symbol places every port"));
        sheet.stub(point, offset(point, reach), net, facing);
    }
}

/// Place the hysteresis switch across R_low.
fn draw_switch(sheet: &mut Sheet, at: (i32, i32), device: &Mos) {
    sheet.note(offset(at, (-80, -120)), "hysteresis switch", 0.4);
    sheet.place(&mos_symbol(device.kind), at, &mos_attributes("Mswitch", device));
    sheet.stub(offset(at, (20, -30)), offset(at, (20, -60)), "low", Facing::Left);
    sheet.stub(offset(at, (-20, 0)), offset(at, (-60, 0)), "okb", Facing::Left);
    sheet.stub(offset(at, (20, 30)), offset(at, (20, 60)), "vss", Facing::Left);
    sheet.stub(offset(at, (20, 0)), offset(at, (60, 0)), "vss", Facing::Right);
}

/// Place an inverter with the PMOS at `at` and the NMOS below it.
fn draw_inverter(sheet: &mut Sheet, at: (i32, i32), name: &str, inverter: &Inverter, input: &str, output: &str) {
    let pmos = at;
    let nmos = offset(at, (0, 100));
    sheet.note(offset(at, (-100, -120)), &format!("{name} inverter"), 0.4);
    sheet.place(&mos_symbol(inverter.pmos.kind), pmos, &mos_attributes(&format!("M{name}_pmos"), &inverter.pmos));
    sheet.place(&mos_symbol(inverter.nmos.kind), nmos, &mos_attributes(&format!("M{name}_nmos"), &inverter.nmos));

    // join the drains to the output
    let middle = offset(at, (20, 50));
    sheet.wire(offset(pmos, (20, 30)), middle, output);
    sheet.wire(middle, offset(nmos, (20, -30)), output);
    sheet.stub(middle, offset(middle, (80, 0)), output, Facing::Right);

    // join the gates to the input
    let gates = offset(at, (-40, 50));
    sheet.wire(offset(pmos, (-20, 0)), offset(pmos, (-40, 0)), input);
    sheet.wire(offset(pmos, (-40, 0)), gates, input);
    sheet.wire(gates, offset(nmos, (-40, 0)), input);
    sheet.wire(offset(nmos, (-40, 0)), offset(nmos, (-20, 0)), input);
    sheet.stub(gates, offset(gates, (-60, 0)), input, Facing::Left);

    // tie sources and bulks to the rails
    sheet.stub(offset(pmos, (20, -30)), offset(pmos, (20, -60)), "vdd", Facing::Left);
    sheet.stub(offset(pmos, (20, 0)), offset(pmos, (60, 0)), "vdd", Facing::Right);
    sheet.stub(offset(nmos, (20, 30)), offset(nmos, (20, 60)), "vss", Facing::Left);
    sheet.stub(offset(nmos, (20, 0)), offset(nmos, (60, 0)), "vss", Facing::Right);
}

/// The xschem schematic of the monitor, with `notice` first as a comment in the version record.
///
/// Panics on a design value that fails `Monitor::check`, which `Monitor::load` has already run.
pub fn schematic(design: &Monitor, notice: &str) -> String {
    if let Err(error) = design.check() {
        panic!("the monitor design value cannot be drawn: {error}");
    }
    let mut sheet = Sheet::default();
    let divider = &design.divider;

    // ports, in subcircuit order
    sheet.note((-600, -140), "ports", 0.4);
    for (index, port) in PORTS.iter().enumerate() {
        let symbol = match *port {
            "vref" | "ibias" => "ipin.sym",
            "ok" => "opin.sym",
            _ => "iopin.sym",
        };
        let attributes = format!("name=p{} lab={port} sim_pinnumber={}", index + 1, index + 1);
        sheet.place(symbol, (-500, index as i32 * 60), &attributes);
    }

    // divider strings side by side
    let segments = [
        Segment { name: "top", units: divider.top, upper: "vdd", lower: "tap" },
        Segment { name: "mid", units: divider.mid, upper: "tap", lower: "low" },
        Segment { name: "low", units: divider.low, upper: "low", lower: "vss" },
    ];
    let mut left = 0;
    for segment in &segments {
        left = draw_segment(&mut sheet, segment, left, design);
    }

    // comparator, switch and inverters below the divider
    let row = UNITS_PER_COLUMN as i32 * UNIT_PITCH + 400;
    draw_comparator(&mut sheet, (200, row));
    draw_switch(&mut sheet, (600, row), &design.switch);
    draw_inverter(&mut sheet, (1000, row - 50), "first", &design.first_inverter, "out", "okb");
    draw_inverter(&mut sheet, (1400, row - 50), "second", &design.second_inverter, "okb", "ok");

    let summary = format!(
        "Brown-out monitor: ok falls below vdd = {:.4} x vref and rises above vdd = {:.4} x vref",
        divider.falling_ratio(),
        divider.rising_ratio()
    );
    sheet.note((-600, -260), &summary, 0.5);
    sheet.text(notice)
}
