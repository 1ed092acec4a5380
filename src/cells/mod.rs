//! The cells of the library

pub mod mirror;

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

pub fn stick(name: &str) -> Option<Stick> {
    match name {
        "osa_fa_mirror_1" => Some(mirror::stick()),
        _ => None,
    }
}
