//! Stick diagrams of the double-height cells

use std::collections::BTreeSet;
use std::fmt;

use crate::layout::template::{width_for, FIRST_DIFF_SLOT, NDIFF_MAX_W, PDIFF_CUT_MAX_W, PDIFF_MAX_W, PITCH_X, ROW_NEIGHBOURS};
use crate::tech::{Nm, GRID, NFET_LVT_MIN_W};

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Half {
    Lower,
    Upper,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Band {
    N,
    P,
}

impl fmt::Display for Half {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Half::Lower => "lower",
            Half::Upper => "upper",
        })
    }
}

impl fmt::Display for Band {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(match self {
            Band::N => "NMOS",
            Band::P => "PMOS",
        })
    }
}

/// A diffusion column: its net, and whether it carries contacts
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Diff {
    pub net: String,
    pub contacted: bool,
}

/// An unbroken diffusion in one band: diff, gate, diff, ... , diff
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Run {
    pub half: Half,
    pub band: Band,
    pub first_slot: usize,
    pub width: Nm,
    pub diffs: Vec<Diff>,
    pub gates: Vec<String>,
}

impl Run {
    pub fn last_slot(&self) -> usize {
        self.first_slot + 2 * (self.diffs.len() - 1)
    }

    pub fn diff_slot(&self, index: usize) -> usize {
        self.first_slot + 2 * index
    }

    pub fn gate_slot(&self, index: usize) -> usize {
        self.first_slot + 2 * index + 1
    }
}

/// Where a poly contact sits in its half: in the gap between the bands, or
/// in the NMOS band where that band holds no diffusion near it
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Row {
    Gap,
    Outer,
}

/// A poly contact of one half; several slots make one poly bar over gates
/// of the same net
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Contact {
    pub half: Half,
    pub row: Row,
    pub slots: Vec<usize>,
    pub net: String,
}

/// A li1 pin through two points of the hd track grid: (odd slot, y in nm)
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct PinSpot {
    pub net: String,
    pub points: [(usize, Nm); 2],
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Stick {
    pub name: String,
    pub ports: Vec<String>,
    pub outputs: Vec<String>,
    pub nets: Vec<String>,
    pub runs: Vec<Run>,
    pub contacts: Vec<Contact>,
    pub pins: Vec<PinSpot>,
    /// Extra width in slots beyond the last diffusion, left free for routing
    pub spare_slots: usize,
    /// Column lists that could not be read, reported by the check
    pub malformed: Vec<String>,
}

/// A stick that cannot be drawn, with the cell and the place named
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct StickError(pub String);

impl fmt::Display for StickError {
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for StickError {}

pub const GROUND: &str = "VGND";
pub const POWER: &str = "VPWR";
pub const BODIES: [&str; 2] = ["VNB", "VPB"];

impl Stick {
    /// Start a stick with its ports in order; `outputs` names the output ports
    pub fn new(name: &str, ports: &str, outputs: &str) -> Stick {
        Stick {
            name: name.to_string(),
            ports: ports.split_whitespace().map(str::to_string).collect(),
            outputs: outputs.split_whitespace().map(str::to_string).collect(),
            nets: Vec::new(),
            runs: Vec::new(),
            contacts: Vec::new(),
            pins: Vec::new(),
            spare_slots: 0,
            malformed: Vec::new(),
        }
    }

    pub fn nets(mut self, nets: &str) -> Stick {
        self.nets.extend(nets.split_whitespace().map(str::to_string));
        self
    }

    /// Add a run from a column list such as "VGND A n1 B (n3) C OUT"; a
    /// bracketed diffusion net has no contacts, and a break token "|" after
    /// a diffusion ends it and starts the next diffusion two columns on, the
    /// shortest break between contacted diffusions on the slot grid
    pub fn run(mut self, half: Half, band: Band, first_slot: usize, width: Nm, columns: &str) -> Stick {
        let mut start = first_slot;
        let mut diffs = Vec::new();
        let mut gates: Vec<String> = Vec::new();
        for token in columns.split_whitespace() {
            if token == "|" {
                if diffs.len() != gates.len() + 1 {
                    self.malformed.push(format!("{half} {band} run at slot {first_slot}: a break must follow a diffusion"));
                    return self;
                }
                let run = Run { half, band, first_slot: start, width, diffs: std::mem::take(&mut diffs), gates: std::mem::take(&mut gates) };
                start = run.last_slot() + 4;
                self.runs.push(run);
            } else if diffs.len() == gates.len() {
                let contacted = !(token.starts_with('(') && token.ends_with(')'));
                let net = token.trim_start_matches('(').trim_end_matches(')').to_string();
                diffs.push(Diff { net, contacted });
            } else {
                gates.push(token.to_string());
            }
        }
        self.runs.push(Run { half, band, first_slot: start, width, diffs, gates });
        self
    }

    pub fn contact(mut self, half: Half, slots: &[usize], net: &str) -> Stick {
        self.contacts.push(Contact { half, row: Row::Gap, slots: slots.to_vec(), net: net.to_string() });
        self
    }

    /// A contact in the NMOS band of a half, where that band is empty
    pub fn outer_contact(mut self, half: Half, slots: &[usize], net: &str) -> Stick {
        self.contacts.push(Contact { half, row: Row::Outer, slots: slots.to_vec(), net: net.to_string() });
        self
    }

    pub fn pin(mut self, net: &str, first: (usize, Nm), second: (usize, Nm)) -> Stick {
        self.pins.push(PinSpot { net: net.to_string(), points: [first, second] });
        self
    }

    pub fn spare(mut self, slots: usize) -> Stick {
        self.spare_slots = slots;
        self
    }

    /// Last slot of the cell: the last diffusion and the spare slots
    pub fn last_slot(&self) -> usize {
        self.runs.iter().map(|run| run.last_slot()).max().unwrap_or(FIRST_DIFF_SLOT) + self.spare_slots
    }

    pub fn width(&self) -> Nm {
        width_for(self.last_slot())
    }

    /// The gate net of a band at a slot, if a run gates there
    pub fn gate_at(&self, half: Half, band: Band, slot: usize) -> Option<&str> {
        self.runs
            .iter()
            .filter(|run| run.half == half && run.band == band && slot > run.first_slot && slot < run.last_slot())
            .find_map(|run| run.gates.get((slot - run.first_slot - 1) / 2).filter(|_| slot % 2 == 0).map(String::as_str))
    }

    /// A slot whose PMOS gates differ between the halves, so that the poly
    /// is cut under the rail
    pub fn is_cut(&self, slot: usize) -> bool {
        match (self.gate_at(Half::Lower, Band::P, slot), self.gate_at(Half::Upper, Band::P, slot)) {
            (Some(lower), Some(upper)) => lower != upper,
            _ => false,
        }
    }

    fn fail<T>(&self, place: String, what: String) -> Result<T, StickError> {
        Err(StickError(format!("{}: {}: {}", self.name, place, what)))
    }

    /// Check the stick before any shape is drawn
    pub fn check(&self) -> Result<(), StickError> {
        if let Some(problem) = self.malformed.first() {
            return self.fail("columns".into(), problem.clone());
        }
        let known: BTreeSet<&str> = self.ports.iter().chain(self.nets.iter()).map(String::as_str).collect();
        for required in [GROUND, POWER, BODIES[0], BODIES[1]] {
            if !self.ports.iter().any(|port| port == required) {
                return self.fail("ports".into(), format!("port {required} is missing"));
            }
        }
        for output in &self.outputs {
            if !self.ports.contains(output) {
                return self.fail("ports".into(), format!("output {output} is not a port"));
            }
        }
        self.check_runs(&known)?;
        self.check_columns()?;
        self.check_contacts(&known)?;
        self.check_pins()
    }

    fn check_runs(&self, known: &BTreeSet<&str>) -> Result<(), StickError> {
        for (number, run) in self.runs.iter().enumerate() {
            let place = |column: String| format!("run {} ({} {}) {}", number + 1, run.half, run.band, column);
            if run.first_slot % 2 == 0 || run.first_slot < FIRST_DIFF_SLOT {
                return self.fail(place("start".into()), format!("first diffusion slot {} must be odd and at least {}", run.first_slot, FIRST_DIFF_SLOT));
            }
            if run.diffs.is_empty() || run.diffs.len() != run.gates.len() + 1 {
                let column = run.diffs.len() + run.gates.len();
                return self.fail(place(format!("column {column}")), "gate with no diffusion beside it".into());
            }
            let um = |width: Nm| width as f64 / 1000.0;
            let at = place(format!("slot {}", run.first_slot));
            if run.width % GRID != 0 {
                return self.fail(at, format!("width {} um is off the 5 nm grid", um(run.width)));
            }
            if run.width < NFET_LVT_MIN_W {
                let device = match run.band {
                    Band::N => "nfet_01v8_lvt",
                    Band::P => "pfet_01v8",
                };
                return self.fail(at, format!("{device} width {} um is under 0.42 um", um(run.width)));
            }
            let most = match run.band {
                Band::N => NDIFF_MAX_W,
                Band::P => PDIFF_MAX_W,
            };
            if run.width > most {
                return self.fail(at, format!("width {} um does not fit the band ({} um at most)", um(run.width), um(most)));
            }
            if run.band == Band::P && run.width > PDIFF_CUT_MAX_W {
                let cut = (0..run.gates.len()).map(|index| run.gate_slot(index)).find(|slot| self.is_cut(*slot));
                if let Some(slot) = cut {
                    return self.fail(
                        place(format!("slot {slot}")),
                        format!("pfet width {} um is over {} um, the limit of a run whose poly is cut under the rail", um(run.width), um(PDIFF_CUT_MAX_W)),
                    );
                }
            }
            for (index, diff) in run.diffs.iter().enumerate() {
                if !known.contains(diff.net.as_str()) {
                    return self.fail(place(format!("slot {}", run.diff_slot(index))), format!("unknown net {}", diff.net));
                }
                let (rail, wrong) = match run.band {
                    Band::N => (GROUND, POWER),
                    Band::P => (POWER, GROUND),
                };
                if diff.net == wrong || BODIES.contains(&diff.net.as_str()) {
                    return self.fail(place(format!("slot {}", run.diff_slot(index))), format!("net {} cannot be a diffusion in the {} band", diff.net, run.band));
                }
                if diff.net == rail && !diff.contacted {
                    return self.fail(place(format!("slot {}", run.diff_slot(index))), format!("rail net {} must be contacted", diff.net));
                }
            }
            for (index, gate) in run.gates.iter().enumerate() {
                if !known.contains(gate.as_str()) {
                    return self.fail(place(format!("slot {}", run.gate_slot(index))), format!("unknown net {gate}"));
                }
                if gate == GROUND || gate == POWER || BODIES.contains(&gate.as_str()) {
                    return self.fail(place(format!("slot {}", run.gate_slot(index))), format!("gate on supply or body net {gate}"));
                }
            }
        }

        // Runs in one band must keep difftap.3 between them
        for (first, a) in self.runs.iter().enumerate() {
            for b in self.runs.iter().skip(first + 1) {
                if a.half == b.half && a.band == b.band {
                    let apart = if a.first_slot <= b.first_slot {
                        b.first_slot as i64 - a.last_slot() as i64
                    } else {
                        a.first_slot as i64 - b.last_slot() as i64
                    };
                    if apart < 4 {
                        return self.fail(format!("{} {} band slots {} and {}", a.half, a.band, a.first_slot, b.first_slot), "runs overlap or lie closer than one free slot".into());
                    }
                }
            }
        }

        // A diffusion without contacts is one node, so its net may appear
        // nowhere else: fingers of a series stack join only through contacts
        let mut seen: Vec<(&str, usize, bool)> = Vec::new();
        for run in &self.runs {
            for (index, diff) in run.diffs.iter().enumerate() {
                seen.push((diff.net.as_str(), run.diff_slot(index), diff.contacted));
            }
        }
        for (net, slot, contacted) in &seen {
            if *contacted {
                continue;
            }
            if let Some((_, other, _)) = seen.iter().find(|(name, at, _)| name == net && at != slot) {
                return self.fail(format!("slot {slot}"), format!("net {net} is an uncontacted diffusion here and also appears at slot {other}; contact every column of a fingered stack's inner node"));
            }
        }
        Ok(())
    }

    /// A column carries one gate net in each half
    fn check_columns(&self) -> Result<(), StickError> {
        for half in [Half::Lower, Half::Upper] {
            for slot in (0..=self.last_slot()).step_by(2) {
                if let (Some(nmos), Some(pmos)) = (self.gate_at(half, Band::N, slot), self.gate_at(half, Band::P, slot)) {
                    if nmos != pmos {
                        return self.fail(format!("{half} half slot {slot}"), format!("gates {nmos} (NMOS) and {pmos} (PMOS) share a column; a column carries one gate net in each half"));
                    }
                }
            }
        }
        Ok(())
    }

    fn check_contacts(&self, known: &BTreeSet<&str>) -> Result<(), StickError> {
        let columns = (self.width() / PITCH_X) as usize;
        for contact in &self.contacts {
            if !known.contains(contact.net.as_str()) {
                return self.fail(format!("{} contact at slot {:?}", contact.half, contact.slots), format!("unknown net {}", contact.net));
            }
            if contact.slots.is_empty() {
                return self.fail(format!("{} contact", contact.half), "no slot".into());
            }
            // Its li1 pad is a terminal, which the router reaches only on
            // the usable columns
            if let Some(slot) = contact.slots.iter().find(|slot| **slot < 1 || **slot + 2 > columns) {
                return self.fail(
                    format!("{} contact of {} at slot {slot}", contact.half, contact.net),
                    format!("lies outside the router's usable columns 1 to {} of the cell's {columns}", columns.saturating_sub(2)),
                );
            }
            for (index, slot) in contact.slots.iter().enumerate() {
                if slot % 2 == 1 {
                    return self.fail(format!("{} contact at slot {slot}", contact.half), "a gate contact must sit on an even slot".into());
                }
                if index > 0 && *slot != contact.slots[index - 1] + 2 {
                    return self.fail(format!("{} contact at slot {slot}", contact.half), "a poly bar must join neighbouring gate slots".into());
                }
            }
        }
        for contact in self.contacts.iter().filter(|contact| contact.row == Row::Outer) {
            for run in self.runs.iter().filter(|run| run.half == contact.half && run.band == Band::N) {
                let (first, last) = (*contact.slots.first().unwrap(), *contact.slots.last().unwrap());
                if first <= run.last_slot() + 2 && run.first_slot <= last + 2 {
                    return self.fail(
                        format!("{} outer contact at slot {first}", contact.half),
                        format!("lies within two slots of the NMOS run at slot {}", run.first_slot),
                    );
                }
            }
        }

        // Neighbours in a row: the same net joins in one bar, and up to
        // three different nets are shifted along the row
        for (half, row, contacts) in self.rows() {
            for pair in contacts.windows(2) {
                let (a, b) = (pair[0], pair[1]);
                if b.slots[0] <= *a.slots.last().unwrap() {
                    return self.fail(format!("{half} {} slots {:?} and {:?}", row_name(row), a.slots, b.slots), "gate contacts overlap".into());
                }
                if b.slots[0] == a.slots.last().unwrap() + 2 && a.net == b.net {
                    return self.fail(format!("{half} {} slots {:?} and {:?}", row_name(row), a.slots, b.slots), format!("two contacts of {} on neighbouring slots break poly.2; join them in one bar", a.net));
                }
            }
            for cluster in neighbours(&contacts) {
                if cluster.len() > ROW_NEIGHBOURS {
                    let nets: Vec<&str> = cluster.iter().map(|contact| contact.net.as_str()).collect();
                    let (first, last) = (cluster[0].slots[0], *cluster[cluster.len() - 1].slots.last().unwrap());
                    return self.fail(
                        format!("{half} {} slots {first} to {last}", row_name(row)),
                        format!("gate contacts of {} lie on neighbouring slots; a row takes {ROW_NEIGHBOURS} neighbours at most, so the contact of {} needs a free slot or another row", nets.join(", "), nets[ROW_NEIGHBOURS]),
                    );
                }
            }
        }
        Ok(())
    }

    /// The contacts of each row, in slot order
    pub fn rows(&self) -> Vec<(Half, Row, Vec<&Contact>)> {
        let mut rows = Vec::new();
        for half in [Half::Lower, Half::Upper] {
            for row in [Row::Gap, Row::Outer] {
                let mut contacts: Vec<&Contact> = self.contacts.iter().filter(|contact| contact.half == half && contact.row == row).collect();
                contacts.sort_by_key(|contact| contact.slots[0]);
                rows.push((half, row, contacts));
            }
        }
        rows
    }

    fn check_pins(&self) -> Result<(), StickError> {
        let columns = (self.width() / PITCH_X) as usize;
        for pin in &self.pins {
            if !self.ports.contains(&pin.net) {
                return self.fail(format!("pin {}", pin.net), "not a port".into());
            }
            let [(slot_a, y_a), (slot_b, y_b)] = pin.points;
            if slot_a % 2 == 0 || slot_b % 2 == 0 {
                return self.fail(format!("pin {}", pin.net), "pin points must lie on odd slots (hd tracks)".into());
            }
            if (y_a - 170).rem_euclid(340) != 0 || (y_b - 170).rem_euclid(340) != 0 {
                return self.fail(format!("pin {}", pin.net), "pin points must lie on hd track rows y = 0.17 + 0.34 k".into());
            }
            if slot_a != slot_b && y_a != y_b || (slot_a, y_a) == (slot_b, y_b) {
                return self.fail(format!("pin {}", pin.net), "the two points must differ and share a row or a column".into());
            }
            // The router never uses the first and last grid columns
            if slot_a.max(slot_b) + 2 > columns {
                return self.fail(
                    format!("pin {} at slot {}", pin.net, slot_a.max(slot_b)),
                    format!("lies outside the router's usable columns 1 to {} of the cell's {columns}; widen the cell with a spare slot", columns.saturating_sub(2)),
                );
            }
        }
        for port in &self.ports {
            let signal = ![GROUND, POWER, BODIES[0], BODIES[1]].contains(&port.as_str());
            if signal && !self.pins.iter().any(|pin| &pin.net == port) {
                return self.fail(format!("port {port}"), "no pin".into());
            }
        }
        Ok(())
    }
}

fn row_name(row: Row) -> &'static str {
    match row {
        Row::Gap => "gap row",
        Row::Outer => "outer row",
    }
}

/// Clusters of contacts in one row whose bars lie on neighbouring slots
pub fn neighbours<'a>(contacts: &[&'a Contact]) -> Vec<Vec<&'a Contact>> {
    let mut clusters: Vec<Vec<&Contact>> = Vec::new();
    for contact in contacts {
        match clusters.last_mut() {
            Some(cluster) if contact.slots[0] == cluster.last().unwrap().slots.last().unwrap() + 2 => cluster.push(contact),
            _ => clusters.push(vec![contact]),
        }
    }
    clusters
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    fn inverter(width: Nm, nmos: &str) -> Stick {
        Stick::new("osa_test_1", "A VGND VNB VPB VPWR Y", "Y")
            .run(Half::Lower, Band::N, 3, width, nmos)
            .run(Half::Lower, Band::P, 3, 1000, "VPWR A Y")
            .contact(Half::Lower, &[4], "A")
            .spare(2)
            .pin("A", (5, 850), (5, 1190))
            .pin("Y", (7, 850), (7, 1190))
    }

    fn refused(stick: Stick, words: &[&str]) {
        let error = stick.check().unwrap_err().to_string();
        eprintln!("stick: refused with '{error}'");
        for word in words {
            assert!(error.contains(word), "'{error}' lacks '{word}'");
        }
    }

    #[test]
    fn a_clean_stick_passes() {
        inverter(420, "VGND A Y").check().unwrap();
    }

    #[test]
    fn unknown_net_is_named_with_its_slot() {
        refused(inverter(420, "VGND A Z"), &["osa_test_1", "slot 5", "unknown net Z"]);
    }

    #[test]
    fn gate_without_diffusion_is_named() {
        refused(inverter(420, "VGND A Y A"), &["osa_test_1", "column 4", "gate with no diffusion"]);
    }

    #[test]
    fn narrow_nfet_is_refused() {
        refused(inverter(415, "VGND A Y"), &["osa_test_1", "slot 3", "nfet_01v8_lvt", "under 0.42"]);
    }

    #[test]
    fn too_wide_a_device_is_refused() {
        refused(inverter(455, "VGND A Y"), &["osa_test_1", "slot 3", "does not fit the band"]);
        inverter(450, "VGND A Y").check().unwrap();
    }

    #[test]
    fn outer_contacts_keep_clear_of_nmos() {
        let base = || {
            Stick::new("osa_test_3", "A VGND VNB VPB VPWR Y", "Y")
                .run(Half::Upper, Band::N, 3, 420, "VGND A Y")
                .run(Half::Upper, Band::P, 3, 1000, "VPWR A Y")
                .contact(Half::Upper, &[4], "A")
                .spare(6)
                .pin("A", (9, 850), (9, 1190))
                .pin("Y", (11, 850), (11, 1190))
        };
        refused(base().outer_contact(Half::Upper, &[6], "A"), &["osa_test_3", "outer contact at slot 6", "NMOS run at slot 3"]);
        base().outer_contact(Half::Upper, &[8], "A").check().unwrap();
    }

    /// An inverter in each half on one column, gate A below and B above
    pub(crate) fn stacked(pmos: Nm) -> Stick {
        Stick::new("osa_test_4", "A B VGND VNB VPB VPWR Y Z", "Y Z")
            .run(Half::Lower, Band::N, 3, 420, "VGND A Y")
            .run(Half::Lower, Band::P, 3, pmos, "VPWR A Y")
            .run(Half::Upper, Band::P, 3, pmos, "VPWR B Z")
            .run(Half::Upper, Band::N, 3, 420, "VGND B Z")
            .contact(Half::Lower, &[4], "A")
            .contact(Half::Upper, &[4], "B")
            .spare(4)
            .pin("A", (7, 1190), (9, 1190))
            .pin("B", (7, 4250), (9, 4250))
            .pin("Y", (5, 1530), (5, 1870))
            .pin("Z", (5, 3570), (5, 3910))
    }

    #[test]
    fn a_cut_column_takes_the_cut_limit() {
        stacked(975).check().unwrap();
        refused(stacked(980), &["osa_test_4", "slot 4", "0.98 um is over 0.975 um", "cut under the rail"]);

        // The same net above and below is a through strip, which keeps 1.05 um
        let mut through = stacked(1050);
        through.runs[2].gates[0] = "A".into();
        through.runs[3].gates[0] = "A".into();
        through.contacts.pop();
        through.ports.retain(|port| port != "B");
        through.pins.retain(|pin| pin.net != "B");
        through.check().unwrap();
    }

    #[test]
    fn finger_widths_keep_the_grid_and_their_band() {
        refused(inverter(422, "VGND A Y"), &["osa_test_1", "slot 3", "0.422 um is off the 5 nm grid"]);
        let wide = |pmos: Nm| {
            let mut stick = inverter(420, "VGND A Y");
            stick.runs[1].width = pmos;
            stick
        };
        wide(1050).check().unwrap();
        refused(wide(1055), &["osa_test_1", "run 2", "slot 3", "does not fit the band (1.05 um at most)"]);
        refused(wide(1052), &["osa_test_1", "run 2", "off the 5 nm grid"]);
    }

    #[test]
    fn a_column_carries_one_gate_net_in_each_half() {
        let stick = Stick::new("osa_test_5", "A B VGND VNB VPB VPWR Y", "Y")
            .run(Half::Lower, Band::N, 3, 420, "VGND A Y")
            .run(Half::Lower, Band::P, 3, 1000, "VPWR B Y")
            .contact(Half::Lower, &[4], "A")
            .pin("A", (5, 850), (5, 1190))
            .pin("B", (7, 850), (7, 1190))
            .pin("Y", (5, 1530), (5, 1870));
        refused(stick, &["osa_test_5", "lower half slot 4", "A (NMOS) and B (PMOS)"]);
    }

    #[test]
    fn a_break_token_starts_two_columns_on() {
        let stick = Stick::new("osa_test_6", "A B VGND VNB VPB VPWR X Y", "X Y")
            .run(Half::Lower, Band::N, 3, 420, "VGND A X | Y B VGND");
        assert_eq!(stick.runs.len(), 2);
        assert_eq!((stick.runs[0].last_slot(), stick.runs[1].first_slot), (5, 9));
        assert_eq!(stick.runs[1].diffs[0].net, "Y");

        // Two runs one diffusion slot apart are refused
        let closer = Stick::new("osa_test_6", "A B VGND VNB VPB VPWR X Y", "X Y")
            .run(Half::Lower, Band::N, 3, 420, "VGND A X")
            .run(Half::Lower, Band::N, 7, 420, "Y B VGND");
        refused(closer, &["osa_test_6", "slots 3 and 7", "closer than one free slot"]);

        // A break must follow a diffusion
        let garbled = Stick::new("osa_test_6", "A B VGND VNB VPB VPWR X Y", "X Y").run(Half::Lower, Band::N, 3, 420, "VGND A | X B VGND");
        refused(garbled, &["osa_test_6", "a break must follow a diffusion"]);
    }

    #[test]
    fn an_uncontacted_node_appears_once() {
        let stick = Stick::new("osa_test_7", "A B VGND VNB VPB VPWR Y", "Y")
            .nets("m")
            .run(Half::Lower, Band::N, 3, 420, "VGND A (m) B Y B (m) A VGND");
        refused(stick, &["osa_test_7", "slot 5", "net m", "also appears at slot 9"]);
    }

    /// Four gates of different nets in one half, contacted in its gap row
    pub(crate) fn four_gates(contacted: &[(usize, &str)]) -> Stick {
        let mut stick = Stick::new("osa_test_8", "A B C D VGND VNB VPB VPWR Y", "Y")
            .nets("n1 n2 n3")
            .run(Half::Lower, Band::N, 3, 420, "VGND A n1 B n2 C n3 D Y")
            .run(Half::Lower, Band::P, 3, 1050, "VPWR A Y B VPWR C Y D VPWR")
            .spare(8)
            .pin("A", (15, 510), (15, 850))
            .pin("B", (15, 4590), (15, 4930))
            .pin("C", (17, 510), (17, 850))
            .pin("D", (17, 4590), (17, 4930))
            .pin("Y", (15, 1530), (15, 1870));
        for (slot, net) in contacted {
            stick = stick.contact(Half::Lower, &[*slot], net);
        }
        stick
    }

    #[test]
    fn a_row_takes_three_neighbours() {
        four_gates(&[(4, "A"), (6, "B"), (8, "C")]).check_contacts(&BTreeSet::from(["A", "B", "C", "D"])).unwrap();
        refused(four_gates(&[(4, "A"), (6, "B"), (8, "C"), (10, "D")]), &["osa_test_8", "lower gap row slots 4 to 10", "A, B, C, D", "contact of D needs a free slot"]);
        refused(four_gates(&[(4, "A"), (6, "A")]), &["osa_test_8", "two contacts of A", "join them in one bar"]);
    }

    #[test]
    fn a_pin_or_contact_outside_the_usable_columns_is_refused() {
        // Six sites make twelve grid columns; the router uses columns 1 to 10,
        // and the stick's pins reach slot 9, the last odd one of them
        let stick = stacked(975);
        assert_eq!(stick.width() / PITCH_X, 12);
        stick.check().unwrap();
        let mut further = stacked(975);
        further.pins[1].points = [(9, 4250), (11, 4250)];
        refused(further, &["osa_test_4", "pin B at slot 11", "outside the router's usable columns 1 to 10 of the cell's 12"]);
        for slot in [0, 12] {
            let mut contact = stacked(975);
            contact.contacts[1].slots = vec![slot];
            refused(contact, &["osa_test_4", &format!("upper contact of B at slot {slot}"), "outside the router's usable columns 1 to 10"]);
        }
    }
}
