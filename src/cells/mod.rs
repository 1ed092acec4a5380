//! The cells of the library

pub mod mirror;

use std::time::Instant;

use crate::layout::cell::{build, Failed};
use crate::layout::CellLayout;
use crate::stick::Stick;

/// Every cell of the specification, in cell order, with its stick where it is drawn
pub const CELLS: [&str; 10] = [
    "osa_fa_mirror_1",
    "osa_fa_tg_1",
    "osa_fa_cpl_1",
    "osa_fa_gdi_1",
    "osa_fa_tg_2",
    "osa_fa_gdi_2",
    "osa_mux2_gdi_1",
    "osa_xor2_gdi_1",
    "osa_xnor2_tg_1",
    "osa_maj3_gdi_1",
];

/// The logic of a drawn cell: its inputs, and each output's Liberty function
#[derive(Clone, Debug)]
pub struct Logic {
    pub inputs: Vec<String>,
    pub outputs: Vec<(String, String)>,
}

/// The drawn cells, in cell order
pub fn drawn() -> Vec<&'static str> {
    CELLS.iter().copied().filter(|name| logic(name).is_some()).collect()
}

pub fn logic(name: &str) -> Option<Logic> {
    let full_adder = || Logic {
        inputs: ["A", "B", "CIN"].map(String::from).to_vec(),
        outputs: vec![
            ("COUT".to_string(), "(A&B) | (A&CIN) | (B&CIN)".to_string()),
            ("S".to_string(), "(A^B)^CIN".to_string()),
        ],
    };
    match name {
        "osa_fa_mirror_1" => Some(full_adder()),
        _ => None,
    }
}

/// One floor plan of a cell
#[derive(Clone, Debug)]
pub struct Variant {
    pub name: String,
    pub stick: Stick,
}

/// A cell's floor-plan variants in the order they are tried, likeliest
/// first, and the name of the one committed beside its stick: the first
/// that passed when the list was last searched
#[derive(Clone, Debug)]
pub struct FloorPlans {
    pub variants: Vec<Variant>,
    pub kept: String,
}

impl FloorPlans {
    /// The committed variant and its place in the list, counted from 1
    pub fn kept(&self) -> Result<(usize, &Variant), String> {
        let place = self.variants.iter().position(|variant| variant.name == self.kept);
        match place {
            Some(index) => Ok((index + 1, &self.variants[index])),
            None => Err(format!("the committed floor plan '{}' is not in the list of {} variants", self.kept, self.variants.len())),
        }
    }
}

pub fn floor_plans(name: &str) -> Option<FloorPlans> {
    match name {
        "osa_fa_mirror_1" => Some(mirror::floor_plans()),
        _ => None,
    }
}

/// The committed floor plan's stick of a drawn cell
pub fn stick(name: &str) -> Option<Stick> {
    let plans = floor_plans(name)?;
    let (_, variant) = plans.kept().ok()?;
    Some(variant.stick.clone())
}

/// One variant built: its place in the list from 1, its name, the cell or
/// the reason it was refused, and the time it took
pub struct Trial {
    pub place: usize,
    pub name: String,
    pub outcome: Result<CellLayout, Failed>,
    pub millis: u128,
}

/// Build the variants in order up to the first that passes every stick and
/// geometry check of the generator and routes; the last trial is the kept
/// one when it passed
pub fn search(plans: &FloorPlans) -> Vec<Trial> {
    let mut trials = Vec::new();
    for (index, variant) in plans.variants.iter().enumerate() {
        let began = Instant::now();
        let outcome = build(&variant.stick);
        let passed = outcome.is_ok();
        trials.push(Trial { place: index + 1, name: variant.name.clone(), outcome, millis: began.elapsed().as_millis() });
        if passed {
            break;
        }
    }
    trials
}

/// Whether a search kept the committed floor plan: an error names the first
/// variant that passed when it is another, or says that none passed
pub fn verdict(plans: &FloorPlans, trials: &[Trial]) -> Result<(), String> {
    let (place, kept) = plans.kept()?;
    match trials.last() {
        Some(trial) if trial.outcome.is_ok() && trial.name == kept.name => Ok(()),
        Some(trial) if trial.outcome.is_ok() => Err(format!(
            "the first variant that passes is {} of {}, '{}', not the committed {place}, '{}'",
            trial.place,
            plans.variants.len(),
            trial.name,
            kept.name
        )),
        _ => Err(format!("none of the {} variants passes", plans.variants.len())),
    }
}
