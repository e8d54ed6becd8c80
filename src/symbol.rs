// xschem symbol writer and reader

use std::fmt;

use crate::comparator::Comparator;
use crate::monitor::PORTS as MONITOR_PORTS;
use crate::Error;

/// The xschem release and file format the symbol is written for.
pub const XSCHEM_VERSION: &str = "3.4.7";
pub const FILE_VERSION: &str = "1.2";

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    In,
    Out,
    InOut,
}

impl Direction {
    pub fn xschem(self) -> &'static str {
        match self {
            Direction::In => "in",
            Direction::Out => "out",
            Direction::InOut => "inout",
        }
    }

    fn parse(text: &str) -> Option<Direction> {
        match text {
            "in" => Some(Direction::In),
            "out" => Some(Direction::Out),
            "inout" => Some(Direction::InOut),
            _ => None,
        }
    }
}

impl fmt::Display for Direction {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(self.xschem())
    }
}

/// Where xschem finds what a cell holds when it netlists a schematic that places the cell's symbol.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Contents {
    /// the cell's netlist `<cell>.spice`, which the symbol includes through spice_sym_def
    Netlist,
    /// the cell's schematic `<cell>.sch` beside the symbol, which xschem descends into
    Schematic,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Left,
    Right,
    Top,
    Bottom,
}

/// Where a comparator port sits: the pin's point, the point where its stub meets the body, and its marks.
#[derive(Debug, Clone, Copy)]
struct Place {
    side: Side,
    pin: (i32, i32),
    body: (i32, i32),
    direction: Direction,
    sign: Option<&'static str>,
}

// The triangle runs from (-80, -80) and (-80, 80) on the left to its tip at (80, 0); y grows downwards.
// Its upper edge is y = -80 + (x + 80) / 2 and its lower edge y = 80 - (x + 80) / 2.
const TRIANGLE: [(i32, i32); 3] = [(-80, -80), (-80, 80), (80, 0)];

fn place(port: &str) -> Option<Place> {
    let at = |side, pin, body, direction, sign| Some(Place { side, pin, body, direction, sign });
    match port {
        "vdd" => at(Side::Top, (0, -80), (0, -40), Direction::InOut, None),
        "vss" => at(Side::Bottom, (0, 80), (0, 40), Direction::InOut, None),
        "inp" => at(Side::Left, (-100, -40), (-80, -40), Direction::In, Some("+")),
        "inn" => at(Side::Left, (-100, 40), (-80, 40), Direction::In, Some("-")),
        "ibias" => at(Side::Bottom, (-40, 80), (-40, 60), Direction::In, None),
        "out" => at(Side::Right, (100, 0), (80, 0), Direction::Out, None),
        _ => None,
    }
}

/// The point of a comparator pin relative to the symbol's origin, for schematics that place it.
pub fn pin_point(port: &str) -> Option<(i32, i32)> {
    place(port).map(|place| place.pin)
}

/// One pin of a symbol, in the order xschem lists it in `@pinlist`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
}

/// A pin name's text and where it is drawn.
struct Label {
    at: (i32, i32),
    mirror: u8,
}

struct DrawnPin {
    pin: Pin,
    point: (i32, i32),
    body: (i32, i32),
    label: Label,
    sign: Option<&'static str>,
}

/// Everything drawn on a symbol: the body's outline, the pins in `.subckt` order and the two name texts.
struct Drawing {
    outline: Vec<(i32, i32)>,
    pins: Vec<DrawnPin>,
    symbol_name: String,
    instance_name: String,
}

// check the names
fn check_pins(cell: &str, names: &[&str]) -> Result<(), Error> {
    if cell.is_empty() {
        return Err(Error("the symbol needs a cell name, and the design's is empty".into()));
    }
    if names.is_empty() {
        return Err(Error(format!("cell {cell} has no ports, so it has no symbol")));
    }
    for (index, name) in names.iter().enumerate() {
        if names[..index].contains(name) {
            return Err(Error(format!("cell {cell}: port {name} is listed twice")));
        }
        if name.is_empty() || name.chars().any(|character| character.is_whitespace() || "{}\\".contains(character)) {
            return Err(Error(format!("cell {cell}: port {name:?} is no name that xschem can carry")));
        }
    }
    Ok(())
}

/// The pins of the comparator's symbol, in `.subckt` order, with their directions.
pub fn pins(design: &Comparator) -> Result<Vec<Pin>, Error> {
    let names: Vec<&str> = design.ports.iter().map(String::as_str).collect();
    check_pins(&design.cell, &names)?;
    let mut pins: Vec<Pin> = Vec::new();
    for port in &design.ports {
        let Some(place) = place(port) else {
            return Err(Error(format!("cell {}: port {port:?} has no place on the comparator symbol", design.cell)));
        };
        pins.push(Pin { name: port.clone(), direction: place.direction });
    }
    Ok(pins)
}

/// The monitor's pins in `.subckt` order, with the directions of the pin symbols in its schematic.
pub fn monitor_pins() -> Vec<Pin> {
    MONITOR_PORTS
        .iter()
        .map(|port| {
            let direction = match *port {
                "vdd" | "vss" => Direction::InOut,
                "ok" => Direction::Out,
                _ => Direction::In,
            };
            Pin { name: port.to_string(), direction }
        })
        .collect()
}

// the triangle, with each label beside its stub
fn comparator_drawing(design: &Comparator) -> Result<Drawing, Error> {
    let mut drawn = Vec::new();
    for pin in pins(design)? {
        let place = place(&pin.name).expect("pins() placed every port");
        let (x, y) = place.pin;
        let label = match place.side {
            Side::Left => Label { at: (x, y - 14), mirror: 0 },
            Side::Right => Label { at: (x, y - 14), mirror: 1 },
            Side::Top => Label { at: (x + 4, y), mirror: 0 },
            Side::Bottom => Label { at: (x + 4, y - 14), mirror: 0 },
        };
        drawn.push(DrawnPin { pin, point: place.pin, body: place.body, label, sign: place.sign });
    }
    Ok(Drawing {
        outline: TRIANGLE.to_vec(),
        pins: drawn,
        symbol_name: "T {@symname} -60 -6 0 0 0.2 0.2 {}".into(),
        instance_name: "T {@name} 30 -40 0 0 0.2 0.2 {}".into(),
    })
}

// Space n pins 40 apart about the middle of a side, so every pin lands on the 20 grid.
fn spread(index: usize, count: usize) -> i32 {
    40 * index as i32 - 20 * (count as i32 - 1)
}

// A box with vdd on top, vss below, inputs and other pins on the left and outputs on the right.
fn box_drawing(pins: &[Pin]) -> Drawing {
    let side_of = |pin: &Pin| match (pin.name.as_str(), pin.direction) {
        ("vdd", _) => Side::Top,
        ("vss", _) => Side::Bottom,
        (_, Direction::Out) => Side::Right,
        _ => Side::Left,
    };
    let count = |side: Side| pins.iter().filter(|pin| side_of(pin) == side).count();
    let rows = count(Side::Left).max(count(Side::Right)).max(1);
    let columns = count(Side::Top).max(count(Side::Bottom)).max(1);
    let half_height = (20 * (rows as i32 - 1) + 40).max(60);
    let half_width = (20 * (columns as i32 - 1) + 40).max(80);

    let mut drawn = Vec::new();
    for pin in pins {
        let side = side_of(pin);
        let index = pins[..drawn.len()].iter().filter(|earlier| side_of(earlier) == side).count();
        let along = spread(index, count(side));
        let (point, body, label) = match side {
            Side::Left => ((-half_width - 20, along), (-half_width, along), Label { at: (-half_width + 5, along - 8), mirror: 0 }),
            Side::Right => ((half_width + 20, along), (half_width, along), Label { at: (half_width - 5, along - 8), mirror: 1 }),
            Side::Top => ((along, -half_height - 20), (along, -half_height), Label { at: (along + 4, -half_height + 4), mirror: 0 }),
            Side::Bottom => ((along, half_height + 20), (along, half_height), Label { at: (along + 4, half_height - 18), mirror: 0 }),
        };
        drawn.push(DrawnPin { pin: pin.clone(), point, body, label, sign: None });
    }
    Drawing {
        outline: vec![(-half_width, -half_height), (half_width, -half_height), (half_width, half_height), (-half_width, half_height)],
        pins: drawn,
        symbol_name: "T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}".into(),
        instance_name: format!("T {{@name}} 20 {} 0 0 0.2 0.2 {{}}", -half_height - 24),
    }
}

// xschem reads a backslash, an open brace and a close brace inside a braced field as markup.
fn escape(text: &str) -> String {
    text.replace('\\', "\\\\").replace('{', "\\{").replace('}', "\\}")
}

fn write(cell: &str, notice: &str, contents: Contents, drawing: &Drawing) -> String {
    let mut text = String::new();

    // xschem reads a file's first record as its version; the notice is a comment inside it, as in xschem's own library.
    text.push_str(&format!("v {{xschem version={XSCHEM_VERSION} file_version={FILE_VERSION}\n"));
    for line in notice.lines() {
        text.push_str(&format!("* {}\n", escape(line)));
    }
    text.push_str("}\n");
    text.push_str("G {}\n");
    text.push_str("K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n");
    match contents {
        // Include the cell's netlist, because xschem writes an empty subcircuit for a symbol without a
        // schematic. xschem then takes the call's pin order from the included .subckt line.
        Contents::Netlist => text.push_str(&format!("spice_sym_def=\".include {cell}.spice\"\n}}\n")),
        Contents::Schematic => text.push_str("}\n"),
    }
    text.push_str("V {}\nS {}\nE {}\n");

    // the body and one stub a pin
    let outline = &drawing.outline;
    for (index, from) in outline.iter().enumerate() {
        let to = outline[(index + 1) % outline.len()];
        text.push_str(&format!("L 4 {} {} {} {} {{}}\n", from.0, from.1, to.0, to.1));
    }
    for drawn in &drawing.pins {
        text.push_str(&format!("L 4 {} {} {} {} {{}}\n", drawn.body.0, drawn.body.1, drawn.point.0, drawn.point.1));
    }

    // The pin boxes follow the port order, and sim_pinnumber says the same, so @pinlist is the .subckt order.
    for (index, drawn) in drawing.pins.iter().enumerate() {
        let (x, y) = drawn.point;
        text.push_str(&format!(
            "B 5 {} {} {} {} {{name={} dir={} sim_pinnumber={}}}\n",
            x as f64 - 2.5,
            y as f64 - 2.5,
            x as f64 + 2.5,
            y as f64 + 2.5,
            drawn.pin.name,
            drawn.pin.direction,
            index + 1
        ));
    }

    // pin names, and any sign inside the body
    for drawn in &drawing.pins {
        let label = &drawn.label;
        text.push_str(&format!("T {{{}}} {} {} 0 {} 0.15 0.15 {{}}\n", drawn.pin.name, label.at.0, label.at.1, label.mirror));
        if let Some(sign) = drawn.sign {
            text.push_str(&format!("T {{{sign}}} {} {} 0 0 0.3 0.3 {{}}\n", drawn.body.0 + 5, drawn.body.1 - 14));
        }
    }
    text.push_str(&drawing.symbol_name);
    text.push('\n');
    text.push_str(&drawing.instance_name);
    text.push('\n');
    text
}

/// The xschem symbol of the design's cell; `source` names the design file in the generated notice.
pub fn symbol(design: &Comparator, source: &str) -> Result<String, Error> {
    let drawing = comparator_drawing(design)?;
    let notice = format!("Generated by `jolly-pair views` from {source}; edit the design value, not this file.");
    Ok(write(&design.cell, &notice, Contents::Netlist, &drawing))
}

/// A box symbol for `cell` with `pins` in `.subckt` order; `notice` is the generated-file notice.
pub fn cell_symbol(cell: &str, pins: &[Pin], contents: Contents, notice: &str) -> Result<String, Error> {
    let names: Vec<&str> = pins.iter().map(|pin| pin.name.as_str()).collect();
    check_pins(cell, &names)?;
    if cell.chars().any(|character| !(character.is_ascii_alphanumeric() || character == '_')) {
        return Err(Error(format!("the cell name {cell:?} is no subcircuit name")));
    }
    Ok(write(cell, notice, contents, &box_drawing(pins)))
}

/// The pins of an xschem symbol in the order xschem lists them in `@pinlist`: by sim_pinnumber
/// when every pin has one, otherwise in the order of the pin boxes.
pub fn read_pins(text: &str) -> Result<Vec<Pin>, Error> {
    let mut found: Vec<(Option<u32>, Pin)> = Vec::new();
    for line in text.lines() {
        let Some(rest) = line.strip_prefix("B 5 ") else {
            continue;
        };
        let attributes = rest
            .find('{')
            .and_then(|start| rest[start + 1..].rfind('}').map(|end| &rest[start + 1..start + 1 + end]))
            .ok_or_else(|| Error(format!("pin box without attributes: {line}")))?;
        let value = |key: &str| {
            attributes
                .split_whitespace()
                .find_map(|word| word.strip_prefix(key).and_then(|word| word.strip_prefix('=')))
        };
        let name = value("name").ok_or_else(|| Error(format!("pin box without a name: {line}")))?;
        let direction = value("dir")
            .and_then(Direction::parse)
            .ok_or_else(|| Error(format!("pin {name} has no dir of in, out or inout: {line}")))?;
        let number = match value("sim_pinnumber") {
            Some(number) => Some(number.parse::<u32>().map_err(|_| Error(format!("pin {name}: bad sim_pinnumber: {line}")))?),
            None => None,
        };
        found.push((number, Pin { name: name.to_string(), direction }));
    }
    let numbered = found.iter().filter(|(number, _)| number.is_some()).count();
    if numbered != 0 && numbered != found.len() {
        return Err(Error("only some pins carry a sim_pinnumber, so the pin order is ambiguous".into()));
    }
    found.sort_by_key(|(number, _)| *number);
    Ok(found.into_iter().map(|(_, pin)| pin).collect())
}
