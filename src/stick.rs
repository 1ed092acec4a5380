//! Stick diagrams of the double-height cells

use std::collections::BTreeSet;
use std::fmt;

use crate::layout::template::{NDIFF_MAX_W, PDIFF_MAX_W};
use crate::tech::{Nm, NFET_LVT_MIN_W};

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
        }
    }

    pub fn nets(mut self, nets: &str) -> Stick {
        self.nets.extend(nets.split_whitespace().map(str::to_string));
        self
    }

    /// Add a run from a column list such as "VGND A n1 B (n3) C OUT"; a
    /// bracketed diffusion net has no contacts
    pub fn run(mut self, half: Half, band: Band, first_slot: usize, width: Nm, columns: &str) -> Stick {
        let mut diffs = Vec::new();
        let mut gates = Vec::new();
        let mut tokens = Vec::new();
        for (index, token) in columns.split_whitespace().enumerate() {
            tokens.push((index, token.to_string()));
        }
        for (index, token) in tokens {
            if index % 2 == 0 {
                let contacted = !(token.starts_with('(') && token.ends_with(')'));
                let net = token.trim_start_matches('(').trim_end_matches(')').to_string();
                diffs.push(Diff { net, contacted });
            } else {
                gates.push(token);
            }
        }
        self.runs.push(Run { half, band, first_slot, width, diffs, gates });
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

    fn fail<T>(&self, place: String, what: String) -> Result<T, StickError> {
        Err(StickError(format!("{}: {}: {}", self.name, place, what)))
    }

    /// Check the stick before any shape is drawn
    pub fn check(&self) -> Result<(), StickError> {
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

        for (number, run) in self.runs.iter().enumerate() {
            let place = |column: String| format!("run {} ({} {}) {}", number + 1, run.half, run.band, column);
            if run.first_slot % 2 == 0 || run.first_slot < crate::layout::template::FIRST_DIFF_SLOT {
                return self.fail(place("start".into()), format!("first diffusion slot {} must be odd and at least {}", run.first_slot, crate::layout::template::FIRST_DIFF_SLOT));
            }
            if run.diffs.is_empty() || run.diffs.len() != run.gates.len() + 1 {
                let column = run.diffs.len() + run.gates.len();
                return self.fail(place(format!("column {column}")), "gate with no diffusion beside it".into());
            }
            let (least, most) = match run.band {
                Band::N => (NFET_LVT_MIN_W, NDIFF_MAX_W),
                Band::P => (NFET_LVT_MIN_W, PDIFF_MAX_W),
            };
            if run.width < least {
                let what = match run.band {
                    Band::N => format!("nfet_01v8_lvt width {} um is under 0.42 um", run.width as f64 / 1000.0),
                    Band::P => format!("pfet_01v8 width {} um is under 0.42 um", run.width as f64 / 1000.0),
                };
                return self.fail(place(format!("slot {}", run.first_slot)), what);
            }
            if run.width > most {
                return self.fail(place(format!("slot {}", run.first_slot)), format!("width {} um does not fit the band ({} um at most)", run.width as f64 / 1000.0, most as f64 / 1000.0));
            }
            for (index, diff) in run.diffs.iter().enumerate() {
                if !known.contains(diff.net.as_str()) {
                    return self.fail(place(format!("slot {}", run.diff_slot(index))), format!("unknown net {}", diff.net));
                }
                let rail = match run.band {
                    Band::N => GROUND,
                    Band::P => POWER,
                };
                let wrong = match run.band {
                    Band::N => POWER,
                    Band::P => GROUND,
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

        for contact in &self.contacts {
            if !known.contains(contact.net.as_str()) {
                return self.fail(format!("{} contact at slot {:?}", contact.half, contact.slots), format!("unknown net {}", contact.net));
            }
            if contact.slots.is_empty() {
                return self.fail(format!("{} contact", contact.half), "no slot".into());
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
        for (first, a) in self.contacts.iter().enumerate() {
            for b in self.contacts.iter().skip(first + 1) {
                if a.half != b.half || a.row != b.row {
                    continue;
                }
                let a_min = *a.slots.first().unwrap() as i64;
                let a_max = *a.slots.last().unwrap() as i64;
                let b_min = *b.slots.first().unwrap() as i64;
                let b_max = *b.slots.last().unwrap() as i64;
                if b_min <= a_max + 2 && a_min <= b_max + 2 {
                    return self.fail(format!("{} gap slots {:?} and {:?}", a.half, a.slots, b.slots), "gate contacts on neighbouring slots break poly.2; join them in one bar or move one to the other half".into());
                }
            }
        }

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

#[cfg(test)]
mod tests {
    use super::*;

    fn inverter(width: Nm, nmos: &str) -> Stick {
        Stick::new("osa_test_1", "A VGND VNB VPB VPWR Y", "Y")
            .run(Half::Lower, Band::N, 3, width, nmos)
            .run(Half::Lower, Band::P, 3, 1000, "VPWR A Y")
            .contact(Half::Lower, &[4], "A")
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
                .pin("A", (9, 850), (9, 1190))
                .pin("Y", (11, 850), (11, 1190))
        };
        refused(base().outer_contact(Half::Upper, &[6], "A"), &["osa_test_3", "outer contact at slot 6", "NMOS run at slot 3"]);
        base().outer_contact(Half::Upper, &[8], "A").check().unwrap();
    }

    #[test]
    fn neighbouring_contacts_are_refused() {
        let stick = Stick::new("osa_test_2", "A B VGND VNB VPB VPWR Y", "Y")
            .run(Half::Lower, Band::N, 3, 420, "VGND A n B Y")
            .run(Half::Lower, Band::P, 3, 1000, "VPWR A Y B VPWR")
            .nets("n")
            .contact(Half::Lower, &[4], "A")
            .contact(Half::Lower, &[6], "B");
        refused(stick, &["osa_test_2", "[4] and [6]", "poly.2"]);
    }
}
