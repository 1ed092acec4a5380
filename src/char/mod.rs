//! Characterisation into Liberty with the crate's own ngspice sessions

pub mod cell_model;
pub mod deck;
pub mod expr;
pub mod liberty;
pub mod limits;
pub mod measure;
pub mod run;
pub mod verilog;
