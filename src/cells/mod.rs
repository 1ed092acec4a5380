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

pub fn stick(name: &str) -> Option<Stick> {
    match name {
        "osa_fa_mirror_1" => Some(mirror::stick()),
        _ => None,
    }
}
